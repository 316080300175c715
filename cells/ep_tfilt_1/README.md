# ep_tfilt_1

A single-event transient filter of drive 1, X = A after the filter's own delay. A pulse on
A narrower than the filter window never reaches X, so a transient on a reset or other
slow control net is stopped before it fans out. In ep_cfgreg8 each copy of each bit takes
rst_n through its own ep_tfilt_1. doc/results.rst compares it with the smallest filter of
kit cells that has at least its window.

| pin | direction | function |
|---|---|---|
| A | input | the signal to filter |
| X | output | A, once A has held for the window |
| VDD, VSS | supply | rails of the row |

## Circuit

ep_tfilt_1.spice has 14 transistors, all sg13_lv_nmos and sg13_lv_pmos.

| stage | devices | W (um) | L (um) |
|---|---|---|---|
| delay element, N1 = !A | XN0, XP0 | NMOS 0.42, PMOS 0.42 | 0.13 |
| delay element, N2 = !N1 | XN1, XP1 | NMOS 0.42, PMOS 1.00 | 0.5 |
| delay element, N3 = !N2 | XN2, XP2 | NMOS 0.42, PMOS 1.00 | 0.5 |
| delay element, AD = !N3 | XN3, XP3 | NMOS 0.42, PMOS 0.64 | 0.13 |
| guard gate, Y = !A where A = AD | XN4, XN5, XP4, XP5 | NMOS 0.64, PMOS 1.00 | 0.13 |
| output inverter, X = !Y | XN6, XP6 | NMOS 0.74, PMOS 1.12 | 0.13 |

The guard gate is the two-input C-element of "Three design improvements for CMOS latches
hardened against SEU", Section 2: two NMOS in series pull Y low only while A and AD are
both high, two PMOS in series pull it high only while both are low, and Y holds its
charge while they differ. A pulse on A starts to move Y only once AD has followed A,
one delay-element delay after A's edge, and only if A is still at the pulse's level then;
a narrower pulse leaves Y where it was. The A devices sit on the rail side of each stack
and the AD devices at Y, so A's own edges couple into the stacks' inner nodes rather than
into Y. Y has no keeper: it is held only for as long as A and AD differ, at most the
window, and the cell is smaller and its edges faster without the contention.

The window is set by the delay element's delay and the time the guard gate takes to move X
by 10%. Both ends of the specification bind at different corners. The window is narrower
at tt than at ss, and there it must stay at least 300 ps. The delay is longer at ss than at tt,
and there it must stay at most 1000 ps. L = 0.5 um in the two middle inverters puts the two margins about
equal. On the extracted cell the filter bench (characterize/benches/tfilt.sp, signoff's
[[bench]] tfilt) gave, in `signoff sim signoff/epiguard.toml tfilt` on 2026-12-23:

| corner | window, rests low (high pulse) | window, rests high (low pulse) | delay, slower edge |
|---|---|---|---|
| tt | 370.1 ps (23% over 300) | 384.3 ps | 478.3 ps |
| ss | 581.4 ps | 615.0 ps | 771.1 ps (23% under 1000) |

The load is 23.4 fF and the input edges 18.6 ps (20% to 80%). No mismatch and no other
corner was simulated.

## Layout

One diffusion strip a stage, left to right: the delay element's four inverters, the
guard gate's stacks and the output inverter. Each strip has its rail contact on the left
and its output on the right, so each output reaches the next stage's gate along the band
between NMOS and PMOS, over that stage's rail column, and no wire crosses a spine:

    stage     VSS/VDD | gate    | output
    0         rail    | A       | N1
    1, 2      rail    | N1, N2  | N2, N3     (gates of L = 0.5 um)
    3         rail    | N3      | AD
    guard     rail    | A . AD  | Y          (J and K uncontacted between the gates)
    output    rail    | Y       | X

The guard gate's A column is joined to stage 0's A column by GatPoly under the NMOS strips;
the gate columns between end above it. A's pad (Metal1, 0.26 x 0.49 um) sits on stage 0's
gate tab. The whole cell is on Metal1 and 17 sites wide (8.16 um, 30.84 um2). Rails,
taps, NWell and pSD follow the row template in cells/pcells/tech.py, and nSD is never
drawn.

## Views

| file | view |
|---|---|
| ep_tfilt_1.py | the PCell |
| ep_tfilt_1.spice | the schematic, written apart from the layout |
| ep_tfilt_1.v | the functional model, X = A; the built Verilog adds the Liberty's delays as specify paths, which Verilog treats as inertial. The inertial path delay is longer than the cell's window, so the model does not give the window: a pulse between the two reaches X in the cell but not in simulation, and without specify paths every pulse reaches X |
| ep_tfilt_1.groups.toml | for the decks: no interlocked pair, no copies |

The Liberty gives X = A with the A to X delay tables. X follows A only after the delay
element has, so every reading of X must wait for more than the filter's delay. The
characteriser leaves 10 ns after each edge. signoff's logic check takes its step from the
Liberty when none is set; in the `signoff run` of 2026-12-23 its decks
(build/signoff/epiguard/models/ep_tfilt_1/CORNER/logic.sp) held each value of A for 2.0 ns
at tt and 2.9 ns at ss, about four times the filter's delay on their 1 to 2 fF load, and
the check passed at both corners. A step shorter than the delay would read X before it
follows A and fail the cell though it works.
