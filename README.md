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

All figures are from the schematic with estimated wire loads; no block is drawn yet. They come from one run of
`.ci/run` here on a clean clone of commit 766603c (2026-12-21, 49.3 minutes on 8 cores), which ended in
SIGNOFF OPEN: every transistor row below is met at every corner, and the open items are the parts not
built yet, listed in signoff/pending. The datasheet (doc/datasheet.md) gives each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Fine step, line | 50 to 300 ps | 88.5 / 177.6 ps | ff_cold / ss_cold |
| Fine step at the slow corners (own row) | at least 155 ps | 176.5 ps | ss_hot |
| Span error, T_DCO against 16 steps | at most 1 LSB | 0.140 LSB | ff_cold |
| Best-fit INL, 20 mismatch samples | at most 1.5 LSB | 0.105 LSB | tt, sample 1 |
| Lowest DNL, 20 mismatch samples | at least -1 LSB | -0.165 LSB | tt, sample 1 |
| On-time error at 10, 50 and 90 % (function_tt at tt: 0.145 ns) | at most 1.5 ns | 0.355 ns | ss_cold |
| Dead time between q_hs and q_ls | at least 0 | 0.267 ns | ff_cold |
| Calibration, enable to cal_done | at most 12 cycles | 10.49 cycles | every corner |
| Calibration word against 16 T_CLK / T_DCO (own row) | at most 2 counts | 1.45 counts | tt |
| Runts across code steps of 1, 15 and a coarse boundary | 0 | 0 | every corner |
| Coarse 0 to coarse 1 step against one fine step (own row) | at most 1 LSB | 0.098 LSB | ff_cold |
| Output high under hold at start-up, and during a calibration (own rows) | 0 ns | 0 ns | every corner |
| Power of DCO, line, chain and latch at 50 % duty, tt | at most 0.8 mW | 0.396 mW | tt |

The real-number model, the logic's bench and flow, the drawn array and the planted faults are not built yet.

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
| doc/ | Datasheet with its plots, design notes and the design review |
| tools/ | plots.py, which draws the datasheet's plots from a signoff run's folders (needs matplotlib) |
