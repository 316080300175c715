* ep_tfilt_1 filter bench: the widest rejected pulse on A at each resting level, and the A to X delay
* signoff's [[bench]] tfilt (signoff/epiguard.toml) runs this deck on the extracted cell at each corner
* and supplies the models, the temperature, .param vdd and the cell; characterize/filter.py runs it the
* same way with those lines put in front. Two copies of the cell: xlow rests at A = 0 and sees a high
* pulse, xhigh rests at A = 1 and sees a low pulse. Each drives 23.4 fF (the kit grid's second load).
* A pulse's width is taken at 50% of the supply, and its edges are straight ramps of 31 ps rail to
* rail (18.6 ps from 20% to 80%, the kit grid's first slew).
*
* reject_ps is printed twice, first for the copy that rests low, then for the one that rests high:
* for each, the widest pulse that leaves X within 10% of its resting rail over the whole run, found
* by bisection between 40 ps (must be rejected) and 1500 ps (must pass) in a fixed count of 12
* halvings, and printed as the widest width that a run saw rejected. If either end of a bracket
* judges wrong, no reject_ps is printed, so that the row fails.
* delay_ps is the slower of the four edges of a 3 ns pulse (both copies, both edges), A at 50% to X
* at 50%.

* Gear integration, as signoff's arcs check and the characteriser use it; with the trapezoidal
* rule the delay run stops at its last point with 'Timestep too small' (ngspice-45).
.option method=gear
.param ramp=31p wlow=100p whigh=100p
vvdd vdd 0 {vdd}
valow alow 0 pulse(0 {vdd} 1n {ramp} {ramp} {wlow-ramp} 100n)
vahigh ahigh 0 pulse({vdd} 0 1n {ramp} {ramp} {whigh-ramp} 100n)
xlow alow xlow vdd 0 ep_tfilt_1
xhigh ahigh xhigh vdd 0 ep_tfilt_1
clow xlow 0 23.4f
chigh xhigh 0 23.4f

.control
set count = 12
set narrow = 40e-12
set wide = 1.5e-9
set lo_low = $narrow
set hi_low = $wide
set lo_high = $narrow
set hi_high = $wide
set ok = 1

* the narrow end must be rejected by both copies
alterparam wlow = $narrow
alterparam whigh = $narrow
reset
tran 5p 5n
meas tran supply avg v(vdd) from=0 to=1n
meas tran top max v(xlow) from=0 to=5n
meas tran bottom min v(xhigh) from=0 to=5n
let tol = 0.1*supply
let upper = supply - tol
set tol = "$&tol"
set upper = "$&upper"
set supply = "$&supply"
if top >= $tol
  set ok = 0
  echo tfilt bench: a pulse of the narrow end reaches X of the copy that rests low
end
if bottom <= $upper
  set ok = 0
  echo tfilt bench: a pulse of the narrow end reaches X of the copy that rests high
end

* the wide end must pass in both copies
alterparam wlow = $wide
alterparam whigh = $wide
reset
tran 5p 5n
meas tran top max v(xlow) from=0 to=5n
meas tran bottom min v(xhigh) from=0 to=5n
if top < $tol
  set ok = 0
  echo tfilt bench: a pulse of the wide end does not reach X of the copy that rests low
end
if bottom > $upper
  set ok = 0
  echo tfilt bench: a pulse of the wide end does not reach X of the copy that rests high
end

* bisection, both copies in each run
repeat $count
  let mid = ($lo_low + $hi_low)/2
  set mid_low = "$&mid"
  let mid = ($lo_high + $hi_high)/2
  set mid_high = "$&mid"
  alterparam wlow = $mid_low
  alterparam whigh = $mid_high
  reset
  tran 5p 5n
  meas tran top max v(xlow) from=0 to=5n
  meas tran bottom min v(xhigh) from=0 to=5n
  if top < $tol
    set lo_low = $mid_low
  else
    set hi_low = $mid_low
  end
  if bottom > $upper
    set lo_high = $mid_high
  else
    set hi_high = $mid_high
  end
end
echo tfilt bench: rests low: rejected $lo_low s and passed $hi_low s
echo tfilt bench: rests high: rejected $lo_high s and passed $hi_high s
if $ok = 1
  let width = $lo_low*1e12
  echo "reject_ps = $&width"
  let width = $lo_high*1e12
  echo "reject_ps = $&width"
end

* the delay of a pulse that passes
alterparam wlow = 3n
alterparam whigh = 3n
reset
tran 1p 6n
let half = $supply/2
set half = "$&half"
meas tran rise_low trig v(alow) val=$half rise=1 targ v(xlow) val=$half rise=1
meas tran fall_low trig v(alow) val=$half fall=1 targ v(xlow) val=$half fall=1
meas tran fall_high trig v(ahigh) val=$half fall=1 targ v(xhigh) val=$half fall=1
meas tran rise_high trig v(ahigh) val=$half rise=1 targ v(xhigh) val=$half rise=1
let slowest = rise_low
if fall_low > slowest
  let slowest = fall_low
end
if fall_high > slowest
  let slowest = fall_high
end
if rise_high > slowest
  let slowest = rise_high
end
let slowest = slowest*1e12
echo "delay_ps = $&slowest"
quit
.endc
.end
