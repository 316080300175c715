* ep_dice_lat_1 quick strike bench on its schematic at ss: 1.08 V, 125 C (see ep_dice_lat_1_quick.inc)
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include ep_dice_lat_1_quick.inc
.end
