# RIVEL datasheet

RIVEL is a self-calibrating hybrid digital pulse-width modulator for SKY130. It sets the on-time of a buck
converter's power switches from an 11-bit duty code, once in every period of a 10 MHz reference clock, and
places the start of each pulse at an 11-bit phase of the period, so converters on one reference clock can
interleave. A spread-spectrum mode stretches each period by up to 12.1 % along a triangular, sawtooth or
table profile to spread the converter's emissions. Both edges of a pulse come from a gated ring DCO that restarts at each reference edge: a coarse
count of DCO periods and a fine NAND delay line of 16 elements place them, and both are calibrated against
the reference clock at each enable, so one duty code gives the same on-time at every corner. The word is
then held, so the on-time follows any change of the fine step with supply or temperature after enable, and
the on-time figures hold at the supply and temperature of the last enable. A new enable recalibrates. The
fine step is 104 to 209 ps over the corners, extracted from the drawn array.

The IP is rivel_core (transistor level: DCO, delay line with its driving chain, output latch with its set
gate) and rivel_ctrl (SystemVerilog: calibration, duty scaling, the schedule of set and reset edges, the DCO
counters). model/rivel_model.sv is a real-number model of rivel_core for chip-level simulation.

```
 clk_ref ─┬─► dco.ref ──► clk_dco ─┬─► rivel_ctrl (DCO domain) ── arm, arm_set, stop_set
          │      ▲                 ├─► dcdl.clk (line gate, arm) ──► dcdl.out ──────┬─► latch.reset
          │      │                 └─► latch.set (set gate, arm_set) ──────────┐    │    latch ──► q_hs, q_ls
          │      └── stop ◄── stop_set selects the set gate's edge or dcdl.out ◄┴────┘
          └─► dcdl.load (chain flip-flops) ◄── tcode[15:0] ◄── rivel_ctrl (reference domain)
 rivel_ctrl ── hold, free, pulse_en ──► dco, latch
 en, duty[10:0], phase[10:0], cal_set, cal_in[10:0] ──► rivel_ctrl ──► cal_done, cal_word[10:0]
 ss_en, ss_depth[4:0], ss_rate[15:0], ss_profile[1:0], ss_start[5:0] ──► rivel_ctrl (modulator)
```

## Operation

The reference domain of rivel_ctrl plans each period on the falling reference edge before it. On the rising
edge the chain's flip-flops load the fine code of the period's reset, and the DCO restarts from its idle
phase if the period holds an event (`pulse_en`). The DCO is a gated ring of eight of the line's delay
elements, with 15 inverting stages that add up to 16 NAND delays, so its period is 16 fine steps
(T_DCO = 16 t_R). The first rising DCO edge of the run loads the plan into the DCO domain: a counter for the
set and one for the reset, and `stop_set`. Each counter raises its arm one edge before its code, and a kit
clock gate passes the next rising DCO edge: the set gate into the latch's set-pulse generator, the line gate
into the line, whose output resets the latch. No event is placed on the first DCO edge of a run. The ring
runs until the later of the period's two events, which `stop_set` selects, and halts only when its feedback
node has returned to its idle level. The complementary outputs break before make, each rising a dead time
after the other has fallen.

The logic computes the on-time N = duty * cal_word / 2048 steps, held to at least 16 steps (one DCO
period) and at most cal_word - 48, so that the line is idle 32 steps before every reference edge. With
spread spectrum the modulated period T_i takes the place of cal_word in both. A duty
code of 0 gives no pulse. The set of pulse i is ideally phase * cal_word / 2048 + i * cal_word steps after
the earliest set of the first period, and is placed on the DCO edge nearest that time that lets both of its
edges fall where they may (Timing of a period). The error is never carried forward, so sets keep the
reference period on average. A pulse whose reset falls after the end of the period ends in the next one:
its reset is carried and counted from the next reference edge.

## Timing of a period

Every event is placed in fine steps from its reference edge. A set on code k reaches q_hs after
E_s + 16 k steps and a reset at code r (coarse r / 16, fine r mod 16) after E_r + r steps:

    E_s = (T_START + T_DCO + T_SET) / t_R,    E_r = (T_START + T_DCO + T_LINE + T_RESET) / t_R

Both hold one DCO period, since no event is placed on the first edge of a run. A set on code k and a reset
at code r of the same period give an on-time of (r - 16 k + K_OFF) t_R, where K_OFF = E_r - E_s rounded. The
logic takes E_s as E_SET = 27 and K_OFF as 0 (E_s 27.1 to 27.7 and E_r - E_s 0.26 to 0.37 steps at the four
corners).

| Event | Delay | tt (ps) |
|---|---|---|
| Rising clk_ref to the first rising clk_dco of the run, less one steady period to its second | T_START | 692 |
| Each DCO period | T_DCO | 2230 |
| The DCO edge that the set gate passes to q_ls falling and q_hs rising | T_SET | 907 |
| The DCO edge that the line gate passes to the line output, fine code 0 | T_LINE | 597 |
| Each fine step | t_R | 140.1 |
| Line output to q_hs falling | T_RESET | 349 |
| q_hs falling to q_ls rising, and q_ls falling to q_hs rising | T_DEAD | 360 |
| Falling clk_ref: rivel_ctrl plans the next period | | |

The delays are the model bench's at tt on the extracted array (`make model-corners`, design notes,
Real-number model), which also gives them at the other corners.

The ring must be stopped and idle GUARD = 32 steps before each reference edge, so every event must fall
before W - 32 steps, W being the calibration word. With x counted from E_SET after the reference edge, a set
may sit at x = 16 k up to X_END = W - 59, and its reset at x + N either in the same period (up to X_END) or
in the next (at least K_OFF after that period's E_SET). Two stretches are therefore forbidden:

| Stretch (x, taken modulo W) | Forbidden for | Why |
|---|---|---|
| (W - 59, W) | a set | the ring must be idle before the reference edge, and the next run's first edge is E_s away |
| (W - 59 - N, W + K_OFF - N) | the set of an on-time of N steps | its reset would fall in the guard or before the next run's first edge |

A set is placed on the free code nearest its ideal time, ties to the later edge, or deferred to the next
period if that period's first free code is strictly nearer. A reset that crosses into the next period must
fall inside that period's window too, which only a spread on-time longer than W can miss. After a carried
reset the set must come at least 16 steps later and its own reset must cross into the next period, because
the line has one code and one counter a period: the codes are taken from there on, and the pulse is skipped
if a code whose reset stays in the period is nearer. In one period there is then at most one set and one
reset, in either order. At phase 0, pulses of more than W - 59 steps (from 88 to 94 % duty at the
extracted corners' words) have their set moved up to three DCO periods late so their reset crosses the
reference edge.

## Spread spectrum

With `ss_en` high the period of pulse i is T_i = T_CLK (1 + depth h(x_i)), a down-spread, so no period is
shorter than T_CLK, and the on-time follows it (D T_i / 2048), so the converter sees one duty cycle. depth
is `ss_depth` / 256 (at most 12.1 %). x is a 24-bit phase that starts at `ss_start` / 64 at enable, so
converters on one reference can run their modulations apart, and advances by `ss_rate` once a reference
period, so f_m = ss_rate f_CLK / 2^24 (0.6 Hz steps up to 39 kHz). The level h in [0, 1) comes in 1/1024
from `ss_profile`:

| ss_profile | Profile | h(x) |
|---|---|---|
| 0 | Triangular | 2x up to x = 1/2, then 2 (1 - x) |
| 1 | Sawtooth | x |
| 2, 3 | Table | A_k + B_k (x - x_k) in segment k, the top six bits of x (the reference thesis, section 4.1) |

The table is hard-wired constants (rtl/rivel_table.sv, written by tools/spread_table.py), which can be
replaced through rivel_ctrl's TABLE parameter. By default it holds a discontinuous profile shaped to
flatten the peak-detected spectrum at a 9 % depth: h rises from 0 to 1 over each modulation period at a
nearly even rate of frequency and falls back at once.

Each set advances its ideal position by T_i, so a reference period without a set follows whenever the
position passes the end of the period, and each set is placed by the rules of Timing of a period. The
on-time limit is T_i less 48 steps. T_i is computed at the rising edge before each plan from `ss_depth`,
`ss_profile` and the phase x, which `ss_rate` advances at each falling edge, so their changes take effect at
the next pulse. `ss_en` is sampled at a falling reference edge. Entering starts from the current position.
Leaving keeps the full depth (T_CLK (1 + 31/256)), whatever `ss_depth` then reads, until the sets have
returned exactly to the phase offset, at most 9 pulses, so the mode always ends and no period is shorter
than T_CLK.

## Modes

| Mode | Entered by | Outputs | What happens |
|---|---|---|---|
| Reset | rst_n low | q_hs, q_ls low | `hold` is asserted at once, the logic is cleared |
| Disabled | en low | q_hs, q_ls low | no set is placed; a reset that a pulse carries into the next period still fires there, and `hold` rises on the first falling edge of a period with nothing pending |
| Calibration | rising en | q_hs, q_ls low | en is synchronised (rising then falling edge), the ring runs freely for exactly eight reference periods, started and stopped by reference edges inside the DCO, and both its edges are counted. Their sum is cal_word = 16 T_CLK / T_DCO = T_CLK / t_R. cal_done rises 10.5 reference cycles after en, and `hold` falls one falling edge later |
| Stored word | rising en with cal_set | q_hs, q_ls low until the first period | cal_in is taken as the word and the measurement is skipped |
| Operation | after cal_done | one pulse a period | `duty` is scaled with the word each period and may change at any time; `phase` is taken at enable |
| Interleaving | phase = 2048 j / M for converter j of M on one reference | one pulse a period each | sets are spaced by a whole number of steps in every period; near the forbidden stretches a set moves to the nearest free DCO edge, at most half the stretches' joint width plus 8 steps away at a steady duty code, and the interval between sets stays one reference period |
| Crossing pulse | a reset after W - 59 | the pulse spans a reference edge | the reset is committed to the next period, which restarts the ring for it whatever `duty`, `en` and `pulse_en` then say; its on-time carries the word's error once |
| Skipped pulse | a set whose reset would share a period with a carried reset | one period without a pulse | happens when the duty code drops across a crossing pulse (90 to 10 % at phase 1024) |
| Spread spectrum | ss_en high | one pulse a modulated period, D T_i long | the period follows the profile, and one reference period in about 1 / (depth h) has no set |
| Leaving spread spectrum | ss_en low | one pulse a period of T_CLK (1 + 31/256), then of T_CLK | the full depth runs until the sets reach the phase offset again |
| Drift limit | the ring still running at a rising reference edge | that period's events are lost | the on-time limit and the end of both windows are cut once by an eighth of the word, so a drift of up to 12 % after the calibration loses one pulse. A reset that the lost period held is placed at code 0 of the next period, and a ring that the restart resumed after its last event is stopped by the line at once. The limit returns only at the next calibration. A change of supply or temperature after enable causes such a drift (opening paragraph) |

## Ports

| Port of rivel_core | Direction | Meaning |
|---|---|---|
| clk_ref | in | 10 MHz reference, 50 % duty |
| q_hs, q_ls | out | High-side and low-side gate-driver inputs, complementary and non-overlapping, both low under `hold` |
| clk_dco | out | DCO clock to the logic |
| run | out | Ring running |
| arm | in | The next rising DCO edge enters the line |
| arm_set | in | The next rising DCO edge sets the output |
| stop_set | in | The set gate's edge, not the line output, stops the ring in this run |
| tcode[15:0] | in | T code of the fine delay, loaded on the rising reference edge |
| free | in | Calibration: sampled on the rising reference edge, the ring runs without restarts and ignores its stop |
| pulse_en | in | This period holds an event: the ring restarts at the rising reference edge |
| hold | in | Both outputs low, latches reset (the run latch only while `free` is low) |
| VDD, VSS | supply | 1.62 to 1.98 V |

| Port of rivel_ctrl | Direction | Meaning |
|---|---|---|
| clk_ref, rst_n, en | in | Reference clock, asynchronous reset, enable |
| duty[10:0] | in | On-time as a fraction of the period, in units of 1/2048 |
| phase[10:0] | in | Set-edge offset in units of 1/2048 of the reference period, taken at enable |
| cal_set, cal_in[10:0] | in | Load a stored calibration word at enable |
| ss_en | in | Spread spectrum on, sampled at a falling reference edge |
| ss_depth[4:0] | in | Depth of the period modulation in units of 1/256 |
| ss_rate[15:0] | in | Modulation rate, f_m = ss_rate f_CLK / 2^24 |
| ss_profile[1:0] | in | Profile: triangular (0), sawtooth (1), table (2 and 3) |
| ss_start[5:0] | in | Start of the modulation at enable, in units of 1/64 of its period |
| clk_dco, run | in | From the DCO |
| arm, arm_set, stop_set, tcode[15:0], free, pulse_en, hold | out | To rivel_core |
| cal_done, cal_word[10:0] | out | Calibration complete, fine steps per reference period |

| Parameter of rivel_ctrl | Value | Meaning |
|---|---|---|
| K_OFF | 0 | Reset path less set path, E_r - E_s, in fine steps |
| E_SET | 27 | Reference edge to q_hs for a set on code 0, in fine steps |
| GUARD | 32 | Steps kept free before each reference edge |
| TABLE | rivel_table::PROFILE | The 64 segments of the table profile, segment k at bits 19k: sign and magnitude of the slope B_k (its rise over the segment, 1 + 8 bits) and the base A_k (10 bits), in 1/1024 |

The DCO-domain logic must finish every path in one DCO period: 2.48 ns at the slow corner (16 steps of
155 ps, the least step that the step_slow row holds at ss) and 0.8 ns at the fast one (16 steps of 50 ps).
The reference domain plans a period between the arrival of `duty`, a fifth of the period after the rising
edge, and the falling edge.

## Results

The delay line and its driving chain are simulated as extracted from their drawn array, and the DCO's
eight elements as the drawn delay tile. The DCO's other devices, the latch with its set gate and rivel_core
are schematic with estimated wire loads. Each figure below names its source (extracted, schematic with the
extracted array, model or logic) and its run. The figures come from one run of `.ci/run` here on a clean
clone of commit b11228e (2026-12-22, 30.8 minutes on 8 cores, exit 0), which ended with SIGNOFF PASS on both
configurations and caught every planted fault. Every row that the earlier run of commit 42a17ad held gave
the same figure in it. Its benches run with trtol 0.7 and a 1 ns largest step, which
put the fine step and the DCO period 0.75 and 0.83 % above a 10 ps step at tt (design notes, Simulation
time). The pwm and phase benches load the word that two free periods of their own DCO give, and the
calibration bench judges the logic's own word against the same quotient.

| Row (limit) | Source | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Fine step t_R (50 to 300 ps) | extracted line | 140.4 ps | 209.2 ps | 205.6 ps | 103.7 ps |
| Fine step at the slow corners (own row: at least 155 ps; stretch: at most 200 ps) | extracted line | | 209.2 ps | 205.6 ps | |
| Fine step of the array alone (array configuration, 50 to 300 ps) | extracted array | 140.5 ps | 209.3 ps | 205.7 ps | 103.8 ps |
| Span error, T_DCO against 16 t_R (1 LSB) | extracted line | 0.050 LSB | 0.075 LSB | 0.058 LSB | 0.014 LSB |
| DCO period T_DCO, first period after a restart (no row) | DCO with the drawn tile | 2.240 ns | 3.331 ns | 3.278 ns | 1.660 ns |
| Best-fit INL, nominal devices (no row) | extracted line | 0.033 LSB | 0.047 LSB | 0.023 LSB | 0.042 LSB |
| Lowest DNL, nominal devices (no row) | extracted line | -0.042 LSB | -0.073 LSB | -0.035 LSB | -0.060 LSB |
| On-time error at 10, 50 and 90 %, phase 0 (1.5 ns) | whole circuit | 0.106 ns | 0.228 ns | 0.193 ns | 0.043 ns |
| On-times for 10, 50 and 90 ns | whole circuit | 10.103 / 50.106 / 89.990 ns | 10.041 / 50.228 / 90.068 ns | 10.084 / 50.193 / 90.070 ns | 9.974 / 50.007 / 90.033 ns |
| Word loaded for those on-times, round(16 T_CLK / T_DCO) of the free DCO (no row) | DCO with the drawn tile | 715 | 481 | 489 | 964 |
| Dead time between q_hs and q_ls (at least 0) | whole circuit | 0.358 ns | 0.525 ns | 0.516 ns | 0.268 ns |
| Time high under hold after the supply ramp (own row, 0) | whole circuit | 0 ns | 0 ns | 0 ns | 0 ns |
| Calibration cycles (12) | DCO, latch and logic | 10.49 | 10.49 | 10.49 | 10.49 |
| Calibration word; error against 16 T_CLK / T_DCO (own row, 2 counts) | DCO, latch and logic | 714; -0.72 | 480; -0.88 | 488; -0.90 | 964; -0.08 |
| Time high during a calibration (own row, 0) | DCO, latch and logic | 0 ns | 0 ns | 0 ns | 0 ns |
| Runts across code steps of 15, a coarse boundary and 1 (0) | whole circuit | 0 | 0 | 0 | 0 |
| Step between the first two coarse codes against one fine step (own row, 1 LSB) | whole circuit | 0.074 LSB | 0.130 LSB | 0.079 LSB | 0.084 LSB |
| Late phase (1638), 50 % duty: on-time error of three crossing pulses (own row, 1.5 ns) | whole circuit | 0.125 ns | 0.106 ns | 0.185 ns | 0.053 ns |
| Late phase: worst set-to-set interval against 100 ns (own row, 3.5 ns) | whole circuit | 0.033 ns | 0.034 ns | 0.039 ns | 0.021 ns |
| Late phase: set after its reference edge (no row) | whole circuit | 84.6 ns | 86.0 ns | 84.5 ns | 82.6 ns |
| Late phase: runts (own row, 0); dead time (own row, at least 0) | whole circuit | 0; 0.359 ns | 0; 0.527 ns | 0; 0.516 ns | 0; 0.268 ns |
| Line output's excursion over code changes, line idle (own row, 50 % of VDD) | extracted array | 0.054 % | 0.057 % | 0.051 % | 0.061 % |
| Least race margin of the thesis's cases (4.4.6) to (4.4.9) (no row) | extracted array | 120.6 ps | 168.5 ps | 166.6 ps | 87.7 ps |
| Power at 50 % duty, phase 0 (0.8 mW, tt only) | whole circuit | 0.410 mW | | | |
| Power at 50 % duty, phase 1638 (own row, 0.8 mW, tt only) | whole circuit | 0.606 mW | | | |
| Full spread depth (31/256), 50 % duty, three pulses: on-time error against D T_i / 2048 (own row, 1.5 ns) | whole circuit | 0.117 ns | 0.263 ns | 0.120 ns | 0.110 ns |
| Full spread depth: worst set-to-set interval against T_i (own row, 15 ns) | whole circuit | 3.10 ns | 4.59 ns | 2.77 ns | 2.10 ns |
| Full spread depth: runts (own row, 0); dead time (own row, at least 0) | whole circuit | 0; 0.359 ns | 0; 0.525 ns | 0; 0.516 ns | 0; 0.268 ns |
| Full spread depth: word and phase; the three sets after their reference edges (no row) | whole circuit | 715, 1754; 89.1, 4.0, 13.0 ns | 481, 1732; 89.3, 6.0, 16.0 ns | 489, 1733; 91.0, 5.9, 15.7 ns | 964, 1766; 89.3, 3.0, 12.9 ns |
| Power at full spread depth, 50 % duty (own row, 0.8 mW, tt only) | whole circuit | 0.605 mW | | | |
| Lost pulses after a 12 % drift, 90 % duty (own row, at most 1, tt only) | whole circuit | 1 | | | |
| Model against transistors, on-time over the fine sweep (1 LSB, tt only) | model and extracted line | 0.056 LSB | 0.046 LSB | 0.045 LSB | 0.051 LSB |
| First two pulses after a calibration, error at 50 % (1.5 ns, outside CI) | whole circuit | 0.109 ns | 0.030 ns | 0.043 ns | 0.006 ns |

The model row at ss_cold, ss_hot and ff_cold comes from `make model-corners` (merge bddc637 of the model
bench with the schedule; design notes, Real-number model), and the first-pulse row from the first_pulse bench
(`make first-pulse`, outside CI; ss_cold and ss_hot on commit 4e877ad, tt and ff_cold on commit 27e0395, with
the same circuits, logic and bench). Outside the specification's conditions for power, the phase bench draws
0.904 mW at ff_cold, where the ring runs about 85 % of each period at 1.98 V, and the spread bench 0.935 mW
over its first period there. The spread bench's set moved out of its stretch lands 3.0 to 6.0 ns after its
reference edge, on code 0 of the period after the one without a set.

Mismatch, 20 samples at tt with the signoff's fixed seeds, the array alone (extracted): best-fit INL 0.042 to
0.113 LSB (limit 1.5 LSB, stretch row 1 LSB), lowest DNL -0.147 to -0.040 LSB (limit -1 LSB), both worst at
sample 17.

Drift at tt (whole circuit, word 801, 12 % above the 715 that the free DCO gives, 90 % duty, four periods):
one lost pulse, no runt, dead time 0.359 ns, pulses of 100.89 ns (the overrun), then 79.34 ns. After the
cut the limit lies beyond the end of the window, so the set moves ten DCO periods late and the pulse crosses
the reference edge, where it carries the drifted word's whole error; a recalibration restores the on-time.

The logic (Icarus, rivel_ctrl with the model): the logic bench's 148 units pass 2,975,586 checks with no
failure and no unknown output after the first reference edge under rst_n, with 36 listed misses of four
checks (design notes, Logic bench and Spread spectrum): at word 2000 the 16-step floor gives 0.8 ns pulses,
under the 1 ns runt width, and with spread spectrum a set 16 steps after a carried reset gives a q_ls pulse
of 0.55 ns there; after a duty change a deferred set can land up to 39 steps beyond the set-error budget,
and with spread spectrum a set near the on-time limit up to 175 steps beyond it. Through the kit's OpenROAD
flow (sky130_fd_sc_hd, routed at the slow corner's clocks, timed at both corners with a 5 % derate) the flow
bench of the same run gave a setup slack of 0.068 ns at the slow corner and 0.101 ns at the fast one, a hold
slack of 0.195 ns (fast) and no routing violation.

The modulation gain on the model (spectrum bench of the same run: rivel_ctrl with rivel_model at tt in
Icarus, 10 MHz, 50 % duty, depth 23/256, four modulation periods, a Gaussian 9 kHz RBW filter and a peak
detector at the fundamental), against the same schedule on ideal edges:

| Profile | Gain at f_m 12 kHz (own row for the table: at least 16 dB) | On ideal edges | Gain at f_m 10 kHz | On ideal edges |
|---|---|---|---|---|
| Triangular | 13.94 dB | 13.94 dB | 13.45 dB | 13.50 dB |
| Sawtooth | 15.34 dB | 15.28 dB | 14.71 dB | 14.75 dB |
| Table | 16.11 dB | 16.09 dB | 15.42 dB | 15.51 dB |

The largest difference from ideal edges (own row: at most 0.5 dB) is 0.095 dB. At 10 kHz the lines of the
modulated harmonic lie closer together than the filter's width, so neighbours add in the peak detector and
every profile gains 0.5 to 0.7 dB less (design notes, Spread spectrum).

The figures at the crossings of the supply, temperature and process ranges, the phase bench among them, are
in the design notes (Crossings). Over every duty code 0 to 2047 at phase 0 and each corner's own word, the
model's on-time stays within 0.26 ns of D T_CLK / 2048 between the logic's two clamps (`make
model-corners`). Below them a pulse is 16 steps (1.66 to 3.34 ns), and above them it is the word less 48
steps (93.4 ns at tt).

## Plots

![Line delay and INL at the four corners](line_delay.png)

![On-time error of the model with the logic against duty, every corner](model_ontime_error.png)

![q_hs and q_ls at tt through the codestep bench's code changes](codestep_outputs.png)

![q_hs and q_ls at tt over the three duty periods](pwm_outputs.png)

![q_hs and q_ls at tt at phase 1638, each pulse across a reference edge](phase_outputs.png)

![q_hs and q_ls at tt at full spread depth: a crossing pulse, a period without a set, a set moved out of its stretch](spread_outputs.png)

![Peak-detected spectrum around the fundamental on the model, unmodulated and with each profile at 12 kHz](spectrum.png)

![The drawn array: input tile, 16 columns, end tile](dcdl_layout.png)

![The input tile and the first two columns: control tiles below, delay tiles above](dcdl_column.png)

tools/plots.py draws the line, codestep, pwm, phase, spread and spectrum plots from the run folders of the run
named above (the line bench at each corner with nominal devices, the codestep, pwm, phase and spread benches
at tt, the spectrum bench's edge files) and the model plot
from the record of `make model-corners`. tools/layout_png.py draws the two layout pictures from the GDS. The array
(layout/dcdl.py) is 168.4 x 10.9 um, 16 columns of 9.20 um, with 653 fF of wiring; its wiring and the
extracted step against the schematic's are in the design notes (Layout).
