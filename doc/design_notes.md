# Design notes

Each note records a design failure met while building RIVEL, with its cause and fix, and the figures that
decided a size. Figures name the run that made them.

## Delay element

The element's four NANDs are own gates on nfet_01v8 and pfet_01v8. Every signal input is a full-size input
(pull-up 1.0 um, pull-down stack 2 x 0.84 um), side inputs have a 0.42 um pull-up, and two dummies give
every NAND output two full inputs to drive. The return NAND carries the edge on both inputs, so both of its
pull-ups are full size.

A six-element chain with ideal code sources and kit-inverter input (no wire beyond the cell's own estimates,
run `/tmp/t1/gen.py` while sizing, not kept) gave these steps:

| Corner | t_R (ps) | t_min (ps) |
|---|---|---|
| tt | 120 | 163 |
| ss_cold | 177 | 239 |
| ss_hot | 176 | 237 |
| ff_cold | 91 | 127 |

The slow corners sit inside the schematic budget of 155 to 250 ps, and the fast corner well above 50 ps.
The kit's slow-to-fast ratio is about 1.95 for this gate at these corners, not the 3.1 of the plan's
estimate, which leaves more room at both ends than the plan assumed.
