# characterize/

The ngspice characteriser of the epiguard cells and the Liberty and Verilog writers.

| command | reads | writes |
|---|---|---|
| `python -m characterize lib --corner tt --cells ep_maj3_1 --netlists build/extracted --gds build/gds --out build/lib/tt/epiguard_tt.lib --work build/char/tt --jobs N` | build/extracted/CELL.spice (from `signoff extract`), the corner's process, voltage and temperature from signoff/epiguard.limits.toml, cells.toml, the boundary of build/gds/CELL.gds | a whole Liberty library of the corner |
| `python -m characterize verilog --lib build/lib/tt/epiguard_tt.lib --cells ep_maj3_1 --src cells --out build/verilog` | the Liberty, cells/CELL/CELL.v | build/verilog/CELL.v with a specify block from the Liberty tables |
| `python -m characterize bench --netlists build/extracted --work DIR` | benches/maj3_vs_kit_voter.sp, the kit's sg13g2_stdcell.spice | ep_maj3_1's delay against the kit-gate voter, printed |

Grids are the kit's 7 x 7 (input slew 0.0186 to 2.5074 ns) with its thresholds (delay
50%, slew 20% to 80%). Each transient is one input slew; it holds one copy of the cell
for each input edge and side state on each of the seven loads, each copy starting
from the DC point of its input vector, and each table entry is the slowest side state.
Every run is single-threaded in its own folder under --work, up to --jobs side by side.
Only combinational cells are characterised so far; `lib` refuses a latch or flip-flop
with a message.
