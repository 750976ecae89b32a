"""line bench: the DCO's period, then the line's delay at every fine code, each loaded through the chain.

A mismatch sample simulates the line and its chain alone: INL and DNL need only the 16 delays.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure, sweep  # noqa: E402

FIRST_EDGE = 5e-9
CODES = 16

# one restart per code: the ring runs three periods and the line's last edge up to code 14 leaves it
# 4.0 DCO periods after the reference edge (7.75 ns at tt); at code 15 the line stops the ring a period
# later, but no restart follows. The window is 4.65 periods of the DCO alone, measured first, and the line
# must be idle a fifth of a period before each reference edge.
ACTIVITY, MARGIN, GUARD = 4.0, 0.65, 0.2

# the DCO alone restarts twice and runs until hold, long enough for two periods of 5 ns
PROBE_WINDOW, PROBE_RUN = 20e-9, 8e-9


def dco_period(env):
    """Mean first period of the DCO alone over two restarts; the first reference edge finds hold asserted."""
    lines = deck.preamble(env, "line bench, dco period")
    lines += deck.clock(delay=FIRST_EDGE, period=PROBE_WINDOW)
    starts = [FIRST_EDGE + PROBE_WINDOW, FIRST_EDGE + 2 * PROBE_WINDOW]
    hold = [(0, 1)]
    for start in starts:
        hold += [(start - PROBE_WINDOW / 3, 0), (start + PROBE_RUN, 1)]
    lines += deck.driven("hold", deck.steps(hold))
    lines += deck.driven("free", deck.steps([(0, 0)]))
    lines += deck.driven("pulse_en", deck.steps([(0, 1)]))
    lines += deck.driven("line_idle", deck.steps([(0, 1)]))
    lines += ["xdco clk_ref line_idle free pulse_en hold clk_dco run vdd 0 dco"]
    lines += [line for line in deck.loads() if "q_" not in line]
    lines += deck.saves(["clk_dco"])
    lines += [".control", deck.tran(starts[-1] + PROBE_RUN), "wrdata period_edges.txt v(clk_dco)", ".endc"]
    deck.run(env, "period", lines)

    time, (clk_dco,) = measure.read_table(env["dir"] / "period_edges.txt", 1)
    periods = [measure.edge_period(time, clk_dco, env["vdd"] / 2, start) for start in starts]
    return sum(periods) / len(periods)


def line_deck(env, window):
    """The DCO and the line, one restart per code in windows of the given length."""
    first_code = FIRST_EDGE + window
    lines = deck.preamble(env, "line bench, dco and dcdl")
    lines += deck.clock(delay=FIRST_EDGE, period=window)

    # the first two DCO edges of each restart give the period too
    lines += deck.driven("free", deck.steps([(0, 0)]))
    release = first_code - window / 3
    lines += deck.driven("hold", deck.steps([(0, 1), (release, 0)]))
    lines += deck.driven("pulse_en", deck.steps([(0, 0), (release, 1)]))
    for index in range(CODES):
        changes = [(0, sweep.t_bit(index, 0))]
        changes += [
            (first_code + code * window - window / 2, sweep.t_bit(index, code)) for code in range(1, CODES)
        ]
        lines += deck.driven(f"tcode{index}", deck.steps(changes))

    # the logic's arm for coarse 0: raised by the first DCO edge, so the second enters the line
    lines += [
        "xarm clk_dco vbench run 0 0 vbench vbench arm sky130_fd_sc_hd__dfrtp_1",
        "xdco clk_ref line_out free pulse_en hold clk_dco run vdd 0 dco",
        "xline clk_dco arm clk_ref " + " ".join(f"tcode{k}" for k in range(CODES)) + " line_out vdd 0 dcdl",
        "xreset_load line_out line_out 0 0 vbench vbench reset_b sky130_fd_sc_hd__nand2_1",
        "cw_line_out line_out 0 4f",
    ]
    lines += [line for line in deck.loads() if "q_" not in line]
    lines += deck.saves(["clk_ref", "clk_dco", "line_out"])
    lines += [".control", deck.tran(first_code + CODES * window)]
    lines.append("wrdata line_edges.txt v(clk_ref) v(clk_dco) v(line_out)")
    lines.append(".endc")
    return lines


def delays_and_periods(table, vdd):
    """The line's delay at each code and the DCO period of each restart, from the bench's wrdata table.

    The restarts are the reference edges after the first, which finds hold asserted.
    """
    time, (clk_ref, clk_dco, line_out) = measure.read_table(table, 3)
    level = vdd / 2
    starts = measure.rising_edges(time, clk_ref, level)[1:CODES + 1]
    if len(starts) < CODES:
        raise measure.MeasureError(f"{len(starts)} restarts in {table}, expected {CODES}")
    delays = [measure.edge_delay(time, clk_dco, line_out, level, start, 2) for start in starts]
    periods = [measure.edge_period(time, clk_dco, level, start) for start in starts]
    idle = measure.idle_margin(time, [clk_dco, line_out], level, starts[:-1], starts[-1])
    t_dco = sum(periods) / len(periods)
    if idle < GUARD * t_dco:
        raise measure.MeasureError(f"the line was idle only {idle * 1e9:.3g} ns before a reference edge")
    return delays, periods


def main():
    env = deck.environment()

    # signoff sets a seed for mismatch samples only
    if os.environ.get("SIGNOFF_SEED"):
        sweep.report(env, "line_sample", "line bench, mismatch sample of the dcdl alone", "line")
        return

    try:
        window = (ACTIVITY + MARGIN) * dco_period(env)
        deck.run(env, "line", line_deck(env, window))
        delays, periods = delays_and_periods(env["dir"] / "line_edges.txt", env["vdd"])
        step, inl, dnl = measure.line_linearity(delays)
    except measure.MeasureError as error:
        sys.exit(f"line: {error}")
    print(f"step_ps = {step * 1e12:.4g}")
    t_dco = sum(periods) / len(periods)
    print(f"span_error_lsb = {abs(t_dco - 16 * step) / step:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_min_lsb = {dnl:.4g}")
    print(f"t_dco_ns = {t_dco * 1e9:.4g}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.4g}")


if __name__ == "__main__":
    main()
