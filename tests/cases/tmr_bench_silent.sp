* a bench deck for tests/test_characterize_flop.py that prints no figure: the runner must fail
vx x 0 0
.control
op
quit
.endc
.end
