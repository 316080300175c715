# A template table that does not parse: height_um has no value.
[row]
site = "CoreSite"
site_width_um = 0.48
height_um =
