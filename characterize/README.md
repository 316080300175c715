# characterize

The characteriser turns ngspice runs of our extracted cells into one Liberty library a
corner, and writes Verilog models whose specify delays come from those libraries. It
keeps the kit's 7 x 7 grids (input slew 0.0186 to 2.5074 ns) and thresholds (delay at
50%, slew from 20% to 80%).

We spend runs carefully. Each input slew is one transient, in which every input edge
and side state has a copy of the cell on each of the seven loads. Every copy starts at
the DC point of its own input vector, and each table entry is the slowest side state.
Each ngspice run is single-threaded in its own folder under --work, and up to --jobs
run side by side.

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

A positive-edge flip-flop with an active-low clear (characterize/flop.py) is described by
one ff state a clock in cells.toml. The triple flop ep_tmr_dfrbp_1 has three (IQA, IQB and
IQC on CLK_A, CLK_B and CLK_C), and its legal expression allows only vectors in which the
three clocks are equal, so every simulation moves them together. Its schematic is
hierarchical, and the netlist check follows the file's own subcircuits down to the
transistors. One walk takes an unloaded copy into each of the 12 states the flop can rest in,
from the cleared DC point by quick edges, and ngspice writes every node's voltage at its end
(5 ns). Every measured copy then starts at the DC point of its state: its inputs sit at their
rest levels from time 0, and a .nodeset of each node at the walk's voltage picks the stored
state. An operating point before each transient is checked against the walk, node by node
where the walk left a node on a rail, and the outputs are checked at the measured edge, which
begins at 0.2 ns. Against walking each copy in its own transient with the edge at 8 ns (so
that Q on 0.3 pF could reach its rail first), this halves the time steps, and the tables
moved by at most 1.3% (doc/results.rst). The edges that move the outputs run in one transient
a slew, on a copy per load, and the edges that leave them alone in a second, unloaded one
that ends 2 ns after the input ramp. The clear is measured with D at the stored value only
(see flop.edges). The Liberty file holds:

| group | content |
|---|---|
| ff | IQA, IQB and IQC, next_state D, clear !RESET_B |
| Q, Q_N | rising_edge arcs from each clock (the same 7 x 7 tables), and RESET_B arcs (clear on Q, preset on Q_N, as the kit's sg13g2_dfrbp_1) |
| D | setup_rising and hold_rising against each clock |
| RESET_B | recovery_rising and removal_rising against each clock |
| clocks | clock : true, capacitance, and the whole energy of an edge of the clocks that leaves Q alone (a sum over the three pins counts it three times) |

Constraint tables are 2 x 2 on the slews 0.0186 and 2.5074 ns (CONSTRAINT_2x2) and use the
latch's searches and pass rules. Setup and hold are searched from both stored values, and
each entry takes the larger, because a design must meet both. Recovery and removal start
cleared with D high. The Verilog model gets a path from each clock and from RESET_B, and a
$setuphold and a $recrem for each clock.

| command | reads | writes |
|---|---|---|
| `python -m characterize lib --corner tt --cells ep_dice_lat_1 ep_maj3_1 --netlists build/extracted --gds build/gds --out build/lib/tt/epiguard_tt.lib --work build/char/tt` | build/extracted/CELL.spice from `signoff extract`, the corner from signoff/epiguard.limits.toml, cells.toml, the boundary of build/gds/CELL.gds | a whole Liberty library of the corner |
| `python -m characterize verilog --lib build/lib/tt/epiguard_tt.lib --cells ep_maj3_1 --src cells --out build/verilog` | the Liberty, cells/CELL/CELL.v | build/verilog/CELL.v |
| `python -m characterize bench --netlists build/extracted --work build/bench` | benches/maj3_vs_kit_voter.sp and the kit's sg13g2_stdcell.spice | ep_maj3_1's delay against the kit-gate voter |
