"""The DCO and the line from a reference edge, one restart per fine code, each code loaded through the chain."""

from rivel import deck, measure, sweep

FIRST_EDGE = 5e-9
CODES = 16

# one restart per code: the ring runs three periods and the line's last edge up to code 14 leaves it
# 4.0 DCO periods after the reference edge (7.75 ns at tt); at code 15 the line stops the ring a period
# later, but no restart follows. The window is 4.65 periods of the DCO alone, measured first, and the line
# must be idle a fifth of a period before each reference edge.
ACTIVITY, MARGIN, GUARD = 4.0, 0.65, 0.2

# the DCO alone restarts twice and runs until hold, long enough for two periods of 5 ns
PROBE_WINDOW, PROBE_RUN = 20e-9, 8e-9


def dco_period(env, title):
    """Mean first period of the DCO alone over two restarts; the first reference edge finds hold asserted."""
    lines = deck.preamble(env, f"{title}, dco period")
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


def window(env, title):
    """The restart window, from the DCO's own period."""
    return (ACTIVITY + MARGIN) * dco_period(env, title)


def deck_lines(env, title, window, table, core=False):
    """The DCO and the line, one restart per code in windows of the given length.

    With core, rivel_core runs whole, so the latch resets on the line output and drives its loads;
    the table then also holds the line output inside the core and both outputs.
    """
    first_code = FIRST_EDGE + window
    lines = deck.preamble(env, title)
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
    lines += ["xarm clk_dco vbench run 0 0 vbench vbench arm sky130_fd_sc_hd__dfrtp_1"]
    if core:
        lines += [f"xcore {deck.CORE_PORTS} rivel_core"]
        lines += deck.loads()
        nodes = ["clk_ref", "clk_dco", "xcore.line_out", "q_hs", "q_ls"]
    else:
        lines += [
            "xdco clk_ref line_out free pulse_en hold clk_dco run vdd 0 dco",
            "xline clk_dco arm clk_ref " + " ".join(f"tcode{k}" for k in range(CODES)) + " line_out vdd 0 dcdl",
            "xreset_load line_out line_out 0 0 vbench vbench reset_b sky130_fd_sc_hd__nand2_1",
            "cw_line_out line_out 0 4f",
        ]
        lines += [line for line in deck.loads() if "q_" not in line]
        nodes = ["clk_ref", "clk_dco", "line_out"]
    lines += deck.saves(nodes)
    lines += [".control", deck.tran(first_code + CODES * window)]
    lines.append(f"wrdata {table} " + " ".join(f"v({node})" for node in nodes))
    lines.append(".endc")
    return lines


def restarts(time, clk_ref, level):
    """The reference edges of the codes' restarts, after the first, which finds hold asserted."""
    starts = measure.rising_edges(time, clk_ref, level)[1:CODES + 1]
    if len(starts) < CODES:
        raise measure.MeasureError(f"{len(starts)} restarts, expected {CODES}")
    return starts


def sweep_timing(time, clk_ref, clk_dco, line_out, level):
    """The line's delay at each code and the DCO period of each restart; the line must idle before each edge."""
    starts = restarts(time, clk_ref, level)
    delays = [measure.edge_delay(time, clk_dco, line_out, level, start, 2) for start in starts]
    periods = [measure.edge_period(time, clk_dco, level, start) for start in starts]
    idle = measure.idle_margin(time, [clk_dco, line_out], level, starts[:-1], starts[-1])
    t_dco = sum(periods) / len(periods)
    if idle < GUARD * t_dco:
        raise measure.MeasureError(f"the line was idle only {idle * 1e9:.3g} ns before a reference edge")
    return delays, periods

