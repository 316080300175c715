# spacing minima for the deck tests, not the study's
[spacing]
pair_min_um = 1.0
copy_min_um = 1.0
