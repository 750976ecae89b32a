# Design notes

These notes record the figures that decided the sizes of each block and every design failure met while
building RIVEL, with its cause and fix. Figures marked "block bench" come from the block's own development
decks, which were run outside the project and are not kept; figures from the project's benches name the
bench and corner.

## Delay element

The element's four NANDs are own gates on nfet_01v8 and pfet_01v8. Every signal input is a full-size input
(pull-up 1.0 um, pull-down stack 2 x 0.84 um), side inputs have a 0.42 um pull-up, and two dummies give
every NAND output two full inputs to drive. The return NAND carries the edge on both inputs, so both of its
pull-ups are full size.

Schematic step with estimated wire loads, before layout, from the line bench in runs of `.ci/run` here on
clean clones of commits 586404e and 766603c, which gave the same figures (2026-12-21; trtol 1 time step):

| Corner | t_R (ps) | T_DCO (ns) | Budget |
|---|---|---|---|
| tt | 120.1 | 1.935 | |
| ss_cold | 177.6 | 2.854 | 155 to 250 ps before layout |
| ss_hot | 176.5 | 2.837 | 155 to 250 ps before layout |
| ff_cold | 88.5 | 1.429 | at least 50 ps |

Both slow corners sit inside the schematic budget of 155 to 250 ps, 72 ps under its top, and the fast corner
well above 50 ps. The slow-to-fast ratio of this gate is about 2.0 at these corners, not the 3.1 of the
plan's estimate, which leaves room at both ends of the resolution row for layout parasitics. The earlier
block bench of the line with its chain (fixed 20 ps step, outside the project) gave 176.9, 175.1 and
91.5 ps at ss_cold, ss_hot and ff_cold.

## Driving chain

Each control element holds t_i in a kit flip-flop (dfxbp_1). Its inverted output (tb_fast) and a copy two
NANDs later (tb_slow) feed t_i = nand(tb_slow, tb_fast), and s_i = t_i OR t_(i-1) is made in an o21ai_0
whose fast input is the previous element's tb_fast.

The rise of t must be the fast edge. Going from pass to turn, the return-entry NAND x3 = nand(x2, s) dips if
s rises before x2 = nand(in, t) has fallen, so t must rise before s. Going from turn to pass the same gate
dips if t falls before s, so t must fall late. The extracted text of the reference thesis (section 4.4.2)
gives the three-NAND delay to the rise of t in its subscripts, but its sentence on the flip-flop's falling
output bringing NAND3 high describes the same order as here. With a NAND as the last gate the fast edge of
t can only be its rise.

Block bench results, schematic with estimated wire loads, 20 ps time step (a block bench, not kept; the
chain bench below reruns the output and margin figures on the drawn array):

| | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Best-fit INL (LSB) | 0.028 | 0.029 | 0.021 | 0.042 |
| DNL range (LSB) | -0.049 to 0.049 | -0.052 to 0.051 | -0.040 to 0.036 | -0.070 to 0.075 |
| Chain settling after clk_ref (ns) | 0.82 | 1.38 | 1.24 | 0.59 |
| Lowest line output over all 240 code changes (VDD) | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| Thesis margins (4.4.6) to (4.4.9), worst (NAND delays) | 1.78 / 1.78 / 1.75 / 3.11 | 1.87 / 1.73 / 1.99 / 3.59 | 1.90 / 1.71 / 1.71 / 3.13 | 1.54 / 1.77 / 1.80 / 3.03 |

The case (4.4.8) at ss_hot has its two competing edges only 15 ps apart at the delay element, although the
line output stays clean. Layout wiring on s can eat that margin, so the drawn chain must be checked for it.

The chain bench keeps that check. It runs the dcdl alone with the line idle, loads code 0 and code 15 with
one DCO edge each to measure t_NAND = t_R / 2, then steps the codes once per 6 ns reference period. It
prints the line output's worst excursion from its idle high level and, for every element and change where
a case applies, the margin of the reference thesis's constraints (4.4.6) to (4.4.9) from the 50 % crossings
of t_i, s_i and s_(i+1), in ps: s_i,LH - t_i,LH for (4.4.6), t_i,HL - s_i,HL + 2 t_NAND for (4.4.7),
s_i,HL - s_(i+1),HL for (4.4.8) and s_(i+1),LH - s_i,LH + 2 t_NAND for (4.4.9). CI runs each code up and down
by 1 and by 15 (32 changes, about 4 minutes a corner); `make chain` runs all 240 ordered pairs at every
corner. Runs of the short sequence at tt (`signoff sim signoff/rivel.toml chain --corner tt`):

| Array | t_NAND (ps) | Excursion (% of VDD) | (4.4.6) | (4.4.7) | (4.4.8) | (4.4.9) (ps) |
|---|---|---|---|---|---|---|
| schematic, estimated wires | 60.4 | 0.011 | 106.5 | 108.7 | 105.6 | 187.1 |
| first drawn array (commit cc8d9b1) | 75.9 | 0.053 | 155.7 | 132.8 | 151.1 | 243.6 |

The margin of (4.4.8) measured this way is 106 ps on the schematic at tt, not the 15 ps of the block bench,
whose definition of that margin was not kept with it.

`make chain` (all 240 ordered code changes on the drawn array, commit 689aabe's chain bench, one run a corner
with up to nine other runs sharing the machine, 38 to 41 minutes a run):

| Corner | t_NAND (ps) | Excursion (% of VDD) | (4.4.6) | (4.4.7) | (4.4.8) | (4.4.9) (ps) |
|---|---|---|---|---|---|---|
| tt | 70.5 | 0.055 | 154.1 | 119.2 | 148.9 | 232.6 |
| ss_cold | 105.2 | 0.060 | 249.1 | 168.7 | 260.2 | 405.5 |
| ss_hot | 103.4 | 0.051 | 246.1 | 164.8 | 222.8 | 343.7 |
| ff_cold | 52.1 | 0.068 | 99.5 | 88.2 | 111.8 | 168.7 |

Every change keeps the line output within 0.07 % of the supply of its idle level, and the least margin is
(4.4.7) at ff_cold, 88 ps or 1.7 NAND delays, against 89.0 ps from CI's shorter sequence.

Failures met:
- A 100 ps time step gave a step of 131 ps at tt and DNL scattered by 0.27 LSB, all of it numerical. A 20 ps
  step gives 119.8 ps and a clean odd/even pattern, and every bench now uses it.
- Putting both inputs of the second delay NAND on the same node raised the (4.4.6) margin at ff_cold from
  1.54 to 2.10 but cut (4.4.8) from 1.80 to 1.42, because the parallel pull-ups make tb_slow rise sooner.
  The change was reverted.

## Output latch

The latch is own transistors with the delay element's NAND sizes. The set pulse is seven inverters long,
the break-before-make stage is a pair of NAND3s, and each output driver (6 um / 2 um) drives the inv_16
gate-driver input and 10 fF of wire.

Block bench results, schematic with estimated wire loads:

| | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Set delay, clk_ref to q_hs (ps) | 740 | 1082 | 1069 | 560 |
| Reset delay, reset_n to q_hs (ps) | 345 | 496 | 491 | 266 |
| Set less reset (NAND delays) | 6.49 | 6.50 | 6.50 | 6.34 |
| Dead time, 50 % crossings (ps) | 353 | 523 | 507 | 269 |
| hold to both outputs low (ps) | 264 | 371 | 373 | 200 |
| Shortest reset pulse that resets (ps) | 145 | 223 | 198 | 128 |

Failures met:
- A 4 um output pull-up gave a 159 ps rise at tt and 219 ps at ss_cold. It is now 6 um (115 and 154 ps).
- A set pulse of five inverters was 206 ps at tt and 160 ps at ff_cold, too thin against a slow clk_ref edge.
  Seven inverters give 274 and 211 ps.
- The first enable gate put about 2.3 um of gate width on the line output. At minimum size the latch loads
  it with about 3.1 um (5 fF).

These figures are of the latch whose set pulse took clk_ref. Since the set edge comes from the DCO the set
pulse takes the set gate's clock (next section), and the model bench measures its set path from that gate's
DCO edge.

## Set gate and stop selection

The set edge comes from the DCO. The latch block holds the set gate, a sky130_fd_sc_hd__dlclkp_1 on clk_dco
enabled by `arm_set`, the same cell and size as the line's gate, so both gates load clk_dco alike and the
set edge leaves the ring through the same kind of path as the edge that enters the line. Its gated clock
(set_clk) drives the set-pulse generator in place of clk_ref, and the latch's set enable no longer takes
`pulse_en`, because the logic's plan changes on the falling reference edge while a late set may still be to
come: a set is blocked only while the line's reset is active or `hold` is high. In the DCO one a2bb2oi_1
selects the ring's stop: the line output while `stop_set` is low, set_clk inverted while it is high. Both
sources rest inactive (line output high, set_clk low), and each product term takes one of them, so a change
of `stop_set` with both idle, which is the only time the DCO domain changes it, gives no stop pulse.

E_s and E_r from the restart deck of rivel_core with hand-armed gates (a set on the second DCO edge, the line
entered on the third, one restart a fine code; commit d322a76, a command bench outside the project):

| Corner | t_R (ps) | E_s (steps) | E_r (steps) | E_r - E_s (steps) | T_SET, set gate's edge to q_hs (ps) |
|---|---|---|---|---|---|
| tt | 140.1 | 27.34 | 27.64 | 0.30 | 906.7 |
| ss_cold | 208.5 | 27.69 | 28.05 | 0.36 | 1373 |
| ss_hot | 205.3 | 27.71 | 28.08 | 0.37 | 1333 |
| ff_cold | 103.6 | 27.07 | 27.34 | 0.27 | 671.0 |

So K_OFF is 0 and E_SET is 27 at every corner: both edges of a pulse now come from one run of the ring, and
its restart latency T_START, which K_OFF held before (22 steps), has left the on-time.

Failures met:
- The first restart deck kept `arm` high from the second DCO edge on, as the old deck did, so the line was
  entered on every later edge. At both slow corners the line output of the code-14 restart was still low at
  the next reference edge, and that restart got too few DCO edges. Each gate is now armed for exactly one
  edge, as the logic arms it, and the line's activity ends 4.79 to 4.84 T_DCO after the reference edge, with
  at least 0.82 T_DCO idle before the next.
- The d_cosim wrapper first carried the new ports as one 39-bit input and one 34-bit output. ngspice's Icarus
  shim holds one 32-bit word a port, so the phase bits landed on the low input bits (clk_ref among them) and
  `arm` and tcode0 never left the logic. The pwm and calibration decks ran over 70 CPU-minutes without ending,
  and a 15 ns start of the pwm deck took over 16 minutes. The wrapper now splits each vector into ports of at
  most 32 bits in the same order, and the same start takes 18 s, as before the change.

## Layout

The delay line and its driving chain are drawn by layout/dcdl.py, a klayout.db script that `make` runs. A
column is a control tile (two rows of the kit's cells: dfxbp_1 with a tap, then three nand2_1, an o21ai_0
and a tap, 9.20 x 5.44 um) with the delay tile above it (own transistors at the schematic's sizes, 9.20 x
5.44 um). Sixteen columns abut. The input tile carries the clock gate, the chain's clock buffer, the output
inverter and a whole delay tile as the pass element, whose forward NAND drives in0 and whose return NAND
takes out0, so the first column sees the loads of a middle one. The end tile carries element 16 in
post-turn over an o21ai_0 that loads tb_fast15 and tb_slow15 like a next column. in/fwd run on met2 above
the PMOS row and out/ret on met2 below the NMOS row, and abutment joins them. t and s rise from the control
tile on met2 at fixed x and cross out/ret on met3. The chain's clock runs on one met1 spine across the
flip-flops, and the tcode pins lie on the bottom edge.

`signoff run signoff/dcdl.toml` (commit 8178b8e, `--only drc,lvs,pex`): no DRC violation in the KLayout deck
or Magic's full rules, LVS match for the array (1210 devices, 22 ports), the control tile (46, 10) and the
delay tile (24, 8); array 168.4 x 10.9 um (1917 um2 of tiles), 653 fF of wiring. Wiring of one middle column,
every capacitor on the net summed from the extracted array (`signoff extract signoff/dcdl.toml dcdl`):

| Net | fwd | out | x2 | x3 | s | t |
|---|---|---|---|---|---|---|
| Wiring (fF) | 2.12 | 2.54 | 1.82 | 1.81 | 2.63 | 2.25 |

Every column's fwd, out, x2, x3, s and t agree within 0.1 %; the last return node (out16, at the end tile)
is 0.8 % above a middle one, and in0 equals a middle fwd.

The line on the extracted array against the schematic with estimated wire loads (line bench; schematic:
run of `.ci/run` on a clean clone of commit 766603c; extracted: the same on commit d034cb8):

| Corner | t_R schematic (ps) | t_R extracted (ps) | T_DCO extracted (ns) | Span error extracted (LSB) |
|---|---|---|---|---|
| tt | 120.1 | 140.7 | 2.249 | 0.024 |
| ss_cold | 177.6 | 209.8 | 3.338 | 0.093 |
| ss_hot | 176.5 | 206.3 | 3.289 | 0.056 |
| ff_cold | 88.5 | 103.7 | 1.665 | 0.057 |

The extracted step is 17 % above the schematic's at every corner. The resolution row (50 to 300 ps) and the
slow-corner row (at least 155 ps) hold, but the stretch row of 200 ps at the slow corners is missed by 6 to
10 ps. Each fF taken off a forward or return node gains about 12 ps there, so the stretch row needs about
0.8 fF less on each, which the 9.20 um column cannot give: a narrower column needs the flip-flops of two
columns stacked in one control tile, so that a delay tile is half as wide.

Failures met:
- The first delay tile put its VSS contacts 0.115 um above its bottom edge, on the rail it shares with the
  control tile's upper row, where the kit cells' rail contacts sit. The abutted array failed ct.1, ct.2,
  mcon.1 and mcon.2. The tile's rail contacts now sit at 0.36 um with a met1 strap to the rail.
- The schematic's estimated wire loads (0.6 to 1.0 fF a node) were far low. The first drawn tile, with in/fwd
  and out/ret in the middle of the tile, carried 2.9 and 3.2 fF on its forward and return nodes and gave
  152 ps at tt (chain bench, t_NAND 75.9 ps). Moving in/fwd above the PMOS row and out/ret below the NMOS
  row, contacting the gates from outside the rows and moving the output straps away from the gates cut them
  to 2.12 and 2.54 fF: 141.3 ps at tt (array bench). About 12.4 ps of slow-corner step come from each fF on a
  forward or return node; the rest of each node's 2.1 to 2.5 fF is the 8.4 um that every node must cross in
  a 9.20 um column, whose pitch the dfxbp_1 (8.74 um) sets.
- With the drawn elements the DCO, which stays schematic, ran 0.6 LSB short of 16 steps (codestep bench at
  tt, coarse boundary 0.63 LSB), because its start gate and loaded NAND kept the old estimates. Its two
  ring nodes outside the elements now carry a drawn node's wiring (line_in 2.1 fF like a forward node,
  feedback 2.5 fF like a return node): the free DCO period at tt went from 2.212 to 2.250 ns against
  16 x 141.3 ps = 2.261 ns.

## Simulation time

The sky130 device models cost about 3 to 9 us per device and Newton iteration here, the kit's continuous
models give every device three body nodes (a whole-circuit deck has about 10,000 equations and needs 1.8 to
2.2 GB), and a running ring keeps the time step near 13 ps, so 100 ns of DCO activity in the whole circuit
(about 1,900 devices) takes minutes. A whole signoff run of the first benches did not finish inside CI's two
hours. Settings and bench timing changed after measurement:
- KLU in place of the default sparse solver cut a 40 ns slice of the line bench from 298 s to 120 s.
- A relative tolerance of 1e-4 with a 100 ps step matched a 20 ps step on the first DCO design, but made a
  later DCO design several times slower than the default tolerance.
- The default truncation tolerance (trtol 7) with a 200 ps largest step is not accurate enough: the line
  bench at tt gave a step of 132.1 ps, a DCO period of 2.066 ns and an INL of 0.72 LSB.
- A fixed 20 ps step spends as much on the idle part of a period as on the running ring. With trtol 1 and a
  200 ps largest step the step follows the truncation error instead; the whole-circuit part of the pwm bench
  at tt took 13.9 minutes against 22 with the fixed step. Against a fixed 10 ps step, taken as the
  reference, the line bench at tt (standalone decks of the line bench, commit 73bb25f) gave:

  | Time step | Step (ps) | DCO period (ns) | INL (LSB) | DNL (LSB) | Minutes |
  |---|---|---|---|---|---|
  | fixed 10 ps | 119.2 | 1.915 | 0.028 | -0.050 | 20.0 |
  | fixed 20 ps | 119.9 | 1.926 | 0.029 | -0.056 | 9.4 |
  | trtol 1, up to 200 ps | 120.2 | 1.935 | 0.034 | -0.059 | 8.9 |

  The 1 % slower ring is the same in the calibration and in operation, so it cancels in the on-time. All
  benches then took trtol 1 with a 200 ps largest step (trtol 0.7 and 1 ns later in this section).
- bypass=1 (devices whose terminals did not move are not evaluated again) ran the first 32 ns of the line
  bench at tt in 93 s against 106 s, with the code-0 delay within 0.05 ps and the DCO period within 0.1 ps.
- The line bench's restart window follows the process corner (9 ns at tt, 12 ns at ss, 8 ns at ff) in place
  of 12 ns at every corner, and the calibration decks end 50 to 70 ns after `cal_done`.
- With these, a run of `.ci/run` here on a clean clone of commit 586404e took 52.5 minutes on 8 cores: the
  line bench's 24 runs about 22 minutes, then the four pwm runs about 30 minutes each, of which 18 went to
  their calibration with the latch present. The check of both outputs during a calibration now runs in the
  calibration bench, which carries the latch and its loads, and the pwm bench calibrates the DCO alone, so
  the four calibration runs and the four pwm runs, which start together, take about the same time.
- The benches wrote their own .spiceinit into each run folder, which ngspice read in place of the signoff's
  start-up file (found through SPICE_USERINIT_DIR). The threads and the kit's compatibility mode matched, but
  the signoff's norefvalue, numdgt and source path were lost, so every time point printed a progress line
  into the logs. The benches no longer write one (commit after 217fe54).
- A run of `.ci/run` on a clean clone of commit 766603c, with that change, took 49.3 minutes: the line
  bench's runs 22 minutes, then the pwm and calibration runs together about 25 minutes, the slowest being
  ff_cold, whose faster ring takes more time steps per nanosecond.
- The line bench saves only the three nodes that it reads (`.save`), because ngspice otherwise keeps every
  node at every time point. Its deck at tt from commit dc79d26, run standalone with and without the `.save`
  line side by side, wrote the same table of 6198 points, and the peak memory fell from 1.54 GB to 1.24 GB
  and the time from 8.4 to 8.1 minutes.
- The line bench's restart window is now 4.65 periods of the DCO, measured in the same run on the DCO alone
  over two restarts (a 53 ns deck, 26 s at tt), in place of a window for each process. Up to code 14 the
  line's last edge comes 4.0 periods after the reference edge (7.75 ns at tt). At code 15 the line stops the
  ring one period later, but no restart follows. The bench fails if the line was not idle for a fifth of a
  period before a reference edge. The window is 9.000 ns at tt, 13.29 ns at ss_cold and 6.64 ns at
  ff_cold, and the line was idle at least 1.25, 1.72 and 0.96 ns before every reference edge.
- A mismatch sample of the line bench (signoff sets SIGNOFF_SEED) simulates the line and its driving chain
  alone, as the array bench does, because INL and DNL need only the 16 delays. clk_ref, clk_dco, arm and the
  codes come from sources through kit inverters. arm rises while clk_dco is low, and one clk_dco pulse of
  1 ns enters the line 3 ns after each reference edge, in windows of 12 ns at every corner. The DCO's first
  edge, which the clock gate blocks, is left out, because the gate is then in the state that arm alone sets.
  The line must be idle 1 ns before each reference edge. A sample prints the step, INL and DNL, and no row
  judges the step of a sample.

Against a fixed 10 ps step (`tran 10p` without a largest step, standalone copies of the decks at tt), the
new decks gave:

| Deck | Time step | Step (ps) | DCO period (ns) | INL (LSB) | DNL (LSB) | Minutes |
|---|---|---|---|---|---|---|
| line bench, window 4.65 T_DCO | fixed 10 ps | 119.23 | 1.9151 | 0.029 | -0.051 | 13.6 |
| line bench, window 4.65 T_DCO | trtol 1, up to 200 ps | 120.23 | 1.9354 | 0.033 | -0.065 | 8.4 |
| array alone (array bench, line bench's samples) | fixed 10 ps | 119.23 | | 0.029 | -0.051 | 11.4 |
| array alone (array bench, line bench's samples) | trtol 1, up to 200 ps | 120.37 | | 0.040 | -0.055 | 3.6 |

With the same time step the array alone and the whole line bench give the same step within 0.01 ps. The
window and the saved nodes left the line bench's figures at tt within 0.1 ps of the step and 0.01 LSB of
INL and DNL (120.3 ps, 1.935 ns, 0.034 and -0.065 LSB at commit dc79d26, against 120.2 ps, 1.935 ns, 0.033
and -0.065 LSB). The time step of every bench (trtol 1) puts the step 0.8 % (whole line) and 1.0 % (array
alone) and the DCO period 1.1 % above the 10 ps figures.

Minutes of wall time for each run at tt, with four to six other ngspice runs sharing the 8 cores, so a
figure varies by about a tenth between runs:

| Run | Before (commit dc79d26) | After | Peak memory before, after (GB) |
|---|---|---|---|
| line bench at tt | 7.7 | 8.9 (period deck 0.4, line deck 8.4) | 1.54, 1.24 |
| line bench at tt, one mismatch sample | 7.9 (sample 1, standalone) | 3.6 (samples 1 and 2) | 1.54, 0.92 |
| array bench at tt | none | 3.6 | none, 0.92 |

The runs after the change are those of `signoff sim signoff/rivel.toml line --corner tt --samples 2`, one
at a time, and of `signoff sim signoff/dcdl.toml array --corner tt`. The sample's memory is that of the
array bench, whose deck is the same. The 20 samples of the inl and dnl rows now take about 72 minutes of
run time in place of about 160.

Whole-circuit decks, measured with ngspice's rusage on a 30 ns start of the drift bench's deck at tt
(schematic, commit 516eae0's benches): 111 s of subcircuit and parameter expansion and 35 s of parsing
before the first time point, because every kit transistor is a subcircuit with its own parameter
expressions, then 58 s of transient (1418 time points, 6346 iterations, 10254 equations, 36 s of it in
device loads). Once the ring runs, the whole circuit costs about 3 s a nanosecond at tt, the DCO alone with
its logic about 0.5 s, in proportion to the device count: bypass skips the idle devices of the array in
the later iterations of a time point but never in the first, and their stamps are loaded every time. A
relative tolerance of 2e-3 or trtol 2 ran the DCO alone 1.4 times faster but moved its period by 1.6 %
and 1.5 % against trtol 1 (more than the 1 % allowed), and Gear integration was slower. The whole-circuit
calibration bench, whose ring runs eight reference periods, is the longest run: 56 minutes at tt on the
schematic with ten other runs sharing the machine.

The first run of `.ci/run` with the drawn array (clean clone of commit d034cb8, 116 minutes on 8 cores, with
`make crossings` at a lower priority for its last hour) spent its time as follows. The array's
configuration took 5 minutes (DRC, LVS and extraction 24 s, the array bench at four corners 322 s). In the
main configuration signoff started the 24 line runs first (9 to 12 minutes nominal, about 4 minutes a
sample, 17 minutes in all), then the pwm runs (15 to 34 minutes), the calibration runs, the codestep runs (7
to 10 minutes), the drift run (23 minutes) and the chain runs (4 to 5 minutes). The calibration bench, then
the whole circuit from enable to the first pulses, took 35 to 54 minutes at tt and the slow corners and
84 minutes at ff_cold, whose faster ring takes more time points, and set the run's length; the planted
fault's four line runs then took 10 minutes. That bench now runs outside CI as first_pulse (`make
first-pulse`), and CI's calibration bench runs the DCO, the latch and the logic as before. The next run of
`.ci/run` (clean clone of commit f54d128) took 69.7 minutes: the array's configuration 5, the main one's
runs 54.5 (the line runs 20 with other runs sharing the machine, the calibration bench 8 to 22, the pwm
bench 17 to 34, the drift bench 19), the planted DCO fault 10. It is still over the 40 minutes allowed; the
pwm bench at ff_cold, with its own calibration of the DCO, is now the longest run. The run of `.ci/run` on a clean clone of
commit 796f6e7, with the model, logic and flow benches and three planted faults in the main configuration,
took 79.5 minutes (exit 0, SIGNOFF PASS on both configurations): the array's configuration 5, the main one's
runs 55, its faults 20. Its runs add up to about 380 minutes, so eight cores need at least 48 for them:

| Bench | Minutes a run (tt, ss_cold, ss_hot, ff_cold) |
|---|---|
| line, nominal devices | 9.6, 10.7, 9.5, 12.0 |
| line, one of 20 mismatch samples at tt | 3.8 to 4.6 |
| pwm | 25.8, 20.0, 17.4, 36.6 |
| calibration | 15.6, 11.1, 9.4, 24.1 |
| codestep | 8.3, 8.0, 7.2, 10.2 |
| chain | 4.0 to 4.3 |
| drift (tt) | 19.1 |
| model (tt) | 11.6 |
| flow | 12.7 |
| logic | under 1 |

The faults' 20 minutes ran with the machine mostly idle: the DCO fault reruns the line bench at four corners
and the model fault the model bench at tt.

A 330 ns start of the first_pulse deck at tt (the whole circuit on the extracted array, 80 ns of it with
the ring running, commit 689aabe, ngspice's rusage) shows where the time goes. Alone on the machine it took
341 s of analysis: 239 s loading the devices, 45 s factoring and 11 s solving, over 7430 time points of
which 1753 were rejected, with 4.25 iterations a point; subcircuit expansion and parsing now take 11 s. The
same deck with seven other runs on the machine took 596 s, so a run in CI is about 1.75 times slower than
alone. bypass skips a device's evaluation only after the first iteration of a time point, and every idle
element of the array still costs its loads, so the cost follows the device count. Side by side on the
loaded machine:

| Setting | Analysis (s) | Same deck as in the benches, same batch (s) | Iterations | Ring period over 30 edges (ns) |
|---|---|---|---|---|
| as in the benches | | | 31571 | 2.24936 |
| malloc on huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1) | 484.5 | 520.6 | 31571 | 2.24936 |
| vntol 1e-5 | 580.8 | 595.9 | 30815 | 2.24976 |
| abstol 1e-10, vntol 1e-4 | 556.8 | 595.9 | 29151 | 2.24921 |

Huge pages give the same time points and figures 7 % sooner, and every deck now runs with them (rivel/deck.py).
The looser tolerances gain 3 and 7 % and move the figures, so they are not taken. With these costs the
whole-circuit calibration through the first pulses (about 900 ns of ring on the whole netlist) cannot run
inside CI's 40 minutes at every corner, and it stays a record (`make first-pulse`).

The run of 796f6e7 ended at 79.5 minutes for three reasons: the pwm bench calibrated the DCO with the logic
before its whole-circuit part (11 to 18 of its 17 to 37 minutes), although the calibration bench runs the
same calibration with the latch present at every corner; the line bench's nominal run simulated the DCO and
the line together in restart windows (9.5 to 12 minutes), where the array bench's sweep of the array alone
gives the same delays; and the array's configuration ran before the main one. Changes, each measured:
- The pwm bench loads through `cal_set` the word round(16 T_CLK / T_DCO) of two free periods of its own DCO
  (a 20 ns deck, as in the drift bench) in place of its own calibration. The calibration bench judges the
  logic's word against the same quotient (cal_word_error, at most 2 counts; 0.40 to 1.52 counts in the run
  of 796f6e7), and the first_pulse bench runs the whole circuit through a calibration to its first pulses.
  A word 2 counts off moves the 90 % on-time by 0.25 ns at tt against the 1.5 ns row.
- The line bench's nominal run is the DCO's first period after two restarts (restart.dco_period, as before)
  and the sweep of the array alone through its clock gate (the array bench's and the mismatch samples'
  deck), so the span compares that period with 16 steps of the sweep. In the run of 796f6e7 the array
  bench's step was within 0.6 ps of the line bench's at every corner (141.3 against 140.7 ps at tt), and the
  DCO alone's two periods within 0.2 % of the line deck's mean. The sweep's windows are 12 ns at every
  corner, and the bench fails if the line is not idle 1 ns before a reference edge; the array bench shows
  that margin at all four corners. The restart window that follows the DCO period stays in the model bench,
  which runs rivel_core whole.
- `make test` runs the two configurations side by side, each into its own log, and prints both.
- Shorter sweep windows failed: 7 ns in place of 12 (the same sample deck at tt, standalone) saved 13 % of
  its time but left the line idle only 0.105 ns before a reference edge, under the 1 ns guard, so the bench
  stopped; the windows stay 12 ns.
- The time step. The sweep of the extracted array at tt (mismatch sample 3's deck from the clean-clone run of
  796f6e7, standalone with three to six other runs on the machine) against a step of at most 10 ps showed that trtol 1 now puts the
  fine step 1.2 % high, above the 1 % allowed (it was 0.8 to 1.0 % on the schematic). The DCO alone over six
  periods (the drift bench's free deck of the same run) gave 2.2216 ns with 10 ps and 2.2485 ns with trtol 1 (1.21 %). With a 1 ns largest
  step the idle stretches cost fewer points, and a lower trtol brings the step back inside 1 %:

  | Setting | Step (ps) | INL; lowest DNL (LSB) | Code-0 delay (ps) | Accepted points | Seconds |
  |---|---|---|---|---|---|
  | at most 10 ps | 138.86 | 0.073; -0.076 | 593.3 | 21496 | 698 |
  | trtol 1, up to 200 ps (before) | 140.54 (+1.21 %) | 0.073; -0.073 | 599.7 | 4145 | 189 |
  | trtol 1, up to 1 ns | 140.56 (+1.23 %) | 0.073; -0.073 | 598.8 | 3758 | 208 |
  | trtol 0.7, up to 1 ns (taken) | 139.90 (+0.75 %) | 0.073; -0.086 | 596.1 | 4398 | 234 |
  | trtol 0.5, up to 1 ns | 139.56 (+0.50 %) | 0.074; -0.068 | 595.8 | 5087 | 210 |

  The DCO's period with trtol 0.7 and a 1 ns step is 2.2399 ns (+0.83 %). The seconds vary with the load;
  the points do not. On the codestep bench's whole-circuit deck at tt (commit 796f6e7's deck), the on-times
  at steps 0, 15, 16 and 17 were 3111.2, 5205.8, 5332.2 and 5477.2 ps with a step of at most 10 ps (60253
  points, 2561 s), 3141.6, 5261.0, 5384.5 and 5531.7 ps (0.98 to 1.06 % longer) with trtol 1 and 200 ps
  (6084 points, 359 s), 3142.1, 5261.0, 5380.7 and 5533.6 ps with trtol 1 and 1 ns (4084 points, 280 s) and 3122.9,
  5225.4, 5355.0 and 5500.5 ps (0.38 to 0.43 % longer) with trtol 0.5 and 1 ns (5429 points, 327 s). On the pwm bench's whole-circuit
  deck (same run) the 1 ns step moved the on-times by at most 3.2 ps and the power by 0.01 % (9526 points against 8220),
  and trtol 0.7 with 1 ns gave a supply current of 211.18 uA against 211.44 uA. The DCO alone drew 327.7 uA
  over six periods with 10 ps and 326.6 to 326.7 uA with every other setting.

The run of `.ci/run` on a clean clone of commit 1401a0b, with these changes, took 54.9 minutes on 8 cores
(exit 0, SIGNOFF PASS on both configurations, every planted fault caught). The array's configuration ran
beside the main one's first runs (its four array runs 6 to 8 minutes with 12 runs on the machine), the main
configuration's runs took 48.8 minutes and its faults 6.0 (the DCO fault's four line runs 2.1 to 2.8
minutes each, two at a time, and the model fault's run 6.0). The runs add up to about 336 minutes:

| Bench | Minutes a run (tt, ss_cold, ss_hot, ff_cold) | Before (796f6e7) |
|---|---|---|
| line, nominal devices (DCO period and array sweep) | 7.7, 7.3, 7.1, 8.7 | 9.6, 10.7, 9.5, 12.0 |
| line, one of 20 mismatch samples at tt | 4.3 to 7.6 (104 in all) | 3.8 to 4.6 |
| pwm | 15.4, 11.2, 10.7, 22.3 | 25.8, 20.0, 17.4, 36.6 |
| calibration | 17.7, 12.0, 10.9, 23.2 | 15.6, 11.1, 9.4, 24.1 |
| codestep | 7.3, 6.9, 6.3, 8.6 | 8.3, 8.0, 7.2, 10.2 |
| chain | 3.0 to 4.0 | 4.0 to 4.3 |
| drift (tt) | 14.1 | 19.1 |
| model (tt) | 10.3 | 11.6 |
| flow | 9.1 | 12.7 |
| logic | under 1 | under 1 |

The line runs took longer than alone because the array's configuration ran beside them. The run is set by
its order: signoff starts the benches in the order of the specification's rows, so the 24 line runs go
first (to 17 minutes), the pwm and calibration runs at ff_cold end at 39 and 41 minutes, and the drift run,
whose rows come after the specification's, starts only at 34.8 minutes and ends the main runs at 48.9; the
faults follow. The work itself (336 run-minutes, 42 minutes on 8 cores if it packed perfectly) is over the
40 minutes allowed, and a third of it is the 20 mismatch samples of the array, whose time goes to the line's
edges: about 4400 time points of which most fall while an edge crosses the line.

A second run of `.ci/run` on a clean clone of commit 80a9279 (the same benches and design; only documents,
plots and the pending list changed) took 38.4 minutes (exit 0, SIGNOFF PASS on both configurations, every
fault caught) and printed the same figures in every row. Its runs added up to 209 minutes: line 4.1 to 5.2
(samples 2.9 to 4.7), pwm 6.4 to 13.3, calibration 6.4 to 14.2, codestep 3.6 to 5.3, chain 2.2 to 2.7,
drift 11.3, model 7.2, flow 6.6. The main runs ended at 32.3 minutes (drift from 20.9) and the faults took
6.1. The same runs were 1.4 to 1.7 times slower in the run of 1401a0b an hour earlier, so the machine's
speed, which its other guests share, moves the CI time by more than the benches' changes; both runs count,
and the slower one stands against the limit.
A third run, of commit 5bcc7ff (the calibration word taken from one helper, the sweep's step returned
with its delays, ngspice's threads left to the signoff's start-up file), took 60.5 minutes with the same
figures in every row: the drift run started at 34 minutes and the faults took 7.5.
  Every bench now runs with trtol 0.7 and a 1 ns largest step.

### CI time on the set edge from the DCO

signoff runs a configuration's benches in a pool of as many workers as the machine has cores (`-j`), and
submits the runs in the order of the rows that need them: the locked file's rows first, in its order (the
line bench's four corners and 20 mismatch samples, then pwm, calibration, codestep, model, logic and flow),
then the project's own rows in the order of signoff/rivel.toml, each row's corners in the order of the
corners. The project's own rows are therefore ordered longest first among the runs they bring: the phase
bench at four corners, then the drift bench, then the chain bench. `make test` runs the two configurations
side by side, and the array's configuration takes about 4 minutes of the first.

The run of `.ci/run` on a clean clone of commit 42a17ad took 43 minutes on 8 cores (exit 0, SIGNOFF PASS on
both configurations, every planted fault caught): the main configuration's runs 35.6 minutes, its four faults
7.8. The runs added up to 224 minutes; the machine was faster than in the runs of 1401a0b and 5bcc7ff (a line
mismatch sample took 2.0 to 3.5 minutes against 4.3 to 7.6):

| Bench | Minutes a run (tt, ss_cold, ss_hot, ff_cold) | Started (minutes into the main runs) |
|---|---|---|
| line, nominal devices | 3.1, 3.2, 3.0, 3.7 | 0 |
| line, one of 20 mismatch samples at tt | 2.0 to 3.5 (49 in all) | 0 to 5.9 |
| pwm | 9.1, 5.6, 4.9, 12.8 | 7.7 to 7.9 |
| calibration | 7.1, 4.6, 4.1, 9.1 | 8.0 to 8.3 |
| codestep | 4.7, 4.2, 4.1, 5.7 | 12.2 to 13.4 |
| model (tt) | 8.3 | 15.1 |
| logic | 3.0 | 16.8 |
| flow | 9.8 | 16.8 |
| phase | 12.2, 9.5, 8.7, 16.5 | 16.9 to 19.0 |
| drift (tt) | 8.4 | 19.8 |
| chain | 2.3, 2.1, 1.8, 1.8 | 20.6 to 25.0 |

The phase bench adds 47 run-minutes and the logic bench's longer run 2; the last run to end was the phase
bench at ff_cold (19.0 to 35.6 minutes), whose faster ring takes the most time points, and the faults follow
(the set_gate_late fault reruns the logic bench, 3 minutes). The main runs kept eight runs on the machine
until 26 minutes in and fewer for their last 10.5 minutes, and the faults' 7.8 minutes hold at most seven. A
machine with four cores would need at least 56 minutes for the main runs alone.

A second run of `.ci/run` on a clean clone of commit 02e92c6 (since 42a17ad: documents, plots, and the
benches' runts of both outputs taken by one measurement) took 33.5 minutes on 8 cores (exit 0, SIGNOFF PASS on
both configurations, every planted fault caught): the main configuration's runs 28.1 minutes, its faults 5.3.
Both configurations' values.csv files are identical line for line to those of 42a17ad, so the 9.5 minutes
between the two runs are the machine's speed alone.

### CI time with spread spectrum

The run of `.ci/run` on a clean clone of commit b11228e took 30.8 minutes on 8 cores (exit 0, SIGNOFF PASS on
both configurations, every planted fault caught): the main configuration's runs 25.4 minutes, its five
faults 5.3. The machine was again faster than in the run of 42a17ad (a line mismatch sample took 1.3 to 2.3
minutes against 2.0 to 3.5), and the runs added up to 172 minutes:

| Bench | Minutes a run (tt, ss_cold, ss_hot, ff_cold) | Started (minutes into the main runs) |
|---|---|---|
| line, nominal devices | 2.6, 2.1, 2.1, 2.4 | 0 |
| line, one of 20 mismatch samples at tt | 1.3 to 2.3 (32 in all) | 0 to 4.0 |
| pwm | 5.0, 3.1, 2.8, 6.8 | 5.1 to 5.2 |
| calibration | 3.7, 2.7, 2.4, 5.2 | 5.2 to 5.4 |
| codestep | 2.3, 2.4, 1.8, 2.9 | 7.7 to 8.2 |
| model (tt) | 4.4 | 8.8 |
| logic | 4.4 | 9.7 |
| flow | 13.9 | 10.0 |
| spread | 7.2, 5.6, 5.1, 10.3 | 10.1 to 11.1 |
| phase | 8.0, 5.9, 5.3, 9.6 | 12.0 to 15.7 |
| drift (tt) | 4.9 | 15.9 |
| chain | 1.2, 1.3, 1.0, 1.1 | 17.3 to 19.5 |
| spectrum | 0.4 | 19.8 |

The spread bench adds 28 run-minutes, the logic bench's longer run 1.4 and the flow's larger logic 4; the
main runs ended on the phase bench at ff_cold (15.7 to 25.3 minutes). The flow, now the longest single
run, starts at 10 minutes in the order of the locked rows. The five faults hold three logic
bench runs of about 4.5 minutes each. A machine with four cores would need at least 43 minutes for the main
runs alone.

## Offset of the reset path

K_OFF in the logic was first 24 steps, set from the plan's estimate (16 steps for the first DCO period and 20 to 28
gate delays of reset path less set path) before the whole circuit first ran. The first restart of the line
bench at tt, with the latch as the line's load, measured 21.8 steps from the set edge of q_hs to its reset
edge at coarse 0 and fine 0 (set 0.73 ns after the reference edge, first DCO edge 0.66 ns after it, line
and clock gate 0.40 ns, latch reset 0.35 ns, step 120 ps). The 2.2-step difference is a fixed on-time error
of about 0.26 ns at tt, inside the on-time budget. The pwm bench at tt (commit 73bb25f, K_OFF 24) then
measured on-times of 9.695, 49.704 and 89.726 ns for 10, 50 and 90 ns, all 0.27 to 0.31 ns short, 2.4 steps
of 120 ps on average, and K_OFF became 22. With it runs of `.ci/run` on clean clones of commits 586404e
and 766603c measured the same on-times (the word is the pwm bench's own, which the calibration bench
matched at every corner; the word errors are from 766603c, whose calibration bench carries the latch):

| Corner | 10 % (ns) | 50 % (ns) | 90 % (ns) | Worst error (ns) | Word, error of the calibration bench (counts) |
|---|---|---|---|---|---|
| tt | 9.988 | 50.061 | 90.136 | 0.145 | 828, 1.45 |
| ss_cold | 10.028 | 50.192 | 90.346 | 0.355 | 562, 1.23 |
| ss_hot | 9.952 | 50.007 | 90.057 | 0.067 | 564, 0.44 |
| ff_cold | 9.925 | 49.931 | 89.989 | 0.085 | 1120, 0.10 |

The offset part (the 10 % error) stays within 0.08 ns at every corner. The error that grows with the duty
is the calibration word's: at ss_cold the word is 1.2 counts above 16 T_CLK / T_DCO, 0.2 %, which is 0.19 ns
at 90 ns. The word error comes from the window's start and stop latencies in the DCO against the edge
count's quantisation, and it is the part to trim first if the on-time budget tightens.

With the set edge from the DCO both edges of a pulse come from one run, and K_OFF is the reset path less the
set path, E_r - E_s, 0.26 to 0.37 steps at the four corners, so K_OFF is 0. The pwm bench at tt (commit
86e9659 of the core branch, the interim logic) read 10.103 ns for 10 %: 0.65 steps long, of which 0.43 steps
are the rounding of the on-time code (71.57 steps placed as 72) and 0.03 the word, which leaves about 0.2
steps of offset.

The calibration word read 1.14 to 1.52 counts above 16 T_CLK / T_DCO at every corner. The word is always
even, because the ring starts and stops at its idle phase and its rising and falling counts are equal, so at
any corner its error lies in a span of 2 counts whose place follows frac(8 T_CLK / T_DCO), and only the span
can be centred. The window counts every DCO edge up to 0.82 to 0.94 T_DCO after its closing reference edge,
because the run latch clears only at a falling feedback edge, so the window's start is now held back to 1.23
to 1.48 T_DCO after free_q rises (five clkdlybuf4s50_1 and a clkdlybuf4s25_1, four clkdlybuf4s50_1 before).
A sweep of 24 window lengths on the DCO alone gave spans of -0.75 to 1.17 counts at tt, -1.07 to 0.84 at
ss_cold, -0.93 to 0.99 at ss_hot and -0.68 to 1.24 at ff_cold (four buffers: -0.17 to 1.67 at tt). The four
corners' fractions fall on the lower part of the span, and the calibration bench now reads -0.08 to -0.90
counts (it prints the magnitude; commit 86e9659 of the core branch).

## Real-number model

model/rivel_model.sv models rivel_core with the ports of its blocks, so rivel_ctrl connects to it
unchanged. Its parameters are the fine step T_R, the DCO period T_DCO and five offsets that a transistor run
measures: T_START (reference edge to the first DCO edge of a restart), T_LINE (the DCO edge that enters the
line to the line output at code 0), T_SET (the DCO edge that the set gate passes to q_hs rising), T_RESET
(line output to q_hs falling) and T_DEAD. A set on code k and a reset at coarse c and fine f of the same
run give an on-time of (c - k) T_DCO + T_LINE + f T_R + T_RESET - T_SET, and
E_s = T_START + T_DCO + T_SET and E_r = T_START + T_DCO + T_LINE + T_RESET are the delays from a reference
edge to a set on code 0 and to a reset at code 0.

The model bench takes the parameters from one run of rivel_core at the corner (the extracted line, the DCO
and the latch with its loads), a restart deck with one restart for each fine code, in which the set gate
passes the second DCO edge and the line is entered on the third (set code 0, reset code 16 + f). T_R is the
best-fit step of the 16 line delays and T_LINE the measured delay at code 0. T_DCO is the steady period
from the second to the third DCO edge, because the first period of a restart is 0.19 to 0.37 % longer
(2238.1 against 2230.3 ps at tt), and T_START is the second edge less one steady period, so every gated edge
of the model falls where the transistors' does. T_SET, T_RESET and T_START are means over the 16 restarts,
and T_DEAD is the mean of both transitions. rivel_ctrl then runs with the model in Icarus from the word
16 T_CLK / T_DCO, loaded through `cal_set`, at the duty codes round(N 2048 / W) with N = 16 + f + K_OFF,
and the bench fails unless the logic places each set on code 0 and its reset at code 16 + f. Each on-time is
compared with the transistors' for the same code. From `make model-corners` (outside CI, the model bench
and the logic's schedule at commit bddc637 of the model branch, phase 0, each corner's own word):

| Corner | t_R (ps) | T_DCO (ns) | T_START (ps) | T_LINE (ps) | T_SET (ps) | T_RESET (ps) | T_DEAD (ps) | E_s; E_r (steps) | Word | Model against transistors (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 140.1 | 2.230 | 692.4 | 596.6 | 906.7 | 349.2 | 359.9 | 27.34; 27.64 | 717 | 0.051 |
| ss_cold | 208.5 | 3.319 | 1080 | 938.5 | 1373 | 504.7 | 526.9 | 27.69; 28.05 | 482 | 0.046 |
| ss_hot | 205.3 | 3.261 | 1093 | 907.2 | 1333 | 497.6 | 516.8 | 27.71; 28.08 | 491 | 0.045 |
| ff_cold | 103.6 | 1.656 | 478.4 | 433.1 | 671.0 | 264.0 | 267.9 | 27.07; 27.34 | 966 | 0.051 |

E_r - E_s is 0.26 to 0.37 steps at every corner, so K_OFF is 0, and E_s rounds to 27 or 28, so E_SET is 27.
The model's defaults in model/rivel_model.sv are the tt row. The model bench at tt on the merged design
(`signoff sim signoff/rivel.toml model --corner tt`, commit 0e41577 of the model branch) gave 0.051 LSB at
code 11 in 5.6 minutes.

Over every duty code 0 to 2047 at each corner's own word, at phase 0, the model's on-time less D T_CLK / 2048
is -0.079 to 0.117 ns at tt, -0.049 to 0.185 ns at ss_cold, -0.023 to 0.257 ns at ss_hot and -0.043 to
0.079 ns at ff_cold between the two clamps. Every miss of the 1.5 ns on-time limit comes from one of them:
the floor of 16 steps (duty codes 1 to 15 at tt, 1 to 38 at ss_cold, 1 to 37 at ss_hot, 1 to 3 at ff_cold,
2.27 ns at tt) and the limit W - 48 (codes from 1943 at tt, 1877, 1880 and 1978; 93.35 ns at tt, the worst
-6.60 ns at code 2047). Pulses cross a reference edge from duty 1881 at tt (1800, 1804 and 1924 at the
other corners), because the limit W - 48 lies 11 steps beyond the end of the window W - 59, so at phase 0
the set of a pulse that long moves three DCO periods late and its reset falls in the next period.

The model does not follow a slip that breaks the line's linearity, such as two crossed tcode wires (the
planted fault tcode_crossed, which gave 3.013 LSB at code 7 on a patched copy of commit 0e41577 at tt).

## Schedule of the set edge

The set edge comes from a DCO edge through the set gate, so a pulse can start anywhere in the period, and
`phase` (taken at enable) delays every set by phase/2048 of the period. rivel_ctrl plans each period on the
falling reference edge before it, in fine steps measured from the reference edge plus E_SET, so a set on code
k falls at x = 16k. The registers of the plan:

| Register | Meaning |
|---|---|
| position (25 bits, 11 of them fractional) | x of the next pulse's ideal set, relative to the period being planned |
| carry, carry_code | the reset that this period's set carries into the next period |
| committed | the period being planned holds a committed reset (carried, or a rescue after an overrun) |
| cut | the one cut of an eighth of the word after an overrun, cleared at enable |
| phase_taken | `phase` registered at enable |
| reset_plan, coarse, tcode; set_plan, set_code; stop_plan; pulse_en | the plan that the DCO domain loads on the first edge of the run |

The free set codes of a period are two ranges: 0 to same_code, whose reset falls in the same period by
X_END = W - GUARD - E_SET (less the cut), and cross_code to last_code, whose reset falls in the next period
at a code of at least 0. Each range gives the code nearest x, the later one is taken once x reaches the
midpoint of the two, and the pulse is deferred to the next period when that period's first free code is
strictly nearer. x is compared as whole steps with two fraction flags, which is exact because every point it
is compared with is a whole step. After a committed reset the set must come at least 16 steps later and its
own reset must cross, else the pulse is skipped. The state machine's DRAIN state follows a falling `en`
with the committed resets, and `hold` rises only on a falling edge in a period with no event and nothing
carried out of it.

`duty` arrives a fifth of the period after the rising edge (the flow's input delay), which leaves 30 ns to
the falling edge, not 100. The first schedule took 35 ns at the slow corner and the flow's repair stalled
at about -4 ns. Both candidate codes are now followed to their reset codes side by side and one is selected
last, and `phase` is registered at enable, which left 1.57 ns of slack on that path after routing.

The DCO domain loads both counters and stop_set on the first edge of a run. Each counter arms its own clock
gate one edge ahead from its own compare, as the line's did alone before, so no DCO-domain path grew. A
reference edge that finds the ring still running reaches the DCO domain through two flip-flops. If every
event of the run has passed by then (the restart found the ring stopping and resumed it, with no fall of
`run`), the run is aborted: the line is armed at once, the set is cleared and stop_set falls, so the line
output stops the ring and resets the latch. If an event is still waiting, the old run completes late, the
period's plan is lost, and the next period is planned with the cut; where the lost period held a committed
reset, the next period holds a rescue reset at code 0, so no pulse is left high.

Failures met while building it, each found by the logic bench:
- The plan made right after an overrun took the registered cut, one period late, and the drift units at 6
  to 12 % disagreed with the bench's schedule. The cut now applies to that plan at once.
- A set still pending at an overrun that passes within about two DCO edges of the reference edge stops the
  ring before the logic can react, and its carried reset is lost with the period. The rescue reset covers
  it; the disturbed pulse can last about one reference period.
- The on-time bound first took the word's actual error, so the planted cal_window fault drew only 8
  failures. It takes the word's allowed error (2 counts, or a stored word's own error against
  16 T_CLK / T_DCO), and the fault draws 2331.
- After a cut at phase 0 and 90 % duty the limit exceeds the window's end, so each set moves 144 steps late
  (at the tt word) and its pulse crosses the reference edge. The drift cases hold (at most one lost pulse).

## Logic bench

The logic bench runs rivel_ctrl with rivel_model in Icarus, 91 units side by side in one simulation, each
with its own ring delays, starting under rst_n. The model's offsets follow K_OFF and E_SET, which
benches/logic.py reads from rtl/rivel_ctrl.sv. Every unit runs a scoreboard with a schedule of its own, a
plain search over every set code written apart from the logic's arithmetic, and each period checks the
plan registers against it, the DCO edges that each gate passes and stop_set, every q_hs edge against its
predicted time within 1 ps, each set against its ideal position (phase T_CLK / 2048 plus whole periods) and
the interval between sets, each on-time against D T_CLK / 2048 within the rounding, the word's allowed error
(once more for a pulse that crosses a reference edge), the span and the model's net offset less K_OFF, no
unplanned pulse under 1 ns, no overlap, and both outputs low under `hold`. The reset test checks every output
of rivel_ctrl and of the model for X or Z on every change and every edge of both clocks from the first
reference edge under rst_n.

| Case | Units |
|---|---|
| every phase code 0 to 2047 at words 333, 715 and 2000, duty 0, 1, the floor and limit thresholds and their neighbours, 10, 50 and 90 % and 2047, each code two periods | 24 |
| duty drop from 90 to 10 % at phase 1024 (one skipped pulse, none stretched); duty 0 and `en` falling with a reset carried | 3 |
| drift of 5 and 12 % at phase 0 and 1843, words 333, 715 and 2000, duty 1843 and 2047 | 24 |
| calibration at every corner's ring, every duty code at phase 0 at the tt word, code steps from coarse 1, enable and disable, `hold` under rst_n, `cal_set`, the drift sweep of 1 to 11 % and 12 % at every word | 40 |

Its run at commit 42e3a26 of the logic branch (`signoff sim signoff/rivel.toml logic`, 2 min 35 s with other
runs sharing the machine) gave 1,584,115 passed checks, no failure, no unknown output and 13 listed misses.
The phase units judged 99,025 on-times, the worst error half a step (150.2 ps at word 333, 69.9 ps at 715,
21.1 ps at 2000), with 455 deferrals, 29,519 skipped pulses (duty changes across crossing pulses) and 64,082
crossing pulses. The listed misses are two checks that the design does not meet as planned:
- At word 2000 (50 ps steps) the 16-step floor is 0.8 ns, so a planned pulse at the floor is under 1 ns (the
  eight word-2000 phase units and the word-2000 range unit). The extracted corners' words, 482 to 966, put
  the floor at 1.66 to 3.32 ns.
- The set error against the budget of half the forbidden stretches' joint width plus 16 steps (the plan's 8
  steps plus the 16-step grid) is exceeded in four shares of phase codes (word 333 codes 1536 to 2047, words
  715 and 2000 codes 1792 to 2047). A pulse deferred at a low duty code keeps its later period when the next
  code would have placed it at the end of the period before, and the rules cannot move it back: the worst
  is 109.4 steps (15.3 ns) at word 715, 39 steps over the budget. At a steady duty code the set-to-set
  interval is exact.

Icarus 13 crashes on a `return` inside nested loops of an automatic function, so those loops run to their
end, and it returns 1 from `$isunknown` on a concatenation of known values, so the bench checks each output
on its own. Inputs change 1 ns after a reference edge, since a change on the edge let the bench and the
logic see different values.

## Logic through the flow

flow/run.sh takes rivel_ctrl through the stock sky130hd OpenROAD flow. The flow repairs the slow corner
(ss, -40 C, 1.60 V, which is slower than 100 C at this supply: 5.2 against 4.3 ns on the same counter path)
and the fast corner (ff, -40 C, 1.95 V) with the DCO clock at 2.48 ns, routes, and then each corner is
timed once in OpenSTA at its own DCO period (2.48 and 0.8 ns) with a 5 % derate early and late, recovery
and removal included. The crossings between the two clock domains keep a max-delay bound of 50 ns
(reference to DCO: the coarse code and free settle on the falling edge, half a period before the ring
starts) and 45 ns (DCO to reference: the counts are read on the falling edge after the window) and have no
hold check. `run` is timed against clk_dco as the release of the coarse counter (0.6 to 0.7 ns before the
first DCO edge of a run at the slow corner, 0.30 to 0.35 ns at the fast one) and has only a minimum delay
against clk_ref, whose restart raises it 0.17 to 0.40 ns after the edge at which the overrun flag samples
it. These delays were measured on the DCO schematic alone at the corners in a deck that is not kept. The
kit's half and full adders made a ripple carry through the edge counters, so the adder map is off, and met1
is routed at half capacity in global routing, so detailed routing converges in one pass.

Setup at the slow corner took these attempts (flow bench through `signoff sim signoff/rivel.toml flow`,
9 to 19 minutes a run on two cores):

| Logic | Slow setup (ns) | Fast setup (ns) | Hold (ns) | Routing violations |
|---|---|---|---|---|
| 10-bit edge counters and a 7-bit coarse counter (commit 09e0dfc) | -1.113 | -0.257 | 0.131 | 0 |
| counters in parts with carries and the compare for arm taken one edge ahead, load from a set flip-flop (commit a45989b) | -2.672 | -0.361 | 0.165 | 0 |
| the coarse code's compares registered in the reference domain, load from two reset flip-flops (commit c9feefb) | 0.034 | 0.088 | 0.129 | 0 |

In the first, a reset flip-flop's clock-to-output (0.83 ns) and its setup (0.37 ns) leave about 1.2 ns of a
2.48 ns period, about three gates at ss, -40 C, against a 10-bit increment. In the second, the edge
counters met, but the load flag came from a flip-flop with an asynchronous set (1.42 ns clock-to-output) and
the synthesis folded the compares of the coarse code into the load's multiplexers through two slow or4
gates.

The schedule of the set edge adds `phase` (given the chip side's input delay, as `duty`), `arm_set` (the
line gate's setup on clk_dco, as `arm`) and `stop_set` (settled by the next DCO edge, the earliest at which
either gate passes an event). The logic grew from 1493 to 3625 cells:

| Logic | Slow setup (ns) | Fast setup (ns) | Hold (ns) | Routing violations |
|---|---|---|---|---|
| interim schedule, every set on the second DCO edge (merge 413cc53 of the model branch) | 0.056 | 0.062 | 0.139 | 0 |
| the schedule of the set edge (merge bddc637) | -0.047 | 0.089 | 0.183 | 0 |
| the same, the kit's non-inverting mux2 cells left unused (commit bef84ba) | 0.028 | 0.084 | 0.117 | 0 |

The miss was the reset counter's own loop: a dfrtp_1's clock-to-output of 0.94 ns, a buf_4 that the repair
inserted (0.36 ns), an xnor2 (0.20 ns), the load's mux2_2 (0.68 ns) and 0.35 ns of setup. The flow's repair
after global routing stopped at -0.105 ns against its 0.05 ns margin. Without the non-inverting mux2 cells
the load multiplexers map to mux2i (about 0.25 ns), and the worst path is the calibration counter's
(falling.low[0] to falling.full), which the interim run already had at 0.056 ns; the two plan counters keep at
least 0.13 ns at both corners. Dozens of DCO-domain endpoints lie within 0.2 ns at the slow corner. If a
later change costs slack, the counters can drop their load multiplexers by counting up from the zero that
`run` low gives and comparing with the plan held in the reference domain, registered one edge ahead, which
saves about 0.5 ns on each loop.

## Whole circuit at start-up

The first codestep run at tt (before the synchroniser change below) showed two faults.
- The reference domain acted on `en` one reference period late: the falling-edge synchroniser stage and the
  state register were separate flip-flops, so the state machine saw the enable a period after the second
  stage took it. The first pulse came at the fourth rising edge after `en` instead of the third, and the
  calibration took 11.5 cycles instead of the planned 10.5. The state register is now the second stage.
- q_ls started high from the operating point and fell 1.37 ns into the run. d_cosim holds every output at
  zero until its first evaluation and delays its outputs by 1 ns unless told otherwise, so `hold` was low in
  the operating point. The benches now set the logic's delay to 10 ps, and the wrapper passes `hold`
  inverted, so the bridge's start-up zero reads as asserted. A 30 ns start of the pwm bench's calibration
  deck at tt then kept both outputs at 0 V with `hold` at 1.8 V from time zero.

The same run measured on-times of 4.40, 4.52 and 4.65 ns at on_steps 15, 16 and 17, so the coarse boundary
step is one fine step within 0.1 LSB and the true offset is 21.7 steps at tt.

The whole-circuit decks now start from a dead supply, ramped from 0 to its value between 1 and 11 ns with
`hold` asserted, so the operating point is all zeros. The calibration bench at tt (schematic, before the
array was drawn) showed two things:
- Below about 1 V the kit cells' high-Vt PMOS are off, the bench's `hold` driver among them, so `hold` lags
  the supply and both outputs float up to about a third of it (0.39 V at 1.0 V of supply, 6.5 ns). They fall
  to 3 mV within 0.9 ns once the supply passes 1.0 V. The gate driver is powered from the same supply, so it
  is off too. The hold rows (hold_outputs, calibration_outputs) therefore count time above a tenth of the
  supply from the end of the ramp, and the benches print ramp_output_peak_v, the highest output level during
  the ramp, without a row.
- The DCO's free flip-flop has no reset, so it powers up at random and the ring can run under `hold` until
  the first rising reference edge samples `free` low. The outputs stay low and the logic is in reset
  meanwhile, but the calibration bench's count of DCO edges from time zero picked up these edges and put
  its expected word at 545 where the word was 826. The bench now counts 200 DCO periods from 300 ns, inside
  the calibration window at every corner.

## Drift

An overrun (the ring still running at a reference edge) first cut the on-time limit by 16 steps, one
DCO period. At a word 12 % high that needs five cuts at tt and loses a pulse in every second period
meanwhile (the Icarus test with the ring stand-in counted 5 lost pulses in 10 periods at word 828, 3 at 562
and 564, 5 at 1120). The logic now cuts the limit once by an eighth of the word, and the codes that it
computes on the falling edge after the overrun already take the cut limit, so at most one pulse is lost
for a drift of up to 12.5 %. The Icarus test passes at the four corners' words and at 333 and 2000.

The logic bench's drift sweep (1 to 11 % at the typical word, at 90 % duty and at code 2047, rivel_ctrl
with the real-number model in Icarus) then failed at 3 and 4 % at code 2047 and at 8 to 10 % at 90 %. There
the line output comes less than a DCO period before the reference edge, and the edge finds the ring still
returning to its idle phase. The DCO's start wins over the stop, so the ring runs on without a fall of
`run`, the coarse counter is not loaded again, and it wraps through 128 periods. A copy of the drift bench
at a 9 % drift on the whole circuit at tt (word 776) confirmed it with two lost pulses and a pulse of
285.5 ns. The logic now takes the reference edge's sample of `run` (the overrun flag) through two DCO
flip-flops and, when the line has already been entered in this run, loads the counter again on the third
DCO edge after the edge. The pulse started at that edge is then two to three DCO periods long and overruns
the next edge, and the overrun that follows a cut takes no second cut. The same copy of the drift bench with
the new logic (whole circuit at tt, 9 % drift, outside CI) gave one lost pulse, no runt, dead time 0.360
ns and pulses of 98.17, 103.46 and then 91.03 ns, the last inside its period. The logic bench passes the
whole sweep.

The drift bench at tt loads the whole circuit through `cal_set` with a word 12 % above the one that its own
two free DCO periods give, and runs 90 % duty for four periods. On the schematic (commit 516eae0's benches,
run before the array was drawn): T_DCO 1.936 ns, word 925, one lost pulse, no runt, dead time 0.359 ns,
pulses of 100.75 ns (the overrun), then 94.22 and 94.23 ns.

With the set edge from the DCO the drift bench at tt (commit 27e0395 of the core branch) gave word 801
(12 % above 715), one lost pulse, no runt, dead time 0.359 ns, and pulses of 100.89 ns (the overrun), then
79.34 ns. After the cut the limit (653 steps) lies beyond the end of the window (642), so at phase 0 the set
moves ten DCO periods late (26.4 ns after its edge) and the reset falls in the next period. A crossing pulse
carries the word's error once, here the drift's whole 86 steps: 653 - 801 + 715 = 567 true steps, 79.3 ns,
where the old logic gave 94.2 ns. The drift rows hold (one lost pulse, no runt, no overlap); the on-time
under a drift of the word is not a row, and a recalibration restores it.

## Spread spectrum

With `ss_en` high, rivel_ctrl stretches the period of each pulse to T_i = W (1 + depth h(x)) steps, a
down-spread of at most 31/256 (12.1 %), and the on-time follows it (D T_i / 2048). The reference domain holds
the modulator:

| Register | Edge | Meaning |
|---|---|---|
| sweep (24 bits) | falling | x, set to ss_start / 64 at enable, then advanced by ss_rate once a period |
| spread | falling | off, on, or leaving |
| offset (22 bits) | rising | phase W / 2048 with 11 fraction bits, the set-edge offset |
| position (25 bits) | rising | the ideal set of the next pulse, moved by the plan's decision |
| extra (19 bits), landing | rising | T_i - W in 1/2048 steps for the next plan, and whether it lands on the offset |
| plan_first, plan_advance, plan_defer | falling | the plan's decision, which the rising edge applies to position |

The level h comes in 1/1024 from the top bits of x: the triangle and the sawtooth from x itself, the table as
base plus slope times the offset in the segment, rounded toward zero, so a table of the triangle or of the
sawtooth gives exactly the computed profile. extra is W depth h / 2^18 steps with 11 fraction bits, so the
ideal position holds T_i exactly and no error accumulates, while the on-time takes T_i rounded to whole steps,
which moves it by at most D / 2048 of half a step. Leaving uses the full depth with h = 1 until the
distance from the position to the offset, taken modulo W, is within that depth, and then that distance, so the
sets return exactly to the offset and no period is shorter than T_CLK. extra is loaded at the rising edge before
each plan, half a period ahead, because leaving needs the position that the previous plan left.

Three rules of the schedule changed with it. The on-time limit is T_i - 48 less the cut. A spread on-time can
exceed W, so the crossing codes end where the carried reset still lands inside the next period's window. After
a carried reset the room of 16 steps raises the crossing codes (the nearest crossing code under the room used
to skip the pulse), so a set that moves early out of its stretch at full duty keeps its pulse.

The logic through the flow took three attempts (flow/run.sh on the working tree, slow corner; the last is
the logic of commit b11228e, whose clean-clone CI run gave the same slacks):

| Logic | Slack at CTS, reference domain | After routing |
|---|---|---|
| Before spread spectrum (commit 479c427) | 5.0 ns | met (1.57 ns on this path in the earlier record) |
| The modulator as first written | -1.07 ns on position | global routing stopped on congestion after the repair left -5.2 ns |
| position moved to the rising edge with the plan's decision registered; the crossing codes' ends and the clamp of x compared side by side | 2.07 ns on tcode | -0.47 ns on tcode, the reset code's adder after the clamp |
| the on-time's three differences taken from its product, both clamps compared with the product, each candidate's reset code formed side by side, the offset registered | | 0.068 ns slow (DCO domain), 0.101 ns fast, hold 0.195 ns, no violation |

`duty` arrives a fifth of the period after the rising edge, so the path from it to the falling edge holds
30 ns, and the synthesised plan put the position's adder after the decision. The logic grew from 3689 to
about 7000 cells. The last version was run in lockstep with the first spread version on the
real-number model over 400 random sessions (random words, phases, duty changes and spread settings), and no
output of the logic differed in 1,318,685 comparisons; that testbench was written for the check and is not
kept.

### Spread-spectrum table

The default table holds a discontinuous profile: h rises from 0 to 1 over the modulation period and falls
back at once, so the instantaneous frequency has one discontinuity a period, which the reference thesis
shows avoids the interference between stationary points of a triangle (section 2.2). Its slope is
(1 + 0.0898 x)^2.125, which sweeps the frequency at a nearly even rate at the 9 % depth (the frequency of a period
is 1 / (1 + depth h)), times two Gaussian bumps of height 0.5 at x = 0.1225 (width 0.035) and x = 0.896
(width 0.05), which sweep faster where the discontinuity's Fresnel ripple would raise the peak-detected
spectrum. tools/spread_table.py integrates it and writes 64 straight segments through its values at the
segment starts into rtl/rivel_table.sv. The seven numbers were set by a coordinate search that maximised
the gain at 12 kHz, on ideal edges through the receiver, starting from an even sweep with bumps of 0.5 at
0.1; the search ran in scripts written for it here and not kept. On ideal edges of the 64 segments the gain
is 16.09 dB at 12 kHz and 15.51 dB at 10 kHz, against 15.28 and 14.75 dB for the sawtooth. A search over
the first six Fourier terms of the slope reached 15.86 dB at 12 kHz, and a multiplicative flattening of the
density at 64 and 256 points 15.5 to 16.1 dB at 12 kHz but no more than 15.6 dB at 10 kHz.

In the clean-clone CI run of commit b11228e the spectrum bench (0.4 minutes) gave 13.94, 15.34 and 16.11 dB
at 12 kHz (triangular, sawtooth, table) and 13.45, 14.71 and 15.42 dB at 10 kHz, within 0.095 dB of the same
schedule on ideal edges. The sets on the model lie up to 5.6 ns from their ideal times, where they move out
of a forbidden stretch. The bench reads each profile's gain at 12 kHz, where the reference thesis measured 16 dB with its
best profile (section 4.6.4). At 10 kHz the lines of the modulated harmonic lie 10 kHz apart under a 9 kHz
(-3 dB) filter, which has 0.65 of its height 5 kHz off its centre, so the peak detector sees two neighbours
add at every midpoint: a spectrum of exactly flat lines would gain about 16.5 dB there, against about 17.0 dB
at 12 kHz. The 10 kHz gains are printed beside, and loss_db covers both rates.

### Spread bench

The whole circuit at full depth (ss_depth 31), the triangle from its peak (ss_start 32, h = 1023/1024) with
ss_rate 16384 (f_m 9.77 kHz, so T_i changes by under a step over the bench), 50 % duty, and the word of two
free DCO periods loaded through cal_set. The phase is computed from that word so that the second ideal set
lies 16 steps before the end of its forbidden stretch (phase 1732 to 1766 at words 479 to 966): the first
pulse crosses its reference edge, the second moves to code 0 of the period after, which leaves one period
without a set, and the third follows. The bench checks that each case happened. In the clean-clone CI run
of commit b11228e the runs took 7.2, 5.6, 5.1 and 10.3 minutes (tt, ss_cold, ss_hot, ff_cold), with every
row met: on-time error at most 0.263 ns (ss_cold), set-to-set interval against T_i at most 4.59 ns (ss_cold),
no runt, dead time at least 0.268 ns, and 0.605 mW at tt over the first reference period of the pulses,
where the ring runs about nine tenths of it.

### Logic bench with spread

The bench's schedule follows the modulator in its own arithmetic (the sweep, each profile's level, the
spread state, extra at the rising edge, T_i, the limit, the crossing codes' new end and the room), and
checks ctrl's spread, sweep, extra and period every period and its level at every rising edge with spread
on. 57 units were added (148 in all):

| Case | Units |
|---|---|
| whole modulation periods (ss_rate 65535, 257 plans) of each profile at words 333 and 2000, 50 % duty, phase 0 and 1843 | 6 |
| the table path: TABLE overridden by the triangle's and the sawtooth's segments, built in the bench from base and slope, level checked against the equation every period | 2 |
| 90 % and full duty at full depth, words 333, 715 and 2000, every profile, phase 0 and 1843: no pulse skipped or lost | 6 |
| entering and leaving at every phase code, words 333 and 2000, eight shares each: leaving within 9 pulses, no period under T_CLK, sets exactly back at the offset | 16 |
| depth, profile and rate changes while on, leaving at ss_depth 0, en falling with spread on, en and ss_en falling together | 3 |
| drift of 5 and 12 % with spread at full depth, phase 0 and 1843, three words, duty 1843 and 2047 | 24 |

Its run in the clean-clone CI run of commit b11228e (4.4 minutes) passed 2,975,586 checks with no failure and
no unknown output, and 36 listed misses, 23 of them new:
- Sets beyond the set-error budget (14 cases, worst 175 steps over it at word 2000, 17 at word 715 and duty
  2047). With the on-time at or near its limit, the room after a carried reset can leave no crossing code in
  the set's own period, and a deferral judges the next period's first code at its own period's on-time, which
  the next period's longer T_i can take away. The budget also assumes the period before had the same
  stretches, which a jump of T_i on entering breaks. The ideal position is kept, so no error accumulates.
- q_ls pulses under 1 ns at word 2000 (9 cases): a set 16 steps after a carried reset leaves a q_ls pulse of
  16 steps less two dead times, 0.55 ns at 50 ps steps. At the extracted corners' words it is 1.1 to 2.3 ns.

Both stand in signoff/pending. A room of 1 ns plus two dead times, and a deferral that takes the next period's
own on-time, would address them.

## Calibration through the first pulses

The first_pulse bench runs the whole circuit (rivel_core with its logic and loads, the array extracted)
from a ramped supply, `rst_n` and `en` at 51 ns, through a calibration to the first two pulses at 50 % duty
at phase 0: the logic's own word through to the pulses. On the set edge from the DCO (`make first-pulse`,
outside CI; ss_cold and ss_hot from commit 4e877ad, tt and ff_cold from commit 27e0395 of the core branch,
whose circuits, logic and bench are the same):

| Corner | Cycles to cal_done | Word; error against 16 T_CLK / T_DCO (counts) | Time high before hold falls | First two pulses for 50 ns (ns) | Worst error (ns) | Minutes |
|---|---|---|---|---|---|---|
| tt | 10.49 | 716; +1.07 | 0 | 50.102, 50.109 | 0.109 | 36.4 |
| ss_cold | 10.49 | 480; -0.19 | 0 | 50.019, 50.030 | 0.030 | 24 |
| ss_hot | 10.49 | 488; -0.81 | 0 | 49.957, 49.972 | 0.043 | 21 |
| ff_cold | 10.49 | 964; -0.19 | 0 | 50.003, 50.006 | 0.006 | 52.6 |

The row of 1.5 ns holds at every corner. Before, on the old design (commit d034cb8, trtol 1 with a 200 ps
largest step), the same record gave 0.051 to 0.283 ns with words 0.06 to 0.88 counts high.

## Crossings

`make crossings` runs the phase, pwm, calibration, line and chain benches of the configuration
records/rivel.toml at four crossings of the specification's ranges. The runs below are of commit 095de66's
design and benches on the drawn array (the set edge from the DCO), outside CI, four runs at a time, 31
minutes in all:

| Crossing | t_R (ps) | Span (LSB) | INL; lowest DNL (LSB) | Chain excursion (% VDD); least margin (ps) | pwm on-time error (ns); dead time (ns); power (mW) | Calibration word; error (counts) |
|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 135.9 | 0.062 | 0.047; -0.067 | 0.054; 110.0 | 0.058; 0.347; 0.543 | 738; 0.02 |
| ff, 1.62 V, 85 C | 145.8 | 0.019 | 0.030; -0.041 | 0.054; 130.0 | 0.118; 0.368; 0.316 | 688; 0.20 |
| sf, 1.62 V, 85 C | 171.7 | 0.079 | 0.032; -0.055 | 0.063; 154.8 | 0.084; 0.447; 0.301 | 586; 0.40 |
| fs, 1.98 V, -40 C | 114.4 | 0.039 | 0.029; -0.046 | 0.049; 91.7 | 0.121; 0.288; 0.560 | 878; 1.34 |

The phase bench at the same crossings (phase 1638, 50 % duty, three pulses that each cross a reference
edge):

| Crossing | Set error (ns) | On-time error (ns) | Runts | Dead time (ns) | Power (mW) |
|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | 0.016 | 0.090 | 0 | 0.347 | 0.776 |
| ff, 1.62 V, 85 C | 0.016 | 0.183 | 0 | 0.370 | 0.458 |
| sf, 1.62 V, 85 C | 0.020 | 0.044 | 0 | 0.447 | 0.424 |
| fs, 1.98 V, -40 C | 0.010 | 0.107 | 0 | 0.288 | 0.838 |

Every row of the specification holds at the crossings, with 10.49 calibration cycles and no output high
during a calibration or under `hold`. Two own rows read past their limits where they do not apply, and
signoff sim judges every row at the corner that it is asked for:
- The row of at least 155 ps at the slow corners reads 114.4 to 145.8 ps at three crossings: the flow's
  slow-corner clock of 16 x 155 ps is for the logic's slow library at the low supply, and at 1.98 V or with
  fast NMOS the logic is faster in the same proportion. At sf 1.62 V 85 C it reads 171.7 ps.
- The power rows are specified at 1.8 V, 27 C and 50 % duty. At a late phase the ring runs about 85 % of
  each period, and at 1.98 V and -40 C the phase bench draws 0.838 mW (fs) and 0.776 mW (ss).

The whole circuit from enable to the first pulses (the first_pulse bench) was run at the crossings on the
old design only (commits 689aabe and 6ba8647): 10.49 cycles, words 0.05 to 1.09 counts off, first pulses
within 0.019 to 0.143 ns of 50 ns.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project.
- s_via (signoff/dcdl.toml): the via that takes s from the state gate's met1 lane up to its met2 riser is
  left out of the control tile, so every column's s is open. LVS of the array catches it (the run of commit
  d034cb8: faults 1 of 1 passed).
- dco_tap (signoff/rivel.toml): the DCO ring is closed at code 6 instead of code 5, two NAND delays longer
  on each half period, so T_DCO is about 18 steps. A patched copy of commit f54d128 gave a span error of
  1.96 LSB at tt against the limit of 1 LSB (`signoff sim signoff/rivel.toml line --corner tt`). In the
  clean-clone run of 1401a0b, whose line bench takes the DCO alone and the array sweep, the fault gave span
  errors of 1.92 to 2.02 LSB at the four corners.

- cal_window (signoff/rivel.toml): the calibration window of rivel_ctrl closes one reference period
  early, so the word is 12.5 % low. The logic bench caught it with 2330 failures (a patched copy, `signoff
  run --only faults` with the other faults left out).
- tcode_crossed (signoff/rivel.toml): tcode4 and tcode7 are crossed where rivel_core wires the line, a slip
  the model cannot follow because the line is no longer linear in the code. A patched copy of commit
  4ccecf2 gave a model error of 3.045 LSB at code 7 (its delay is code 4's, 1159 ps) against 0.076 LSB
  without it (`signoff sim signoff/rivel.toml model --corner tt`). In the clean-clone run of 1401a0b it gave 3.012 LSB at code 7.

- set_gate_late (signoff/rivel.toml): the set gate's compare in the DCO domain fires one DCO edge late, so
  every set comes one DCO period late and the pulse is one period short. On a patched copy of commit 42e3a26
  of the logic branch the logic bench gave 293,664 failures (sets missing against the plan, the set gate on
  the wrong edge, unplanned q_hs rises and runts) against none without it.

The cal_window fault draws 2331 failures on the new logic bench, and tcode_crossed, whose patch follows the
DCO's new ports in rivel_core, gave 3.013 LSB at code 7 at tt on a patched copy of commit 0e41577 of the model
branch.

- table_index (signoff/rivel.toml): the table's segment index is taken from the sweep one bit low, so the
  table profile runs through its segments twice a modulation period. The logic bench's table-path units,
  which load the triangle and the sawtooth into the table, caught it: 167,808 failures in the clean-clone CI
  run of commit b11228e (set_gate_late 537,744 on the larger bench, cal_window 2331).

Failures met: the first dco_tap closed the ring at code 3. The ring was then two steps short, the line
bench's restart window (4.65 measured DCO periods) became shorter than the line's activity at the highest
codes, and the bench stopped with an error at every corner in the run of commit d034cb8. A crash is no
catch, so the fault now makes the ring longer, which the window follows.
