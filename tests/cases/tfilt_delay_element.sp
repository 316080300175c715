* ep_tfilt_1's delay element written by hand from the schematic's sizes, apart from the cell
* tests/test_tfilt.py puts the corner's models, temperature and supply after this title line.
* Four inverters, A to AD: 0.42/0.42 um at L = 0.13 um, two of NMOS 0.42 um and PMOS 1.00 um at
* L = 0.5 um, and 0.42/0.64 um at L = 0.13 um. AD drives the gates of the guard gate's AD pair,
* NMOS 0.64 um and PMOS 1.00 um, whose other ends are tied to the rails here.
.option method=gear
vvdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 31p 31p 3n 100n)
xn0 n1 a 0 0 sg13_lv_nmos w=0.42u l=0.13u
xp0 n1 a vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xn1 n2 n1 0 0 sg13_lv_nmos w=0.42u l=0.5u
xp1 n2 n1 vdd vdd sg13_lv_pmos w=1.00u l=0.5u
xn2 n3 n2 0 0 sg13_lv_nmos w=0.42u l=0.5u
xp2 n3 n2 vdd vdd sg13_lv_pmos w=1.00u l=0.5u
xn3 ad n3 0 0 sg13_lv_nmos w=0.42u l=0.13u
xp3 ad n3 vdd vdd sg13_lv_pmos w=0.64u l=0.13u
xn5 0 ad 0 0 sg13_lv_nmos w=0.64u l=0.13u
xp5 vdd ad vdd vdd sg13_lv_pmos w=1.00u l=0.13u
.control
tran 1p 8n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran ad_rise trig v(a) val=$half rise=1 targ v(ad) val=$half rise=1
meas tran ad_fall trig v(a) val=$half fall=1 targ v(ad) val=$half fall=1
quit
.endc
