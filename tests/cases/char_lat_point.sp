* ep_dice_lat_1, D to Q and GATE to Q at one grid point of the Liberty tables: input slew 0.0966 ns, load 0.0234 pF, typ_1p20V_25C
* Hand-written check of the characteriser; tests/test_characterize_latch.py runs it in a folder that holds
* ep_dice_lat_1.spice (ports D GATE Q VDD VSS) and a .spiceinit with one thread.
* Each measured input is a straight ramp from rail to rail lasting 0.0966 ns / 0.6 = 0.161 ns, so that it
* passes 20% to 80% in 0.0966 ns and 50% at its middle.
* Copies 1 and 2 keep GATE high and see D rise and fall at 1 ns; each starts at its DC point.
* Copies 3 and 4 start transparent with Q = D, GATE falls at 1 ns, D takes the other level at 2 ns
* (both quick), and GATE rises at 3 ns, so that Q rises (3) or falls (4).
* Delays run from the input's 50% to Q's 50%; slews are Q's 20% to 80% time.
* Copies 5 and 6 hold Q = 0 while D rises slowly (2.5074 ns, a 4.179 ns ramp) near GATE's quick fall
* (0.0186 ns, a 0.031 ns ramp) through 50% at 8 ns. D's 50% comes hold_pass (5) and hold_fail (6) after
* GATE's; hold_point.inc, written by the test from the Liberty, sets both.
.lib cornerMOSlv.lib mos_tt
.include ep_dice_lat_1.spice
.include hold_point.inc
.temp 25
.option klu method=gear reltol=1e-4

vvdd vdd 0 1.2
vhigh high 0 1.2
vdrise drise 0 pwl(0 0 1n 0 1.161n 1.2)
vdfall dfall 0 pwl(0 1.2 1n 1.2 1.161n 0)
vgate gate 0 pwl(0 1.2 1n 1.2 1.04n 0 3n 0 3.161n 1.2)
vdup dup 0 pwl(0 0 2n 0 2.04n 1.2)
vddown ddown 0 pwl(0 1.2 2n 1.2 2.04n 0)
vgatehold gatehold 0 pwl(0 1.2 7.9845n 1.2 8.0155n 0)
vdpass dpass 0 pwl(0 0 {8n+hold_pass-2.0895n} 0 {8n+hold_pass+2.0895n} 1.2)
vdfail dfail 0 pwl(0 0 {8n+hold_fail-2.0895n} 0 {8n+hold_fail+2.0895n} 1.2)

x1 drise high q1 vdd 0 ep_dice_lat_1
x2 dfall high q2 vdd 0 ep_dice_lat_1
x3 dup gate q3 vdd 0 ep_dice_lat_1
x4 ddown gate q4 vdd 0 ep_dice_lat_1
x5 dpass gatehold q5 vdd 0 ep_dice_lat_1
x6 dfail gatehold q6 vdd 0 ep_dice_lat_1
c1 q1 0 23.4f
c2 q2 0 23.4f
c3 q3 0 23.4f
c4 q4 0 23.4f
c5 q5 0 1f
c6 q6 0 1f

.tran 0.5p 12.5n 0 5p

.meas tran d_rise_delay trig v(drise) val=0.6 rise=1 targ v(q1) val=0.6 rise=1
.meas tran d_fall_delay trig v(dfall) val=0.6 fall=1 targ v(q2) val=0.6 fall=1
.meas tran d_rise_slew trig v(q1) val=0.24 rise=1 targ v(q1) val=0.96 rise=1
.meas tran d_fall_slew trig v(q2) val=0.96 fall=1 targ v(q2) val=0.24 fall=1
.meas tran gate_rise_delay trig v(gate) val=0.6 rise=1 targ v(q3) val=0.6 rise=1
.meas tran gate_fall_delay trig v(gate) val=0.6 rise=1 targ v(q4) val=0.6 fall=1
.meas tran gate_rise_slew trig v(q3) val=0.24 rise=1 targ v(q3) val=0.96 rise=1
.meas tran gate_fall_slew trig v(q4) val=0.96 fall=1 targ v(q4) val=0.24 fall=1
.meas tran pass_end find v(q5) at=12.5n
.meas tran pass_peak max v(q5) from=4n to=12.5n
.meas tran fail_end find v(q6) at=12.5n
.meas tran fail_peak max v(q6) from=4n to=12.5n

.control
run
quit
.endc
.end
