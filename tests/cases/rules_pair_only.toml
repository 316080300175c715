# a rules table with the pair minimum and without the copy minimum
[spacing]
pair_min_um = 1.0
