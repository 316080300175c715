# a rules table cut off in the middle of a line
[spacing]
pair_min_um = 1.
