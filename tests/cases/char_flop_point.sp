* ep_tmr_dfrbp_1, clocks to Q at one grid point of the Liberty tables: input slew 0.0186 ns, load 0.0234 pF, typ_1p20V_25C
* Hand-written check of the characteriser; tests/test_characterize_flop.py runs it in a folder that holds
* ep_tmr_dfrbp_1.spice (ports CLK_A CLK_B CLK_C D RESET_B Q Q_N VDD VSS) and a .spiceinit with one thread.
* The three clocks of each copy are one source. Each copy starts cleared at its DC point (RESET_B low),
* and RESET_B rises at 0.3 ns. Copy 1 holds D high, so Q rises on the clock edge at 10 ns. Copy 2
* stores 1 on a clock pulse at 1 ns, D falls at 3 ns, and Q falls on the clock edge at 10 ns.
* The measured clock edge is a straight ramp lasting 0.0186 ns / 0.6 = 0.031 ns, so that it passes
* 20% to 80% in 0.0186 ns and 50% at its middle. Q_N carries the same load as Q, as in the characteriser's copies.
* Delays run from the clock's 50% to Q's 50%; slews are Q's 20% to 80% time.
.lib cornerMOSlv.lib mos_tt
.include ep_tmr_dfrbp_1.spice
.temp 25
.option klu method=gear reltol=1e-4

vvdd vdd 0 1.2
vhigh high 0 1.2
vreset reset 0 pwl(0 0 0.3n 0 0.34n 1.2)
vclk1 clk1 0 pwl(0 0 9.9845n 0 10.0155n 1.2)
vclk2 clk2 0 pwl(0 0 1n 0 1.04n 1.2 2n 1.2 2.04n 0 9.9845n 0 10.0155n 1.2)
vd2 d2 0 pwl(0 1.2 3n 1.2 3.04n 0)

x1 clk1 clk1 clk1 high reset q1 qn1 vdd 0 ep_tmr_dfrbp_1
x2 clk2 clk2 clk2 d2 reset q2 qn2 vdd 0 ep_tmr_dfrbp_1
c1 q1 0 23.4f
c2 q2 0 23.4f
c3 qn1 0 23.4f
c4 qn2 0 23.4f

.tran 0.5p 13n 0 5p

.meas tran rise_delay trig v(clk1) val=0.6 rise=1 targ v(q1) val=0.6 rise=1
.meas tran fall_delay trig v(clk2) val=0.6 rise=2 targ v(q2) val=0.6 fall=1
.meas tran rise_slew trig v(q1) val=0.24 rise=1 targ v(q1) val=0.96 rise=1
.meas tran fall_slew trig v(q2) val=0.96 fall=1 targ v(q2) val=0.24 fall=1

.control
run
quit
.endc
.end
