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

The delay line and its driving chain are simulated as extracted from their drawn array, and the DCO's
eight elements as the drawn delay tile; the DCO's other devices, the latch and rivel_core are schematic with
estimated wire loads. The figures below come from one run of `.ci/run` here on a clean clone of commit
d034cb8 (2026-12-21), whose `signoff run` printed each bench run's figures. Every transistor row of the
specification and every own row was met at every corner. The calibration rows come from the run of commit
f54d128, whose calibration bench runs the DCO, the latch and the logic (its other figures equal those of
d034cb8); the first-pulse row comes from the run of d034cb8, where the calibration bench was the whole
circuit from enable to its first two pulses (now the first_pulse bench, outside CI).

| Row (limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Fine step t_R, extracted line (50 to 300 ps; own row: at least 155 ps at ss; stretch: at most 200 ps at ss) | 140.7 ps | 209.8 ps | 206.3 ps | 103.7 ps |
| Fine step of the extracted array alone (50 to 300 ps) | 141.3 ps | 209.8 ps | 207.1 ps | 103.9 ps |
| Span error, T_DCO against 16 t_R (1 LSB) | 0.024 LSB | 0.093 LSB | 0.056 LSB | 0.057 LSB |
| DCO period T_DCO | 2.249 ns | 3.338 ns | 3.289 ns | 1.665 ns |
| Best-fit INL, nominal (1.5 LSB) | 0.044 LSB | 0.048 LSB | 0.054 LSB | 0.039 LSB |
| Lowest DNL, nominal (above -1 LSB) | -0.069 LSB | -0.075 LSB | -0.060 LSB | -0.073 LSB |
| On-time error at 10, 50 and 90 % (1.5 ns) | 0.197 ns | 0.352 ns | 0.253 ns | 0.106 ns |
| On-times for 10, 50 and 90 ns | 10.029 / 50.109 / 90.187 ns | 10.220 / 50.289 / 90.342 ns | 10.263 / 50.211 / 90.142 ns | 9.988 / 50.044 / 90.097 ns |
| Dead time between q_hs and q_ls (at least 0) | 0.360 ns | 0.526 ns | 0.516 ns | 0.268 ns |
| Time high under hold after the supply ramp (0) | 0 ns | 0 ns | 0 ns | 0 ns |
| Highest output during the supply ramp (no row) | 0.387 V | 0.461 V | 0.377 V | 0.405 V |
| Calibration cycles (12) | 10.49 | 10.49 | 10.49 | 10.49 |
| Calibration word; error against 16 T_CLK / T_DCO (2 counts) | 712; 0.40 | 480; 0.94 | 488; 1.52 | 962; 1.20 |
| Time high during a calibration (0) | 0 ns | 0 ns | 0 ns | 0 ns |
| First two pulses after a calibration, error at 50 % (first_pulse, outside CI; 1.5 ns) | 0.106 ns | 0.283 ns | 0.194 ns | 0.051 ns |
| Runts across code steps of 15, a coarse boundary and 1 (0) | 0 | 0 | 0 | 0 |
| Coarse 0 to coarse 1 step against one fine step (1 LSB) | 0.125 LSB | 0.089 LSB | 0.065 LSB | 0.107 LSB |
| Line output's excursion over code changes, line idle (50 % of VDD) | 0.055 % | 0.060 % | 0.051 % | 0.064 % |
| Least race margin of the thesis's cases (4.4.6) to (4.4.9) | 123.2 ps | 175.4 ps | 166.6 ps | 89.0 ps |
| Power at 50 % duty (0.8 mW) | 0.381 mW | | | |

Drift at tt (word 797, 12 % above the 712 that the free DCO gives, 90 % duty, four periods): one lost pulse
(at most 1), no runt, dead time 0.360 ns, pulses of 100.85 ns (the overrun), then 93.69 and 93.68 ns.

Mismatch, 20 samples at tt with the signoff's fixed seeds, the array alone: best-fit INL 0.042 to 0.102 LSB
(stretch row 1 LSB), lowest DNL -0.137 to -0.041 LSB.

The array (layout/dcdl.py) is 168.4 x 10.9 um, 16 columns of 9.20 um, with 653 fF of wiring. Its wiring and
the extracted step against the schematic's are in the design notes (Layout).

![The drawn array: input tile, 16 columns, end tile](dcdl_layout.png)

![The input tile and the first two columns: control tiles below, delay tiles above](dcdl_column.png)

The two layout pictures are drawn from the GDS by tools/layout_png.py.

![Line delay and INL at the four corners](line_delay.png)

![q_hs and q_ls at tt over the three duty periods](pwm_outputs.png)

The two plots are drawn by tools/plots.py from the run folders of the same run (the line bench at each
corner, nominal devices, and the pwm bench at tt).

On-time, dead-time and power figures come from the pwm bench: the DCO calibrated with the logic, then the
whole circuit from that word at 10, 50 and 90 % duty. The calibration bench carries the DCO, the latch with
its gate-driver loads and the logic, and makes the enable just after a reference edge, the slowest case for
the synchroniser; the first_pulse bench (`make first-pulse`) runs the same calibration on the whole circuit
and goes on to the first two pulses. The codestep bench runs four periods at on_steps 0, 15, 16 and 17 with a
word of 2047, the first at coarse 0. The chain bench steps each code up and down by 1 and by 15 with the line
idle; `make chain` runs all 240 ordered code changes at every corner. Figures at the crossings of the supply,
temperature and process ranges are in the design notes (Crossings).
