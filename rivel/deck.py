"""Deck text shared by the command benches: sources through kit inverters, the logic in d_cosim, runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

from rivel import measure

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["cells/dcdl.spice", "cells/dco.spice", "cells/rivel_core.spice"]
COSIM = ROOT / "build" / "rivel_cosim.vvp"
T_CLK = 100e-9


def environment():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "process": os.environ["SIGNOFF_PROCESS"],
        }
    except KeyError as error:
        sys.exit(f"not run by signoff: {error} is not set")


def k_off():
    """The reset-path offset of the logic, read from its one definition."""
    text = (ROOT / "rtl" / "rivel_ctrl.sv").read_text()
    match = re.search(r"parameter\s+int\s+K_OFF\s*=\s*(-?\d+)", text)
    if not match:
        sys.exit("K_OFF not found in rtl/rivel_ctrl.sv")
    return int(match.group(1))


# klu: the default sparse solver spent a third of a whole-circuit run factoring.
# bypass=1 skips devices whose terminals did not move: 12 % faster, line delay within 0.05 ps.
# trtol=0.7 with a 1 ns largest step: the step follows the truncation error, so the idle stretches of a
# period cost little. Against a 10 ps step on the extracted array at tt it puts the fine step 0.75 % and
# the DCO period 0.83 % high (trtol 1: 1.21 and 1.21 %); against trtol 1 with a 200 ps largest step it
# takes 6 % more time points on the array sweep and fewer on the mostly idle whole-circuit decks
# (doc/design_notes.md, simulation time).
OPTIONS = ".option klu bypass=1 trtol=0.7"
STEP, LARGEST_STEP = 20e-12, 1e-9


def tran(end):
    """The transient line of every bench."""
    return f"tran {STEP:.3g} {end:.6g} 0 {LARGEST_STEP:.3g}"


# whole-circuit decks start from a dead supply with hold asserted, so the operating point is all zeros
# and every latch powers up under hold. the hold rows count from the end of the ramp: below about 1 V
# the kit cells' high-Vt pull-ups, the bench's hold driver among them, are off, and the outputs float
# up to about a third of the supply (ramp_output_peak_v)
SUPPLY_RAMP = (1e-9, 11e-9)



def preamble(env, title, ramp=False):
    lines = [f"* {title}", OPTIONS, f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".param vdd={env['vdd']}"]
    if ramp:
        supply = f"pwl(0 0 {SUPPLY_RAMP[0]:.3g} 0 {SUPPLY_RAMP[1]:.3g} {{vdd}})"
        lines += [f"vbench vbench 0 {supply}", f"vcore vdd 0 {supply}"]
    else:
        lines += ["vbench vbench 0 {vdd}", "vcore vdd 0 {vdd}"]
    return lines


def driven(name, pwl, node=None):
    """A bench signal through two kit inverters, so it reaches the block with real edges."""
    node = node or name
    return [
        f"v{name} {name}_src 0 pwl({pwl})",
        f"x{name}_a {name}_src 0 0 vbench vbench {name}_b sky130_fd_sc_hd__inv_1",
        f"x{name}_b {name}_b 0 0 vbench vbench {node} sky130_fd_sc_hd__inv_2",
    ]


def clock(name="clk_ref", delay=50e-9, period=T_CLK, ramp=200e-12):
    high = period / 2 - ramp
    return [
        f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6g} {ramp:.3g} {ramp:.3g} {high:.6g} {period:.6g})",
        f"x{name}_a {name}_src 0 0 vbench vbench {name}_b sky130_fd_sc_hd__inv_2",
        f"x{name}_b {name}_b 0 0 vbench vbench {name} sky130_fd_sc_hd__clkinv_4",
    ]


def steps(changes, vdd_text="{vdd}", ramp=100e-12):
    """PWL text of a level that switches at the given (time, level) pairs."""
    points, level = [f"0 {vdd_text if changes[0][1] else 0}"], changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points.append(f"{time:.6g} {vdd_text if level else 0}")
            points.append(f"{time + ramp:.6g} {vdd_text if new else 0}")
            level = new
    return " ".join(points)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


DRIVEN = ["arm", "arm_set", "stop_set", "free", "pulse_en"] + [f"tcode{k}" for k in range(16)]


SPREAD_WIDTHS = {"ss_en": 1, "ss_depth": 5, "ss_rate": 16, "ss_profile": 2, "ss_start": 6}


def spread_nodes(**codes):
    """Constant nodes of the spread settings, least significant bit of ss_en first, as the wrapper's
    in[39] upwards takes them; a setting left out is 0."""
    unknown = set(codes) - set(SPREAD_WIDTHS)
    if unknown:
        raise ValueError(f"no spread setting {sorted(unknown)}")
    nodes = []
    for name, width in SPREAD_WIDTHS.items():
        value = codes.get(name, 0)
        if not 0 <= value < 1 << width:
            raise ValueError(f"{name} {value} does not fit {width} bits")
        nodes += constant_nodes(name, value, width)
    return nodes


def logic(run_node="run", clk_dco="clk_dco", duty_nodes=None, cal_set="d_hi", cal_in_nodes=None,
          phase_nodes=None, driven=DRIVEN, **spread):
    """rivel_ctrl in d_cosim; outputs reach the core through kit inverters from bridge nodes.

    Bridge and logic delays are 1 to 20 ps, far below a DCO half period. hold crosses the bridge
    inverted, so it is asserted in the operating point and the latches start reset. The spread
    settings (ss_en, ss_depth, ss_rate, ss_profile, ss_start) are constant codes, 0 unless given.
    """
    duty_nodes = duty_nodes or ["d_lo"] * 11
    cal_in_nodes = cal_in_nodes or ["d_lo"] * 11
    phase_nodes = phase_nodes or ["d_lo"] * 11
    inputs = list(reversed(spread_nodes(**spread)))
    inputs += list(reversed(phase_nodes)) + list(reversed(cal_in_nodes)) + list(reversed(duty_nodes))
    inputs += ["d_run", "d_clk_dco", cal_set, "d_en", "d_rst_n", "d_clk_ref"]
    outputs = ["d_stop_set", "d_arm_set"] + [f"d_cal_word{k}" for k in range(10, -1, -1)]
    outputs += ["d_cal_done", "d_hold_b", "d_pulse_en", "d_free"]
    outputs += [f"d_tcode{k}" for k in range(15, -1, -1)] + ["d_arm"]
    lines = [
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p)",
        f'.model rivel_logic d_cosim simulation="ivlng" sim_args=["{COSIM.name}"] delay=10p',
        "vlo lo 0 0",
        "vhi hi 0 {vdd}",
        "abridge_const [lo hi] [d_lo d_hi] to_logic",
        f"abridge_in [clk_ref rst_n en {clk_dco} {run_node}] [d_clk_ref d_rst_n d_en d_clk_dco d_run] to_logic",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] rivel_logic",
        "abridge_hold [d_hold_b] [hold_b] from_logic",
        "xhold hold_b 0 0 vbench vbench hold sky130_fd_sc_hd__inv_2",
        "abridge_out [d_arm d_arm_set d_stop_set d_free d_pulse_en d_cal_done "
        + " ".join(f"d_tcode{k}" for k in range(16))
        + "] [arm_l arm_set_l stop_set_l free_l pulse_en_l cal_done "
        + " ".join(f"tcode{k}_l" for k in range(16))
        + "] from_logic",
        "abridge_word [" + " ".join(f"d_cal_word{k}" for k in range(11)) + "] ["
        + " ".join(f"cal_word{k}" for k in range(11)) + "] from_logic",
    ]
    for name in driven:
        lines.append(f"x{name}_a {name}_l 0 0 vbench vbench {name}_b sky130_fd_sc_hd__inv_1")
        lines.append(f"x{name}_b {name}_b 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1")
    return lines


def constant_nodes(prefix, value, width):
    """Digital nodes of a constant code, from the shared low and high nodes."""
    return ["d_hi" if bit else "d_lo" for bit in bits(value, width)]


def stepped_nodes(prefix, changes, width):
    """Analog PWL bits of a code that changes at the given times, bridged into the logic."""
    lines, nodes = [], []
    for k in range(width):
        pwl = steps([(t, (code >> k) & 1) for t, code in changes])
        lines.append(f"v{prefix}{k} {prefix}{k} 0 pwl({pwl})")
        nodes.append(f"d_{prefix}{k}")
    lines.append(
        f"abridge_{prefix} [{' '.join(f'{prefix}{k}' for k in range(width))}] [{' '.join(nodes)}] to_logic"
    )
    return lines, nodes


def loads():
    """Next stages of the core outputs: gate-driver inputs and the logic's clock tree."""
    return [
        "xload_hs q_hs 0 0 vbench vbench q_hs_driver sky130_fd_sc_hd__inv_16",
        "xload_ls q_ls 0 0 vbench vbench q_ls_driver sky130_fd_sc_hd__inv_16",
        "cwire_hs q_hs 0 10f",
        "cwire_ls q_ls 0 10f",
        "xclock_tree clk_dco 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6",
        "xrun_load run 0 0 vbench vbench run_b sky130_fd_sc_hd__inv_1",
    ]


CORE_PORTS = "clk_ref q_hs q_ls clk_dco run arm arm_set stop_set " + " ".join(f"tcode{k}" for k in range(16))
CORE_PORTS += " free pulse_en hold vdd 0"
WORD_NODES = [f"cal_word{k}" for k in range(11)]


# the dco alone: the line output idles high, and the set gate's clock idles low and is not selected
DCO_ALONE = [
    *driven("set_idle", steps([(0, 0)])),
    *driven("stop_set", steps([(0, 0)])),
    "xdco clk_ref line_idle set_idle stop_set free pulse_en hold clk_dco run vdd 0 dco",
]


def whole_circuit(env, title, duties, word=None, enable=30e-9, phase=0, **spread):
    """rivel_core with its logic and loads from a ramped supply.

    duties is a list of (time, code) changes; with no word the logic calibrates, else the word is
    loaded through cal_set. phase is the set-edge offset in 1/2048 of the reference period, and the
    spread settings are constant codes as logic() takes them.
    """
    if len(duties) == 1:
        duty_lines, duty_nodes = [], constant_nodes("duty", duties[0][1], 11)
    else:
        duty_lines, duty_nodes = stepped_nodes("duty", duties, 11)
    lines = preamble(env, title, ramp=True)
    lines += clock()
    lines += driven("rst_n", steps([(0, 0), (20e-9, 1)]))
    lines += driven("en", steps([(0, 0), (enable, 1)]))
    lines += duty_lines
    phase_nodes = constant_nodes("phase", phase, 11)
    if word is None:
        lines += logic(duty_nodes=duty_nodes, cal_set="d_lo", phase_nodes=phase_nodes, **spread)
    else:
        lines += logic(duty_nodes=duty_nodes, cal_set="d_hi", cal_in_nodes=constant_nodes("cal_in", word, 11),
                       phase_nodes=phase_nodes, **spread)
    lines += [f"xcore {CORE_PORTS} rivel_core"]
    lines += loads()
    return lines


def calibration(env, title, enable, end, latch=False, measures=(), saved=()):
    """A calibration from rst_n and en at duty 50 %: the DCO and the logic, with the latch if asked.

    Returns the simulation output and the word read 10 ns before the end; cal_done must have risen.
    """
    lines = preamble(env, title, ramp=True)
    lines += clock()
    lines += driven("rst_n", steps([(0, 0), (20e-9, 1)]))
    lines += driven("en", steps([(0, 0), (enable, 1)]))
    lines += driven("line_idle", steps([(0, 1)]))
    outputs = ["free", "pulse_en"] + (["arm_set", "stop_set"] if latch else [])
    lines += logic(duty_nodes=constant_nodes("duty", 1024, 11), cal_set="d_lo", driven=outputs)
    if latch:
        lines += ["xdco clk_ref line_idle set_clk stop_set free pulse_en hold clk_dco run vdd 0 dco"]
        lines += ["xlatch clk_dco arm_set line_idle hold q_hs q_ls set_clk vdd 0 latch"]
        lines += loads()
    else:
        lines += DCO_ALONE
        lines += [line for line in loads() if "q_" not in line]
    lines += saves(["cal_done"] + WORD_NODES + list(saved) + (["q_hs", "q_ls"] if latch else []))
    lines += [".control", tran(end), f"meas tran t_done when v(cal_done)={env['vdd'] / 2:.4g} rise=1", *measures]
    lines += [f"meas tran word{k} find v(cal_word{k}) at={end - 10e-9:.6g}" for k in range(11)]
    if latch:
        lines += ["wrdata calibration_outputs.txt v(q_hs) v(q_ls)"]
    lines += [".endc"]
    log = run(env, "calibration", lines)
    return log, word_read(env, log, end)


FREE_END = 20e-9


def free_period(env, title):
    """The DCO's period over two free periods, the ring started by free at the first reference edge.

    This is the free-running period that a calibration counts; restart.dco_period gives the first period
    after a restart, which the line's span is judged against.
    """
    lines = preamble(env, f"{title}, free dco")
    lines += clock(delay=1e-9)
    lines += driven("free", steps([(0, 1)]))
    lines += driven("hold", steps([(0, 1)]))
    lines += driven("pulse_en", steps([(0, 0)]))
    lines += driven("line_idle", steps([(0, 1)]))
    lines += DCO_ALONE
    lines += [line for line in loads() if "q_" not in line]
    lines += [
        *saves(["clk_dco"]),
        ".control",
        tran(FREE_END),
        f"meas tran t_second when v(clk_dco)={env['vdd'] / 2:.4g} rise=2",
        f"meas tran t_fourth when v(clk_dco)={env['vdd'] / 2:.4g} rise=4",
        ".endc",
    ]
    log = run(env, "free", lines)
    return (measured(log, "t_fourth") - measured(log, "t_second")) / 2


def word(t_dco, scale=1.0):
    """The calibration word 16 T_CLK / T_DCO that a calibration at this period gives, scaled and rounded."""
    value = round(scale * 16 * T_CLK / t_dco)
    if not 0 < value < 2048:
        raise measure.MeasureError(f"word {value} does not fit 11 bits")
    return value


# the ring runs free from the rising edge at 250 ns for eight periods; 200 of its periods from 300 ns
# fit inside that window at every corner
WINDOW_OPEN = 300e-9
WINDOW_PERIODS = 200


def window_measures(vdd):
    """Measures of the enable and of the ring's period inside the calibration window."""
    half = f"{vdd / 2:.4g}"
    return [
        f"meas tran t_en when v(en)={half} rise=1",
        f"meas tran t_start when v(clk_dco)={half} rise=1 td={WINDOW_OPEN:.6g}",
        f"meas tran t_stop when v(clk_dco)={half} rise={WINDOW_PERIODS + 1} td={WINDOW_OPEN:.6g}",
    ]


def calibration_figures(env, log, word, outputs, high_until):
    """The figures of a calibration: its cycles, its word against 16 T_CLK / T_DCO from the same run,
    and the outputs (time, [q_hs, q_ls]) held low from the end of the supply ramp to high_until."""
    time, waves = outputs
    t_dco = (measured(log, "t_stop") - measured(log, "t_start")) / WINDOW_PERIODS
    expected = 16 * T_CLK / t_dco
    cycles = (measured(log, "t_done") - measured(log, "t_en")) / T_CLK
    high = measure.time_high(time, waves, env["vdd"] / 10, SUPPLY_RAMP[1], high_until)
    return [
        ("cal_cycles", f"{cycles:.4g}"),
        ("cal_word", f"{word}"),
        ("cal_word_expected", f"{expected:.5g}"),
        ("cal_word_error", f"{abs(word - expected):.4g}"),
        ("cal_high_ns", f"{high * 1e9:.4g}"),
        ("ramp_output_peak_v", f"{measure.peak(time, waves, 0.0, SUPPLY_RAMP[1]):.3g}"),
    ]


def report(figures):
    """Prints (name, text) pairs as the 'name = value' lines that signoff reads."""
    for name, text in figures:
        print(f"{name} = {text}")


def outputs_control(env, bench, end, saved=(), sources=(), measures=()):
    """The control section of a whole-circuit bench: hold and both outputs saved with any other nodes and
    source currents, hold's release measured as t_release, the bench's own measures, and q_hs and q_ls
    written to BENCH_outputs.txt in the run folder, which outputs() reads back."""
    return [
        *saves([*saved, "hold", "q_hs", "q_ls"], sources=sources),
        ".control",
        tran(end),
        f"meas tran t_release when v(hold)={env['vdd'] / 2:.4g} fall=1",
        *measures,
        f"wrdata {bench}_outputs.txt v(q_hs) v(q_ls)",
        ".endc",
    ]


def outputs(env, bench):
    """Time and (q_hs, q_ls) of the table that outputs_control() had the deck write."""
    return measure.read_table(env["dir"] / f"{bench}_outputs.txt", 2)


def release_before(log, first_set, bench):
    """Hold's release, which must fall in the reference period before the first set; otherwise the bench ends."""
    release = measured(log, "t_release")
    if not first_set - T_CLK < release < first_set:
        sys.exit(f"{bench}: hold fell at {release * 1e9:.1f} ns, not in the period before the first set")
    return release


def print_runts(runts):
    """One line for each runt that output_runts() found, for the run's log (signoff reads no figure there)."""
    for start, end, polarity in runts:
        print(f"runt at {start * 1e9:.3f} ns, {(end - start) * 1e12:.0f} ps, {'high' if polarity > 0 else 'low'}")


def word_read(env, log, end):
    """The calibration word that the deck measured 10 ns before its end, after cal_done."""
    if measured(log, "t_done") > end - 10e-9:
        sys.exit("calibration: cal_done rose after the word was read")
    return sum((1 << k) for k in range(11) if measured(log, f"word{k}") > env["vdd"] / 2)


def saves(nodes, sources=()):
    """A .save line that keeps only these node voltages and the currents of these sources.

    Without it ngspice keeps every node of the circuit at every time point. A .meas, wrdata or plot of
    any other node then fails, so list every node that the control section reads.
    """
    nodes = list(nodes)
    if not nodes:
        raise ValueError("no node to save")
    for node in nodes:
        if not re.fullmatch(r"[A-Za-z0-9_.#\[\]]+", node):
            raise ValueError(f"{node!r} is not a node name")
    kept = [f"v({node})" for node in dict.fromkeys(nodes)] + [f"{source}#branch" for source in sources]
    return [".save " + " ".join(kept)]


def run(env, name, lines):
    """Write the deck in the run folder and simulate it; a failed simulation ends the bench."""
    folder = env["dir"]
    link = folder / COSIM.name
    if not COSIM.exists():
        sys.exit(f"{COSIM} is missing: run make first")
    if not link.exists():
        link.symlink_to(COSIM)
    if ".control" not in lines:
        sys.exit(f"{name}: the deck has no control section")
    # the threads and the kit's compatibility mode come from the signoff's start-up file, which ngspice
    # finds through SPICE_USERINIT_DIR
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    # malloc backs the 1.3 GB of per-device model data with huge pages: 7 % less run time with 8 runs
    # sharing the machine, and the same time points and figures (doc/design_notes.md, simulation time)
    tunables = ":".join(filter(None, [os.environ.get("GLIBC_TUNABLES"), "glibc.malloc.hugetlb=1"]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "GLIBC_TUNABLES": tunables})
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def measured(log, name):
    """A value that the deck printed as 'name = value'; missing or failed measures end the bench."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        sys.exit(f"measure {name} missing from the simulation output")
    return float(match.group(1))
