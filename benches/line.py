"""line bench: the DCO's period, then the line's delay at every fine code, each loaded through the chain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

# one restart per code: the ring runs three periods and the line's last edge leaves it about 4.1 DCO
# periods after the reference edge (7.9 ns at tt, measured in this bench), so the window follows the
# process corner's DCO period with about 1 ns to spare
PERIODS = {"ss": 12e-9, "tt": 9e-9, "ff": 8e-9}
FIRST_EDGE = 5e-9
CODES = 16


def t_bit(index, code):
    return 0 if index < code or index == code + 1 else 1


def window(process):
    """Restart window and the first measured reference edge; the first edge finds hold asserted."""
    if process not in PERIODS:
        raise measure.MeasureError(f"no restart window for process {process!r}")
    return PERIODS[process], FIRST_EDGE + PERIODS[process]


def delays_and_periods(table, process, vdd):
    """The line's delay at each code and the DCO period of each restart, from the bench's wrdata table."""
    period, first_code = window(process)
    time, (clk_dco, line_out) = measure.read_table(table, 2)
    starts = [first_code + code * period - 1e-9 for code in range(CODES)]
    delays = [measure.edge_delay(time, clk_dco, line_out, vdd / 2, start, 2) for start in starts]
    periods = [measure.edge_period(time, clk_dco, vdd / 2, start) for start in starts]
    return delays, periods


def main():
    env = deck.environment()
    try:
        period, first_code = window(env["process"])
    except measure.MeasureError as error:
        sys.exit(f"line: {error}")
    lines = deck.preamble(env, "line bench, dco and dcdl")
    lines += deck.clock(delay=FIRST_EDGE, period=period)

    # one restart per code; the first two DCO edges of each run give the period too
    lines += deck.driven("free", deck.steps([(0, 0)]))
    release = first_code - period / 3
    lines += deck.driven("hold", deck.steps([(0, 1), (release, 0)]))
    lines += deck.driven("pulse_en", deck.steps([(0, 0), (release, 1)]))
    for index in range(CODES):
        changes = [(0, t_bit(index, 0))]
        changes += [(first_code + code * period - period / 2, t_bit(index, code)) for code in range(1, CODES)]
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
    end = first_code + CODES * period
    lines += [".control", deck.tran(end)]
    lines.append("wrdata line_edges.txt v(clk_dco) v(line_out)")
    lines.append(".endc")
    deck.run(env, "line", lines)

    try:
        delays, periods = delays_and_periods(env["dir"] / "line_edges.txt", env["process"], env["vdd"])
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
