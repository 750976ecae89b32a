# RIVEL

RIVEL is a self-calibrating hybrid digital pulse-width modulator for SKY130. It sets the on-time of the
buck converter that supplies an image sensor's column readout, with a duty-cycle step of one NAND-pair
delay (about 120 ps at the typical corner) over the 100 ns period of the 10 MHz reference clock.

Each rising reference edge loads the period's fine code into the line's driving chain and restarts a gated
NAND ring DCO. Both edges of a pulse come from that ring: a counter of DCO periods arms a kit clock gate that
passes one DCO edge to the output latch's set, and a 7-bit coarse count of DCO periods, followed by a
16-element NAND delay line, places the reset. The DCO is built from eight of the line's own delay elements,
so its period is 16 fine steps at every corner. At each enable the logic counts both DCO edges over eight
reference periods, which gives the number of fine steps in one reference period, and scales the duty code
with it. An 11-bit phase, taken at enable, delays every set edge by a fraction of the period, so converters
on one reference clock interleave, and a pulse may cross a reference edge. In spread-spectrum mode the logic
stretches each period by up to 12.1 % along a triangular, sawtooth or 64-segment table profile, which spreads
the converter's emissions (a modulation gain of 16.1 dB at 10 MHz with a 9 % depth, f_m 12 kHz and a 9 kHz
resolution bandwidth, on the model). A single flip-flop an element
drives the line's control bits with unequal rise and fall paths, so that no code change can make a glitch at
the line output.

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

## Results

The delay line and its driving chain are drawn (layout/dcdl.py) and pass DRC in KLayout and Magic and LVS;
every bench simulates the netlist extracted from the whole array, and the DCO's eight elements as the drawn
tile. The DCO, the latch with its set gate and rivel_core stay schematic with estimated wire loads. The
datasheet (doc/datasheet.md) gives every row at every corner with its source and run. The figures come from
one run of `.ci/run` here on a clean clone of commit b11228e (2026-12-22, 30.8 minutes on 8 cores, exit 0),
which ended with SIGNOFF PASS on both configurations and caught every planted fault.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Fine step, extracted line | 50 to 300 ps | 103.7 / 209.2 ps | ff_cold / ss_cold |
| Fine step at the slow corners (own row) | at least 155 ps | 205.6 ps | ss_hot |
| Fine step at the slow corners (stretch) | at most 200 ps | 209.2 ps, missed | ss_cold |
| Span error, T_DCO against 16 steps | at most 1 LSB | 0.075 LSB | ss_cold |
| Best-fit INL, 20 mismatch samples | at most 1.5 LSB | 0.113 LSB | tt, sample 17 |
| Lowest DNL, 20 mismatch samples | at least -1 LSB | -0.147 LSB | tt, sample 17 |
| On-time error at 10, 50 and 90 %, phase 0 (function_tt at tt: 0.106 ns) | at most 1.5 ns | 0.228 ns | ss_cold |
| Dead time between q_hs and q_ls | at least 0 | 0.268 ns | ff_cold |
| Calibration, enable to cal_done | at most 12 cycles | 10.49 cycles | every corner |
| Calibration word against 16 T_CLK / T_DCO (own row) | at most 2 counts | 0.90 counts | ss_hot |
| Runts across code steps of 1, 15 and a coarse boundary | 0 | 0 | every corner |
| First two coarse codes' step against one fine step (own row) | at most 1 LSB | 0.130 LSB | ss_cold |
| Output high under hold after the supply ramp, and during a calibration (own rows) | 0 ns | 0 ns | every corner |
| Lost pulses after a 12 % drift of the word, 90 % duty (own row, tt) | at most 1 | 1 | tt |
| Line output's excursion over code changes with the line idle (own row) | at most 50 % of VDD | 0.061 % | ff_cold |
| Power of DCO, line, chain and latch at 50 % duty, tt | at most 0.8 mW | 0.410 mW | tt |
| Late phase (1638), 50 % duty, pulses across the reference edge: on-time error (own row) | at most 1.5 ns | 0.185 ns | ss_hot |
| Late phase: set-to-set interval against one reference period (own row) | at most 3.5 ns | 0.039 ns | ss_hot |
| Late phase: runts; dead time (own rows) | 0; at least 0 | 0; 0.268 ns | every corner; ff_cold |
| Late phase: power at tt (own row) | at most 0.8 mW | 0.606 mW | tt |
| Full spread depth, 50 % duty: on-time error against D T_i / 2048 (own row) | at most 1.5 ns | 0.263 ns | ss_cold |
| Full spread depth: set-to-set interval against T_i (own row) | at most 15 ns | 4.59 ns | ss_cold |
| Full spread depth: runts; dead time (own rows) | 0; at least 0 | 0; 0.268 ns | every corner; ff_cold |
| Full spread depth: power at tt (own row) | at most 0.8 mW | 0.605 mW | tt |
| Modulation gain of the table profile on the model, 10 MHz, depth 9 %, f_m 12 kHz, RBW 9 kHz (own row) | at least 16 dB | 16.11 dB | model |
| Gain lost against the same schedule on ideal edges, every profile at 10 and 12 kHz (own row) | at most 0.5 dB | 0.095 dB | model |
| Model against the extracted line, on-time over the fine sweep | at most 1 LSB | 0.056 LSB | tt |
| Logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | Icarus |
| Flow: setup and hold slack at both corners, routing violations | at least 0; at least 0; 0 | 0.068 ns (slow); 0.195 ns (fast); 0 | slow / fast |
| Array step, extracted array alone (array configuration) | 50 to 300 ps | 103.8 / 209.3 ps | ff_cold / ss_cold |

The pwm and phase benches load through cal_set the word that two free periods of their own DCO give; the
calibration bench judges the logic's own word against the same quotient. The whole circuit from enable
through a calibration to its first two pulses at 50 % duty (`make first-pulse`, outside CI for its run time of
21 to 53 minutes a corner) met its 1.5 ns row at every corner, worst 0.109 ns at tt. The logic bench lists
four of its checks as misses that do not fail it, and signoff/pending names them: at word 2000 the 16-step
floor of the on-time is 0.8 ns, and with spread spectrum a set 16 steps after a carried reset leaves a q_ls
pulse of 0.55 ns there; after a duty change a deferred set can land up to 39 steps beyond the plan's
set-error budget, and with spread spectrum a set near the on-time limit up to 175 steps beyond it. The
spread bench's pulses last three modulated periods at full depth, and leaving the mode is shown in the logic
bench.

## Use

`make` builds the logic for the benches (Icarus, for ngspice's d_cosim) and the drawn array (build/gds/, from
layout/dcdl.py with the klayout module of `$PYTHON_EXE`). `make pwm` runs the main job, the pwm bench at the
typical corner: the whole circuit at 10, 50 and 90 % duty at phase 0 from the word 16 T_CLK / T_DCO that two
free periods of its own DCO give, loaded through cal_set (the logic's own calibration word is judged by the
calibration bench). `make logic` runs the logic's self-checking bench and reset test around the real-number
model, and `make flow` takes the logic through the kit's OpenROAD flow. `make test` is what CI runs: the
product tests, then `signoff run` on each configuration in signoff/ (rivel.toml for the whole IP, dcdl.toml
for the drawn array), then the list of open items.

Longer records run outside CI, and their results are kept in doc/design_notes.md. `make chain` steps the
driving chain through all 240 ordered pairs of fine codes at every corner. `make crossings` runs the phase,
pwm, calibration, line and chain benches at the crossings of the supply, temperature and process ranges
(records/rivel.toml). `make first-pulse` runs the whole circuit from enable through a calibration to its
first two pulses at every corner. `make model-corners` takes the model's parameters at every corner and runs
the model with the logic over every duty code at each corner's word.

The project needs `signoff`, the sign-off command of this design environment, with ngspice 45, Icarus
Verilog 13, OpenROAD with its flow scripts (`$FLOW_HOME`) and Yosys, Python 3 with pytest, the klayout
Python module, and the sky130A PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. Rows and parts that are not met or not built yet stand in signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| cells/ | Transistor-level blocks: delay_element, control_element, dcdl, dco (with the stop selection), latch (with the set gate), rivel_core |
| rtl/ | rivel_ctrl (calibration, duty scaling, the spread-spectrum modulator, the schedule of set and reset edges, the DCO-domain counters, edge counters), its package, and rivel_table, the table profile that tools/spread_table.py writes |
| model/ | rivel_model, the real-number model of rivel_core |
| layout/ | dcdl.py, the klayout.db script that draws the delay tile, the control tile, the input and end tiles and the array |
| benches/ | The signoff benches (line, array, calibration, pwm, codestep, drift, phase, spread, chain, model, logic, spectrum, flow, first_pulse), the d_cosim wrapper of the logic and the Icarus benches of the model, the logic and the spectrum |
| rivel/ | Deck building, the line's restart deck and sweep, the model's parameter extraction, and the product measurements: INL extractor, glitch detector, on-time, pulse train and set intervals, lost pulses, race margins, and the EMI receiver (rivel/spectrum.py: Gaussian RBW filter, peak detector, modulation gain) |
| flow/ | The OpenROAD flow script of rivel_ctrl, its configuration, SDC and timing scripts |
| tests/ | Tests of the measurements and of the flow bench's report reading, their inputs (tests/cases/), and the planted faults (tests/faults/) |
| signoff/ | The locked limits, the two configurations and the pending list |
| records/ | The configuration of the crossing corners and the first_pulse bench, run by `make crossings` and `make first-pulse` |
| doc/ | Datasheet with its plots, design notes and the design review |
| tools/ | plots.py, which draws the datasheet's plots from a signoff run's folders and from the model's record (needs matplotlib), model_record.py, which writes the model's corner record, layout_png.py, which draws the layout pictures from the GDS, and spread_table.py, which writes rtl/rivel_table.sv from the table profile's equation |
