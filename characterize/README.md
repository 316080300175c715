# characterize

The characteriser turns ngspice runs of our extracted cells into one Liberty library a
corner, and writes Verilog models whose specify delays come from those libraries. It
keeps the kit's 7 x 7 grids (input slew 0.0186 to 2.5074 ns) and thresholds (delay at
50%, slew from 20% to 80%).

We spend runs carefully. Each input slew is one transient, in which every input edge
and side state has a copy of the cell on each of the seven loads. Every copy starts at
the DC point of its own input vector, and each table entry is the slowest side state.
Each ngspice run is single-threaded in its own folder under --work, and up to --jobs
run side by side. Latches and flip-flops are not characterised yet, so `lib` refuses
them with a message.

| command | reads | writes |
|---|---|---|
| `python -m characterize lib --corner tt --cells ep_maj3_1 --netlists build/extracted --gds build/gds --out build/lib/tt/epiguard_tt.lib --work build/char/tt` | build/extracted/CELL.spice from `signoff extract`, the corner from signoff/epiguard.limits.toml, cells.toml, the boundary of build/gds/CELL.gds | a whole Liberty library of the corner |
| `python -m characterize verilog --lib build/lib/tt/epiguard_tt.lib --cells ep_maj3_1 --src cells --out build/verilog` | the Liberty, cells/CELL/CELL.v | build/verilog/CELL.v |
| `python -m characterize bench --netlists build/extracted --work build/bench` | benches/maj3_vs_kit_voter.sp and the kit's sg13g2_stdcell.spice | ep_maj3_1's delay against the kit-gate voter |
