* ep_dice_lat_1 quick strike bench on its schematic at tt: 1.2 V, 25 C (see ep_dice_lat_1_quick.inc)
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include ep_dice_lat_1_quick.inc
.end
