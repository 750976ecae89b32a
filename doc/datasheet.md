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
calibration, that period's pulse is lost and the logic cuts the on-time limit once by an eighth of the
word. The next period's codes already take the cut limit, so a drift of up to 12 % loses one pulse and every
later pulse ends inside its period. The limit returns only at the next calibration.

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
| K_OFF | 22 | Reset-path offset in fine steps, first DCO period included, from the pwm bench at tt |
| GUARD | 32 | Steps kept free before each reference edge |

## Results

All figures below are from the schematic with estimated wire loads; no block is drawn yet. They come from
one run of `.ci/run` here on a clean clone of commit 766603c (2026-12-21), whose `signoff run` printed each
bench run's figures; every transistor row of the specification and every own row was met at every corner.

| Row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Fine step t_R (50 to 300 ps; own row: at least 155 ps at ss) | 120.1 ps | 177.6 ps | 176.5 ps | 88.5 ps |
| Span error, T_DCO against 16 t_R (1 LSB) | 0.112 LSB | 0.070 LSB | 0.070 LSB | 0.140 LSB |
| DCO period T_DCO | 1.935 ns | 2.854 ns | 2.837 ns | 1.429 ns |
| Best-fit INL, nominal (1.5 LSB) | 0.040 LSB | 0.051 LSB | 0.037 LSB | 0.049 LSB |
| Lowest DNL, nominal (above -1 LSB) | -0.065 LSB | -0.069 LSB | -0.053 LSB | -0.079 LSB |
| On-time error at 10, 50 and 90 % (1.5 ns) | 0.145 ns | 0.355 ns | 0.067 ns | 0.085 ns |
| On-times for 10, 50 and 90 ns | 9.988 / 50.061 / 90.136 ns | 10.028 / 50.192 / 90.346 ns | 9.952 / 50.007 / 90.057 ns | 9.925 / 49.931 / 89.989 ns |
| Dead time between q_hs and q_ls (at least 0) | 0.360 ns | 0.526 ns | 0.516 ns | 0.267 ns |
| Time high under hold at start-up (0) | 0 ns | 0 ns | 0 ns | 0 ns |
| Calibration cycles (12) | 10.49 | 10.49 | 10.49 | 10.49 |
| Calibration word; error against 16 T_CLK / T_DCO (2 counts) | 828; 1.45 | 562; 1.23 | 564; 0.44 | 1120; 0.10 |
| Time high during a calibration, latch present (0) | 0 ns | 0 ns | 0 ns | 0 ns |
| Runts across code steps of 15, a coarse boundary and 1 (0) | 0 | 0 | 0 | 0 |
| Coarse 0 to coarse 1 step against one fine step (1 LSB) | 0.048 LSB | 0.062 LSB | 0.032 LSB | 0.098 LSB |
| Power at 50 % duty (0.8 mW) | 0.396 mW | | | |

![Line delay and INL at the four corners](line_delay.png)

![q_hs and q_ls at tt over the three duty periods](pwm_outputs.png)

The two plots are drawn by tools/plots.py from the run folders of the same run (the line bench at each
corner, nominal devices, and the pwm bench at tt).

Mismatch, 20 samples at tt with the signoff's fixed seeds: best-fit INL 0.046 to 0.105 LSB, lowest DNL
-0.165 to -0.066 LSB, step 118.9 to 121.2 ps, span error 0.03 to 0.41 LSB.

On-time, dead-time and power figures come from the pwm bench: the DCO calibrated with the logic, then the
whole circuit from that word at 10, 50 and 90 % duty. The calibration figures and the outputs during a
calibration come from the calibration bench, which carries the latch with its gate-driver loads and makes
the enable just after a reference edge, the slowest case for the synchroniser. The codestep bench runs four
periods at on_steps 0, 15, 16 and 17 with a word of 2047, the first at coarse 0.

The delay line with its driving chain was also run on its own block bench outside the project, over all 240
ordered code changes at each corner: the line output never fell below 0.9999 VDD (doc/design_notes.md).
