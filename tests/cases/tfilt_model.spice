* A behavioural stand-in for ep_tfilt_1 with a window of its own for each polarity, for the
* filter bench's tests (tests/test_tfilt.py). X rises once A has been high for win_high and
* falls once A has been low for win_low; a shorter pulse leaves X where it was. The test sets
* .param win_high and win_low before this file.
* Each timer is a 1 fF capacitor that a current charges by 1 V in its window while A is past
* half the supply, and that is emptied in about 1 ps otherwise; it stops near 2 V. The state S
* is set at 1 V of the high timer and cleared at 1 V of the low one, and holds in between.
* The switches are tanh steps, so that ngspice's steps stay long.
.subckt ep_tfilt_1 A X VDD VSS
.func up(v, at, w) {0.5*(1 + tanh((v - at)/w))}
bhigh 0 th i = up(v(A), 0.5*v(VDD), 0.01)*(1 - up(v(th), 2, 0.05))*1f/win_high - (1 - up(v(A), 0.5*v(VDD), 0.01))*v(th)*1m
chigh th 0 1f
blow 0 tl i = (1 - up(v(A), 0.5*v(VDD), 0.01))*(1 - up(v(tl), 2, 0.05))*1f/win_low - up(v(A), 0.5*v(VDD), 0.01)*v(tl)*1m
clow tl 0 1f
bstate 0 s i = up(v(th), 1, 0.01)*(1 - v(s))*1m - up(v(tl), 1, 0.01)*v(s)*1m
cstate s 0 1f
rstate s 0 1t
bx X VSS v = v(s)*v(VDD)
.ends ep_tfilt_1
