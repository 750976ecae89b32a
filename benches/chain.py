"""chain bench: the dcdl alone with its line idle, the driving chain stepped through fine-code changes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

CODES = 16
PERIOD = 6e-9
FIRST_EDGE = 3e-9
# two edges through the line before the changes start, at codes 0 and 15, give t_R = 2 t_NAND
PROBE_CODES = [0, 15]


def every_change(count=CODES, start=CODES - 1):
    """A walk through every ordered pair of codes once (Hierholzer on the complete digraph)."""
    unused = {code: [other for other in range(count) if other != code] for code in range(count)}
    stack, walk = [start], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def short_changes(count=CODES):
    """Every code up and down by 1, and by 15 between the ends."""
    top = count - 1
    return [top, 0, top] + list(range(top - 1, -1, -1)) + list(range(1, count))


def main():
    env = deck.environment()
    vdd = env["vdd"]
    sequence = every_change() if os.environ.get("RIVEL_CHAIN") == "full" else short_changes()

    # codes in order: the probe codes, then the sequence; code k is loaded at reference edge k
    codes = PROBE_CODES + sequence
    edges = [FIRST_EDGE + k * PERIOD for k in range(len(codes))]
    changes = [(0, codes[0])] + [(edge - PERIOD / 2, code) for edge, code in zip(edges[1:], codes[1:])]
    t_bits = [[(t, 0 if i < code or i == code + 1 else 1) for t, code in changes] for i in range(CODES)]

    lines = deck.preamble(env, "chain bench, dcdl with its line idle")
    lines += deck.clock(delay=FIRST_EDGE - 0.1e-9, period=PERIOD)
    for i in range(CODES):
        lines += deck.driven(f"tcode{i}", deck.steps(t_bits[i]))

    # one dco edge a third of a period after each probe code is loaded, arm low before the changes
    probes = [edges[k] + PERIOD / 3 for k in range(len(PROBE_CODES))]
    clk_dco = [(0, 0)]
    for time in probes:
        clk_dco += [(time, 1), (time + PERIOD / 6, 0)]
    lines += deck.driven("clk_dco", deck.steps(clk_dco))
    lines += deck.driven("arm", deck.steps([(0, 1), (probes[-1] + PERIOD / 4, 0)]))
    lines += [
        "xline clk_dco arm clk_ref " + " ".join(f"tcode{k}" for k in range(CODES)) + " line_out vdd 0 dcdl",
        "xreset_load line_out line_out 0 0 vbench vbench reset_b sky130_fd_sc_hd__nand2_1",
        "cw_line_out line_out 0 4f",
    ]
    nets = [f"xline.{kind}{i}" for i in range(CODES) for kind in "ts"]
    end = edges[-1] + PERIOD
    lines += [
        *deck.saves(["clk_dco", "line_out"] + nets),
        ".control",
        deck.tran(end),
        "wrdata chain_line.txt v(clk_dco) v(line_out)",
        "wrdata chain_controls.txt " + " ".join(f"v({net})" for net in nets),
        ".endc",
    ]
    deck.run(env, "chain", lines)

    try:
        time, (clk, line_out) = measure.read_table(env["dir"] / "chain_line.txt", 2)
        delays = [measure.edge_delay(time, clk, line_out, vdd / 2, start - 0.2e-9) for start in probes]
        t_nand = (delays[1] - delays[0]) / (PROBE_CODES[1] - PROBE_CODES[0]) / 2
        if t_nand <= 0:
            raise measure.MeasureError(f"the line delay does not grow with the code ({delays})")
        # the sequence opens on the last probe code, so its first change is the edge after that
        quiet = edges[len(PROBE_CODES) + 1] - PERIOD / 2
        excursion = measure.worst_excursion(time, line_out, vdd, quiet, end)

        control_time, controls = measure.read_table(env["dir"] / "chain_controls.txt", 2 * CODES)
        columns = {f"{kind}{i}": controls[2 * i + offset] for i in range(CODES) for offset, kind in enumerate("ts")}

        def switch(net, start, stop, direction):
            return measure.switch_time(control_time, columns[net], vdd / 2, start, stop, direction)

        first = len(PROBE_CODES) - 1
        margins = measure.race_margins(codes[first:], edges[first + 1:], PERIOD, switch, t_nand)
    except measure.MeasureError as error:
        sys.exit(f"chain: {error}")
    print(f"changes = {len(sequence) - 1}")
    print(f"t_nand_ps = {t_nand * 1e12:.4g}")
    print(f"excursion_pct = {excursion / vdd * 100:.4g}")
    for case, margin in margins.items():
        print(f"margin_{case.replace('.', '_')}_ps = {margin * 1e12:.4g}")
    print(f"margin_ps = {min(margins.values()) * 1e12:.4g}")


if __name__ == "__main__":
    main()
