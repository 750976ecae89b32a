# RIVEL

RIVEL is a self-calibrating hybrid digital pulse-width modulator for SKY130. It sets the on-time of the
buck converter that supplies an image sensor's column readout, with a duty-cycle step of one NAND-pair
delay (about 120 ps at the typical corner) over the 100 ns period of the 10 MHz reference clock.

Each rising reference edge sets the output latch and restarts a gated NAND ring DCO. A 7-bit coarse count of
DCO periods, followed by a 16-element NAND delay line, places the reset edge. The DCO is built from eight of
the line's own delay elements, so its period is 16 fine steps at every corner. At each enable the logic
counts both DCO edges over eight reference periods, which gives the number of fine steps in one reference
period, and scales the duty code with it. A single flip-flop a element drives the line's control bits with
unequal rise and fall paths, so that no code change can make a glitch at the line output.

```
 clk_ref ─┬───────────────────────────────────────────────► latch.set ──► q_hs, q_ls
          ├─► dco.ref ──► clk_dco ─┬─► rivel_ctrl (DCO domain) ── arm ──┐      ▲
          │      ▲                 └──────────► dcdl.clk (clock gate) ◄─┘      │
          │      └── stop ◄──────────────────────────────── dcdl.out ──────────┘ latch.reset
          └─► dcdl.load (chain flip-flops) ◄── tcode[15:0] ◄── rivel_ctrl (reference domain)
 rivel_ctrl ── hold, free, pulse_en ──► dco, latch
 en, duty[10:0], cal_set, cal_in[10:0] ──► rivel_ctrl ──► cal_done, cal_word[10:0]
```

## Results

All figures below are from the schematic with estimated wire loads; no block is drawn yet. They come
from `signoff run signoff/rivel.toml` on commit 543ef07, read from each bench run's output while the run was
still going, so rows whose runs had not finished are marked as not yet measured.

| Row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Fine step t_R (50 to 300 ps) | 119.9 ps | 177.1 ps | 175.4 ps | not yet measured |
| Span error, T_DCO against 16 t_R (1 LSB) | 0.058 LSB | 0.023 LSB | 0.022 LSB | not yet measured |
| DCO period T_DCO | 1.926 ns | 2.838 ns | 2.810 ns | not yet measured |
| Best-fit INL, nominal (1.5 LSB) | 0.029 LSB | 0.028 LSB | 0.022 LSB | not yet measured |
| Lowest DNL, nominal (above -1 LSB) | -0.056 LSB | -0.050 LSB | -0.040 LSB | not yet measured |
| INL, worst of the mismatch samples finished (1.5 LSB) | 0.099 LSB (samples 1 and 3 to 10 of 20) | | | |
| DNL, lowest of the mismatch samples finished (-1 LSB) | -0.156 LSB (samples 1 and 3 to 10 of 20) | | | |
| On-time error at 10, 50 and 90 % (1.5 ns) | not yet measured | not yet measured | not yet measured | not yet measured |
| Calibration cycles (12), calibration word error (2 counts) | 10.49 cycles, 0.19 counts (word 832) (1) | not yet measured | not yet measured | not yet measured |
| Runts across code steps of 15, across a coarse boundary and of 1 (0) | 0 (2) | not yet measured | not yet measured | not yet measured |
| Coarse 0 to coarse 1 step against one fine step (1 LSB) | 0.043 LSB (2) | not yet measured | not yet measured | not yet measured |
| Power at 50 % duty (0.8 mW) | not yet measured | | | |

(1) `signoff sim signoff/rivel.toml calibration --corner tt` on commit 65d4be3, with the enable made just
after a reference edge, the slowest case for the synchroniser.
(2) `signoff sim signoff/rivel.toml codestep --corner tt` on commit 65d4be3: four periods at on_steps 0, 15,
16 and 17, the first at coarse 0.

The delay line with its driving chain was also run on its own block bench outside the project, over all 240
ordered code changes at each corner: the line output never fell below 0.9999 VDD (doc/design_notes.md).

## Use

`make` builds the logic for the benches (Icarus, for ngspice's d_cosim). `make pwm` runs the main job, the
pwm bench at the typical corner: a calibration of the DCO with the logic, then the whole circuit from that
word at 10, 50 and 90 % duty. `make test` is what CI runs: the product tests, then `signoff run` on each
configuration in signoff/, then the list of open items.

The project needs `signoff`, the sign-off command of this design environment, with ngspice 45, Icarus
Verilog 13, Python 3 with pytest, and the sky130A PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. Rows and parts that are not met or not built yet stand in
signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| cells/ | Transistor-level blocks: delay_element, control_element, dcdl, dco, latch, rivel_core |
| rtl/ | rivel_ctrl (calibration, duty scaling, coarse counter) and its package |
| benches/ | The signoff benches (line, calibration, pwm, codestep) and the d_cosim wrapper of the logic |
| rivel/ | Deck building and the product measurements: INL extractor, glitch detector, on-time |
| tests/ | Tests of the measurements and an Icarus test of the logic |
| signoff/ | The locked limits, the project's configuration and the pending list |
| doc/ | Datasheet, design notes and the design review |
