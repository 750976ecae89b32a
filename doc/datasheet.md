# RIVEL datasheet

RIVEL is a hybrid digital pulse-width modulator for SKY130 that sets the on-time of a buck converter from
an 11-bit duty code. The switching period is one period of the 10 MHz reference clock. The on-time is a
coarse count of DCO periods followed by a fine NAND delay line of 16 elements, and both are calibrated
against the reference clock at each enable.

## Operation

Each rising reference edge sets the output latch, loads the fine code into the line's driving chain and
restarts the DCO from its idle phase. The DCO is a gated ring made of eight of the line's delay elements,
with 15 inverting stages that add up to 16 NAND delays, so its period is 16 fine steps (T_DCO = 16 t_R).
The logic counts rising DCO edges. One edge before the count reaches the coarse code it raises `arm`, and
the kit's clock gate passes the next rising DCO edge into the line. The line output resets the latch and
stops the ring, which halts only when its feedback node has returned to its idle level.

The on-time is

    t_on = (on_steps + K_off) * t_R,   on_steps = 16 * coarse + fine

where K_off holds the first DCO period and the difference of the reset and set paths. The logic computes
on_steps = duty * cal_word / 2048 - K_off, held to zero at the bottom and to cal_word - 32 - K_off at the
top, so every pulse ends at least 32 steps before the next reference edge. A duty code of 0 gives no pulse.

At enable the logic synchronises `en`, then lets the ring run freely for exactly eight reference periods,
started and stopped by reference edges inside the DCO, and counts both its edges. Their sum is
cal_word = 16 T_CLK / T_DCO = T_CLK / t_R, the number of fine steps in one reference period. `hold` stays
asserted, with both outputs low, until one falling edge after `cal_done`, when the first codes from the
new word are in place. A stored word can be loaded instead with `cal_set` and `cal_in`.

If the ring is still running at a reference edge, after the supply or temperature has drifted since the
calibration, the logic shortens the on-time limit by one DCO period.

## Ports

| Port of rivel_core | Direction | Meaning |
|---|---|---|
| clk_ref | in | 10 MHz reference, 50 % duty |
| q_hs, q_ls | out | High-side and low-side gate-driver inputs, complementary and non-overlapping, both low under `hold` |
| clk_dco | out | DCO clock to the logic |
| run | out | Ring running |
| arm | in | The next rising DCO edge enters the line |
| tcode[15:0] | in | T code of the fine delay, loaded on the rising reference edge |
| free | in | Calibration: sampled on the rising reference edge, the ring runs without restarts and ignores the line |
| pulse_en | in | A pulse is wanted in this period |
| hold | in | Both outputs low, latches reset (the run latch only while `free` is low) |
| VDD, VSS | supply | 1.62 to 1.98 V |

| Port of rivel_ctrl | Direction | Meaning |
|---|---|---|
| clk_ref, rst_n, en | in | Reference clock, asynchronous reset, enable |
| duty[10:0] | in | On-time as a fraction of the period, in units of 1/2048 |
| cal_set, cal_in[10:0] | in | Load a stored calibration word at enable |
| clk_dco, run | in | From the DCO |
| arm, tcode[15:0], free, pulse_en, hold | out | To rivel_core |
| cal_done, cal_word[10:0] | out | Calibration complete, fine steps per reference period |

| Parameter of rivel_ctrl | Value | Meaning |
|---|---|---|
| K_OFF | 24 | Reset-path offset in fine steps, first DCO period included |
| GUARD | 32 | Steps kept free before each reference edge |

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
