# a rules table without the pair minimum
[spacing]
copy_min_um = 1.0
