* ep_dice_lat_1 quick strike bench on its schematic at tt: 1.2 V, 25 C
* Run with PDK=ihp-sg13g2 from a folder holding the kit's .spiceinit plus "set num_threads=1":
*   ngspice -b /path/to/seu/benches/ep_dice_lat_1_tt.sp
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include ep_dice_lat_1_quick.inc
.end
