# RIVEL datasheet

RIVEL is a self-calibrating hybrid digital pulse-width modulator for SKY130. It sets the on-time of a buck
converter's power switches from an 11-bit duty code, once in every period of a 10 MHz reference clock. The
on-time is a coarse count of DCO periods followed by a fine NAND delay line of 16 elements, and both are
calibrated against the reference clock at each enable, so one duty code gives the same on-time at every
corner. The fine step is 104 to 210 ps over the corners, extracted from the drawn array.

The IP is rivel_core (transistor level: DCO, delay line with its driving chain, output latch) and rivel_ctrl
(SystemVerilog: calibration, duty scaling, coarse counter). model/rivel_model.sv is a real-number model of
rivel_core for chip-level simulation.

```
 clk_ref ─┬───────────────────────────────────────────────► latch.set ──► q_hs, q_ls
          ├─► dco.ref ──► clk_dco ─┬─► rivel_ctrl (DCO domain) ── arm ──┐      ▲
          │      ▲                 └──────────► dcdl.clk (clock gate) ◄─┘      │
          │      └── stop ◄──────────────────────────────── dcdl.out ──────────┘ latch.reset
          └─► dcdl.load (chain flip-flops) ◄── tcode[15:0] ◄── rivel_ctrl (reference domain)
 rivel_ctrl ── hold, free, pulse_en ──► dco, latch
 en, duty[10:0], cal_set, cal_in[10:0] ──► rivel_ctrl ──► cal_done, cal_word[10:0]
```

## Operation

Each rising reference edge sets the output latch, loads the fine code into the line's driving chain and
restarts the DCO from its idle phase. The DCO is a gated ring of eight of the line's delay elements, with 15
inverting stages that add up to 16 NAND delays, so its period is 16 fine steps (T_DCO = 16 t_R). The logic
counts rising DCO edges. One edge before the count reaches the coarse code it raises `arm`, and the kit's
clock gate passes the next rising DCO edge into the line. The line output resets the latch and stops the
ring, which halts only when its feedback node has returned to its idle level. The complementary outputs
break before make, each rising a dead time after the other has fallen.

The logic computes on_steps = duty * cal_word / 2048 - K_OFF, with coarse = on_steps / 16 and
fine = on_steps mod 16. K_OFF holds the first DCO period and the difference of the reset and set paths, so
that the on-time is (on_steps + K_OFF) t_R. on_steps is held to zero at the bottom, which gives the shortest
on-time of K_OFF steps, and to cal_word - 32 - K_OFF at the top, so every pulse ends at least 32 steps
before the next reference edge. A duty code of 0 gives no pulse.

## Timing of a period

In terms of the model's parameters, a pulse at coarse code c and fine code f lasts

    t_on = T_START + (c + 1) T_DCO + T_LINE + f t_R + T_RESET - T_SET

| Event | Delay | tt (ps) |
|---|---|---|
| Rising clk_ref to q_ls falling and q_hs rising | T_SET | 739 |
| Rising clk_ref to the first rising clk_dco of the run | T_START | 688 |
| `arm` rises on the rising clk_dco edge before the count reaches c | | |
| The next rising clk_dco edge to the line output, fine code 0 | T_LINE | 597 |
| Each fine step | t_R | 140.8 |
| Line output to q_hs falling | T_RESET | 349 |
| q_hs falling to q_ls rising, and q_ls falling to q_hs rising | T_DEAD | 360 |
| Falling clk_ref: rivel_ctrl computes the next period's codes | | |

The delays are the model bench's at tt on the extracted array (`make model-corners`, design notes,
Real-number model), which also gives them at the other corners.

## Modes

| Mode | Entered by | Outputs | What happens |
|---|---|---|---|
| Reset | rst_n low | q_hs, q_ls low | `hold` is asserted at once, the logic is cleared |
| Disabled | en low | q_hs, q_ls low | `hold` asserted at a rising reference edge, one period after the last pulse |
| Calibration | rising en | q_hs, q_ls low | en is synchronised (rising then falling edge), the ring runs freely for exactly eight reference periods, started and stopped by reference edges inside the DCO, and both its edges are counted. Their sum is cal_word = 16 T_CLK / T_DCO = T_CLK / t_R. cal_done rises 10.5 reference cycles after en, and `hold` falls one falling edge later |
| Stored word | rising en with cal_set | q_hs, q_ls low until the first period | cal_in is taken as the word and the measurement is skipped |
| Operation | after cal_done | one pulse a period | the duty code is scaled with the word each period and may change at any time |
| Drift limit | the ring still running at a rising reference edge | that period's pulse is lost | the on-time limit is cut once by an eighth of the word, which the next period's codes already take, so a drift of up to 12 % after the calibration loses one pulse and every later pulse ends inside its period. The limit returns only at the next calibration |

A reference edge that comes while the ring is still returning to its idle phase after the line output
restarts it without a fall of `run`. The logic then loads its coarse counter again from that edge's sample of
`run`, three DCO edges after the reference edge, so the pulse is two to three DCO periods long and the next
period's pulse is the one lost.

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

The DCO-domain logic must finish every path in one DCO period: 2.48 ns at the slow corner (16 steps of
155 ps, the least step that the step_slow row holds at ss) and 0.8 ns at the fast one (16 steps of 50 ps).

## Results

The delay line and its driving chain are simulated as extracted from their drawn array, and the DCO's
eight elements as the drawn delay tile. The DCO's other devices, the latch and rivel_core are schematic with
estimated wire loads. Each figure below names its source (extracted, schematic with the extracted array,
model or logic) and its run. The figures come from one run of `.ci/run` here on a clean clone of commit
1401a0b (2026-12-21, 54.9 minutes on 8 cores, exit 0), which ended with SIGNOFF PASS on both configurations
and caught every planted fault; a second clean-clone run, of commit 80a9279 (documents only since), printed the
same figures in 38.4 minutes. Its benches run with trtol 0.7 and a 1 ns largest step, which put the fine
step and the DCO period 0.75 and 0.83 % above a 10 ps step at tt (design notes, Simulation time); the
pwm bench loads the word that two free periods of its own DCO give, and the calibration bench judges the
logic's own word against the same quotient.

| Row (limit) | Source | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Fine step t_R (50 to 300 ps) | extracted line | 140.4 ps | 209.2 ps | 205.6 ps | 103.7 ps |
| Fine step at the slow corners (own row: at least 155 ps; stretch: at most 200 ps) | extracted line | | 209.2 ps | 205.6 ps | |
| Fine step of the array alone (array configuration, 50 to 300 ps) | extracted array | 140.5 ps | 209.3 ps | 205.7 ps | 103.8 ps |
| Span error, T_DCO against 16 t_R (1 LSB) | extracted line | 0.045 LSB | 0.070 LSB | 0.048 LSB | 0.012 LSB |
| DCO period T_DCO, first period after a restart (no row) | DCO with the drawn tile | 2.240 ns | 3.332 ns | 3.280 ns | 1.660 ns |
| Best-fit INL, nominal devices (no row) | extracted line | 0.033 LSB | 0.047 LSB | 0.023 LSB | 0.042 LSB |
| Lowest DNL, nominal devices (no row) | extracted line | -0.042 LSB | -0.073 LSB | -0.035 LSB | -0.060 LSB |
| On-time error at 10, 50 and 90 % (1.5 ns) | whole circuit | 0.132 ns | 0.172 ns | 0.310 ns | 0.061 ns |
| On-times for 10, 50 and 90 ns | whole circuit | 10.121 / 50.132 / 90.027 ns | 10.182 / 50.102 / 90.000 ns | 10.229 / 50.310 / 90.194 ns | 9.949 / 49.970 / 89.988 ns |
| Word loaded for those on-times, round(16 T_CLK / T_DCO) of the free DCO (no row) | DCO with the drawn tile | 715 | 480 | 489 | 964 |
| Dead time between q_hs and q_ls (at least 0) | whole circuit | 0.359 ns | 0.526 ns | 0.515 ns | 0.267 ns |
| Time high under hold after the supply ramp (own row, 0) | whole circuit | 0 ns | 0 ns | 0 ns | 0 ns |
| Calibration cycles (12) | DCO, latch and logic | 10.49 | 10.49 | 10.49 | 10.49 |
| Calibration word; error against 16 T_CLK / T_DCO (own row, 2 counts) | DCO, latch and logic | 716; 1.29 | 482; 1.25 | 490; 1.14 | 966; 1.52 |
| Time high during a calibration (own row, 0) | DCO, latch and logic | 0 ns | 0 ns | 0 ns | 0 ns |
| Runts across code steps of 15, a coarse boundary and 1 (0) | whole circuit | 0 | 0 | 0 | 0 |
| Coarse 0 to coarse 1 step against one fine step (own row, 1 LSB) | whole circuit | 0.111 LSB | 0.118 LSB | 0.117 LSB | 0.057 LSB |
| Line output's excursion over code changes, line idle (own row, 50 % of VDD) | extracted array | 0.054 % | 0.057 % | 0.051 % | 0.061 % |
| Least race margin of the thesis's cases (4.4.6) to (4.4.9) (no row) | extracted array | 120.6 ps | 168.5 ps | 166.6 ps | 87.7 ps |
| Power at 50 % duty (0.8 mW, tt only) | whole circuit | 0.394 mW | | | |
| Lost pulses after a 12 % drift, 90 % duty (own row, at most 1, tt only) | whole circuit | 1 | | | |
| Model against transistors, on-time over the fine sweep (1 LSB, tt only) | model and extracted line | 0.054 LSB | 0.074 LSB | 0.082 LSB | 0.058 LSB |
| First two pulses after a calibration, error at 50 % (own row outside CI, 1.5 ns) | whole circuit | 0.106 ns | 0.283 ns | 0.194 ns | 0.051 ns |

The model row at ss_cold, ss_hot and ff_cold comes from `make model-corners` (commits d4c8ec6 and e2155ee
of the model bench, with trtol 1 and a 200 ps largest step; design notes, Real-number model), and the first-pulse row
from the first_pulse bench (`make first-pulse`, outside CI, commit d034cb8's run with the same older time
step, where it was CI's calibration bench). The power at tt reads 0.394 mW at word 715 where the run of
796f6e7 read 0.381 mW at word 712; the same deck at word 712 with the new time step drew 211.18 uA against
211.44 uA, so the change follows the word, which moves the fine code of the 50 % pulse.

Mismatch, 20 samples at tt with the signoff's fixed seeds, the array alone (extracted): best-fit INL 0.042 to
0.113 LSB (limit 1.5 LSB, stretch row 1 LSB), lowest DNL -0.147 to -0.040 LSB (limit -1 LSB), both worst at
sample 17.

Drift at tt (whole circuit, word 800, 12 % above the 715 that the free DCO gives, 90 % duty, four periods):
one lost pulse, no runt, dead time 0.359 ns, pulses of 100.79 ns (the overrun), then 93.52 and 93.52 ns.

The logic (Icarus, rivel_ctrl with the model): the logic bench's 3470 checks pass with no unknown output
after the first reference edge under rst_n. Through the kit's OpenROAD flow (sky130_fd_sc_hd, routed at the
slow corner's clocks, timed at both corners with a 5 % derate), the flow bench of the same run gave a setup
slack of 0.034 ns at the slow corner and 0.088 ns at the fast one, a hold slack of 0.129 ns (fast) and no
routing violation.

The figures at the crossings of the supply, temperature and process ranges are in the design notes
(Crossings). Over every duty code 0 to 2047 at each corner's own word, the model's on-time stays within
0.31 ns of D T_CLK / 2048 between the logic's two clamps (duty codes 68 to 1945 at ss_cold, 17 to 2010 at
ff_cold; `make model-corners`). Below them a pulse is K_OFF steps (2.3 to 4.8 ns), and above them it ends 32
steps before the next reference edge (93.5 to 96.7 ns).

## Plots

![Line delay and INL at the four corners](line_delay.png)

![On-time error of the model with the logic against duty, every corner](model_ontime_error.png)

![q_hs and q_ls at tt through the codestep bench's code changes](codestep_outputs.png)

![q_hs and q_ls at tt over the three duty periods](pwm_outputs.png)

![The drawn array: input tile, 16 columns, end tile](dcdl_layout.png)

![The input tile and the first two columns: control tiles below, delay tiles above](dcdl_column.png)

tools/plots.py draws the line, codestep and pwm plots from the run folders of the run named above (the line
bench at each corner with nominal devices, the codestep and pwm benches at tt) and the model plot from the
record of `make model-corners`. tools/layout_png.py draws the two layout pictures from the GDS. The array
(layout/dcdl.py) is 168.4 x 10.9 um, 16 columns of 9.20 um, with 653 fF of wiring; its wiring and the
extracted step against the schematic's are in the design notes (Layout).
