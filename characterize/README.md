# characterize

The characteriser turns ngspice runs of our extracted cells into one Liberty library a
corner, and writes Verilog models whose specify delays come from those libraries. It
keeps the kit's 7 x 7 grids (input slew 0.0186 to 2.5074 ns) and thresholds (delay at
50%, slew from 20% to 80%).

We spend runs carefully. Each input slew is one transient, in which every input edge
and side state has a copy of the cell on each of the seven loads. Every copy starts at
the DC point of its own input vector, and each table entry is the slowest side state.
Each ngspice run is single-threaded in its own folder under --work, and up to --jobs
run side by side. Flip-flops are not characterised yet, so `lib` refuses them with a
message.

A transparent-high latch (characterize/latch.py) gets the same 7 x 7 delay and slew
tables for D to Q while GATE is high and for GATE rising to Q, each copy first written
and closed on the other value. Setup and hold of D against GATE falling, and the least
GATE pulse, are 4 x 4 tables on the slews of the kit's CONSTRAINT_4x4 (0.0186, 0.51636,
1.263 and 2.5074 ns on both axes), so no constraint is extrapolated. A trial passes setup
or the pulse width when Q is within 10% of the new value's rail 2 ns after the last edge,
and passes hold when Q keeps the old rail that way and never moves half the swing towards
the other one.

Each entry is a search of its own in one ngspice process in pipe mode (`ngspice -p`),
which reads the kit's models once and then runs one transient a trial, changing only the
input sources. It bisects to 1 ps, or 0.2% of the longer input ramp, and keeps its
passing end. The first entry of a table starts from the widest bracket. Every other entry
waits for the entries beside it and starts from the bracket they predict: the bilinear
step inside the table, a straight line along its first row and column, and a quarter of
the ramp change past the one value next to it. A hold starts from the setup-hold window
so predicted, less the setup of its own entry. The search bisects the bracket first and
tries an end that no trial has judged only when the bracket is down to the step or two
trials in a row have moved towards that end. A bracket end that does not hold moves
outwards, twice as far each time, so a poor guess costs runs but never a point. The record beside each library (measured.json) counts the rounds and
transients, and doc/results.rst gives the stage's time.

| command | reads | writes |
|---|---|---|
| `python -m characterize lib --corner tt --cells ep_dice_lat_1 ep_maj3_1 --netlists build/extracted --gds build/gds --out build/lib/tt/epiguard_tt.lib --work build/char/tt` | build/extracted/CELL.spice from `signoff extract`, the corner from signoff/epiguard.limits.toml, cells.toml, the boundary of build/gds/CELL.gds | a whole Liberty library of the corner |
| `python -m characterize verilog --lib build/lib/tt/epiguard_tt.lib --cells ep_maj3_1 --src cells --out build/verilog` | the Liberty, cells/CELL/CELL.v | build/verilog/CELL.v |
| `python -m characterize bench --netlists build/extracted --work build/bench` | benches/maj3_vs_kit_voter.sp and the kit's sg13g2_stdcell.spice | ep_maj3_1's delay against the kit-gate voter |
