* ep_dice_lat_1 quick strike bench on its schematic at ss: 1.08 V, 125 C
* Run with PDK=ihp-sg13g2 from a folder holding the kit's .spiceinit plus "set num_threads=1":
*   ngspice -b /path/to/seu/benches/ep_dice_lat_1_ss.sp
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include ep_dice_lat_1_quick.inc
.end
