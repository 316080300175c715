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
GATE pulse, are 2 x 2 tables on the kit's first two slews (0.0186 and 0.51636 ns). Each
point is a bisection to 1 ps, or 0.2% of the longer input ramp, of at most 16 rounds,
and keeps its passing end. A trial passes setup or the pulse width when Q is within 10%
of the new value's rail 2 ns after the last edge, and passes hold when Q keeps the old
rail that way and never moves half the swing towards the other one. Past 0.52 ns the
tables are extrapolated: setup then comes out larger than measured (safe), and hold
smaller (at tt and a 2.5 ns D slew, by about 0.4 ns).

| command | reads | writes |
|---|---|---|
| `python -m characterize lib --corner tt --cells ep_dice_lat_1 ep_maj3_1 --netlists build/extracted --gds build/gds --out build/lib/tt/epiguard_tt.lib --work build/char/tt` | build/extracted/CELL.spice from `signoff extract`, the corner from signoff/epiguard.limits.toml, cells.toml, the boundary of build/gds/CELL.gds | a whole Liberty library of the corner |
| `python -m characterize verilog --lib build/lib/tt/epiguard_tt.lib --cells ep_maj3_1 --src cells --out build/verilog` | the Liberty, cells/CELL/CELL.v | build/verilog/CELL.v |
| `python -m characterize bench --netlists build/extracted --work build/bench` | benches/maj3_vs_kit_voter.sp and the kit's sg13g2_stdcell.spice | ep_maj3_1's delay against the kit-gate voter |
