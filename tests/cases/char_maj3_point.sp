* ep_maj3_1, A to X at one grid point of the Liberty tables: input slew 0.0966 ns, load 0.0234 pF, typ_1p20V_25C
* Hand-written check of the characteriser; tests/test_characterize.py runs it in a folder that holds
* ep_maj3_1.spice (build/extracted, else the schematic) and the kit's .spiceinit.
* A is a straight ramp from 0 to 1.2 V lasting 0.0966 ns / 0.6 = 0.161 ns, so that it passes 20% to 80%
* in 0.0966 ns and 50% at its middle. Each side state of A (B=1 C=0, B=0 C=1) has its own copy that starts
* at its DC operating point; copies 1 and 2 see A rise, copies 3 and 4 see A fall.
* Delays run from A's 50% to X's 50%; slews are X's 20% to 80% time.
.lib cornerMOSlv.lib mos_tt
.include ep_maj3_1.spice
.temp 25
.option klu method=gear reltol=1e-4

vvdd vdd 0 1.2
vrise arise 0 pwl(0 0 1n 0 1.161n 1.2)
vfall afall 0 pwl(0 1.2 1n 1.2 1.161n 0)

* ports A B C X VDD VSS
x1 arise vdd 0 x1 vdd 0 ep_maj3_1
x2 arise 0 vdd x2 vdd 0 ep_maj3_1
x3 afall vdd 0 x3 vdd 0 ep_maj3_1
x4 afall 0 vdd x4 vdd 0 ep_maj3_1
c1 x1 0 23.4f
c2 x2 0 23.4f
c3 x3 0 23.4f
c4 x4 0 23.4f

.tran 0.5p 6n 0 2p

.meas tran rise_delay_b1c0 trig v(arise) val=0.6 rise=1 targ v(x1) val=0.6 rise=1
.meas tran rise_delay_b0c1 trig v(arise) val=0.6 rise=1 targ v(x2) val=0.6 rise=1
.meas tran rise_slew_b1c0 trig v(x1) val=0.24 rise=1 targ v(x1) val=0.96 rise=1
.meas tran rise_slew_b0c1 trig v(x2) val=0.24 rise=1 targ v(x2) val=0.96 rise=1
.meas tran fall_delay_b1c0 trig v(afall) val=0.6 fall=1 targ v(x3) val=0.6 fall=1
.meas tran fall_delay_b0c1 trig v(afall) val=0.6 fall=1 targ v(x4) val=0.6 fall=1
.meas tran fall_slew_b1c0 trig v(x3) val=0.96 fall=1 targ v(x3) val=0.24 fall=1
.meas tran fall_slew_b0c1 trig v(x4) val=0.96 fall=1 targ v(x4) val=0.24 fall=1

.control
set num_threads=1
run
quit
.endc
.end
