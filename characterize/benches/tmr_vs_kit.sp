* ep_tmr_dfrbp_1 against three sg13g2_dfrbp_1 and the smallest kit-gate voter, CLK to Q at tt
* characterize/tmr_bench.py runs this deck with the corner's models, temperature and supply in
* front of it, ep_tmr_dfrbp_1's netlist and the kit's sg13g2_stdcell.spice (through the kit's
* .spiceinit). The kit voter is sg13g2_nand2_1 on two Q and sg13g2_a22oi_1 on the three Q_N and
* the nand's output, X = !(A_N.B_N + C_N.!(A.B)). Both outputs drive 23.4 fF; the three clocks of
* each side are one net, with an 18.6 ps edge (20% to 80%). RESET_B is low for the first 1 ns, so
* both start from 0. D rises 2 ns before the clock edge at
* 5 ns and falls 2 ns before the one at 15 ns, so the delays are CLK to Q rising and falling.
.option method=gear
.param ramp=31p
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n {ramp} {ramp} {5n-ramp} 10n)
vd d 0 pwl(0 0 3n 0 {3n+ramp} {vdd} 13n {vdd} {13n+ramp} 0)
vrst rst 0 pwl(0 0 1n 0 {1n+ramp} {vdd})

xtmr clk clk clk d rst qt qtn vdd 0 ep_tmr_dfrbp_1
ctmr qt 0 23.4f

xfa qa qna clk d rst vdd 0 sg13g2_dfrbp_1
xfb qb qnb clk d rst vdd 0 sg13g2_dfrbp_1
xfc qc qnc clk d rst vdd 0 sg13g2_dfrbp_1
xnand n qa qb vdd 0 sg13g2_nand2_1
xaoi qk qna qnb qnc n vdd 0 sg13g2_a22oi_1
ckit qk 0 23.4f

.control
tran 1p 22n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran tmr_rise trig v(clk) val=$half rise=1 targ v(qt) val=$half rise=1
meas tran tmr_fall trig v(clk) val=$half rise=2 targ v(qt) val=$half fall=1
meas tran kit_rise trig v(clk) val=$half rise=1 targ v(qk) val=$half rise=1
meas tran kit_fall trig v(clk) val=$half rise=2 targ v(qk) val=$half fall=1
let tmr_rise_ps = tmr_rise*1e12
let tmr_fall_ps = tmr_fall*1e12
let kit_rise_ps = kit_rise*1e12
let kit_fall_ps = kit_fall*1e12
echo "tmr_rise_ps = $&tmr_rise_ps"
echo "tmr_fall_ps = $&tmr_fall_ps"
echo "kit_rise_ps = $&kit_rise_ps"
echo "kit_fall_ps = $&kit_fall_ps"
quit
.endc
.end
