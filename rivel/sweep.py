"""The delay line with its driving chain alone, swept over the fine codes through its clock gate."""

import re
import sys
from pathlib import Path

from rivel import deck, measure

CODES = 16

# one restart per code, at the same times at every corner: the reference edge loads the code, arm rises
# while clk_dco is low, and the next clk_dco edge enters the line. The first reference edge only loads code 0,
# so the chain starts from a defined state. The DCO's first edge, which the gate blocks, leaves the gate in
# the state that arm alone sets, so it is left out.
FIRST_EDGE = 5e-9
WINDOW = 12e-9
ARM, ENTERING, HIGH = 1.5e-9, 3e-9, 1e-9

# the line must be idle this long before the next reference edge, or a slow array overran the window
GUARD = 1e-9


def reference(code):
    """The reference edge of a code's restart."""
    return FIRST_EDGE + (code + 1) * WINDOW


def end():
    return reference(CODES)


def preamble(env, title):
    """Header, netlist and supplies; the level file of the array only where the netlist lacks it."""
    netlist = Path(env["netlist"]).read_text()
    lines = [f"* {title}", deck.OPTIONS, f".include {env['header']}", f".include {env['netlist']}"]
    if not re.search(r"^\s*\.subckt\s+dcdl\s", netlist, re.IGNORECASE | re.MULTILINE):
        lines.append(f".include {deck.ROOT / 'cells' / 'dcdl.spice'}")
    lines += [f".param vdd={env['vdd']}", "vbench vbench 0 {vdd}", "vcore vdd 0 {vdd}"]
    return lines


def t_bit(index, code):
    return 0 if index < code or index == code + 1 else 1


def deck_lines(env, title, table):
    """The array driven through its gate, loaded as in the core, writing clk_dco and out to table."""
    lines = preamble(env, title)
    references = [FIRST_EDGE] + [reference(code) for code in range(CODES)]
    lines += deck.driven("clk_ref", deck.steps(
        [(0, 0)] + [change for edge in references for change in ((edge, 1), (edge + WINDOW / 2, 0))]
    ))

    # arm falls while the entering edge is high, so one pulse passes
    clk_dco, arm = [(0, 0)], [(0, 0)]
    for code in range(CODES):
        edge = reference(code)
        clk_dco += [(edge + ENTERING, 1), (edge + ENTERING + HIGH, 0)]
        arm += [(edge + ARM, 1), (edge + ENTERING + HIGH / 2, 0)]
    lines += deck.driven("clk_dco", deck.steps(clk_dco))
    lines += deck.driven("arm", deck.steps(arm))

    for index in range(CODES):
        changes = [(0, t_bit(index, 0))]
        changes += [(reference(code) - WINDOW / 2, t_bit(index, code)) for code in range(1, CODES)]
        lines += deck.driven(f"tcode{index}", deck.steps(changes))

    # the line output's loads in the core: the latch's reset gate and the wire
    lines += [
        "xline clk_dco arm clk_ref " + " ".join(f"tcode{k}" for k in range(CODES)) + " line_out vdd 0 dcdl",
        "xreset_load line_out line_out 0 0 vbench vbench reset_b sky130_fd_sc_hd__nand2_1",
        "cw_line_out line_out 0 4f",
    ]
    lines += deck.saves(["clk_dco", "line_out"])
    lines += [".control", deck.tran(end()), f"wrdata {table} v(clk_dco) v(line_out)", ".endc"]
    return lines


def delays(time, clk_dco, line_out, vdd):
    """The line's delay at each code, from the entering clk_dco edge to the falling output."""
    level = vdd / 2
    starts = [reference(code) for code in range(CODES)]
    idle = measure.idle_margin(time, [clk_dco, line_out], level, starts, end())
    if idle < GUARD:
        raise measure.MeasureError(f"the line was idle only {idle * 1e9:.3g} ns before a reference edge")
    return [measure.edge_delay(time, clk_dco, line_out, level, start) for start in starts]


def run(env, name, title):
    """Simulate the sweep in the run folder and return the delays of the 16 codes."""
    table = f"{name}_edges.txt"
    deck.run(env, name, deck_lines(env, title, table))
    time, (clk_dco, line_out) = measure.read_table(env["dir"] / table, 2)
    return delays(time, clk_dco, line_out, env["vdd"])


def report(env, name, title, bench):
    """Run the sweep, print its step, INL and lowest DNL, and return the delays and the step; a failure ends
    the bench."""
    try:
        found = run(env, name, title)
        step, inl, dnl = measure.line_linearity(found)
    except measure.MeasureError as error:
        sys.exit(f"{bench}: {error}")
    print(f"step_ps = {step * 1e12:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_min_lsb = {dnl:.4g}")
    return found, step
