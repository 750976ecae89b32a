"""The DCO and the line from a reference edge, one restart per fine code, each code loaded through the chain."""

from rivel import deck, measure, sweep

FIRST_EDGE = 5e-9
CODES = 16

# one restart per code: the line is entered once, on the third DCO edge, and its output and the ring are
# idle at most 5.0 DCO periods after the reference edge. The window is 5.65 periods of the DCO alone,
# measured first, and the line must be idle a fifth of a period before each reference edge.
ACTIVITY, MARGIN, GUARD = 5.0, 0.65, 0.2

# DCO edges of a run from its first, edge 0: the set gate passes edge 1 (a set on code 0) and the line is
# entered on edge 2 (coarse 1), so each pulse lasts 16 + fine + K_OFF steps
SET_EDGE, LINE_EDGE = 1, 2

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
    lines += deck.DCO_ALONE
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

    # the logic's gates, armed by hand for one DCO edge each as the logic arms them: the first edge of a
    # run raises armed, the second passes to the latch as the set and the third enters the line
    lines += [
        "xarmed clk_dco vbench run 0 0 vbench vbench armed sky130_fd_sc_hd__dfrtp_1",
        "xset_passed clk_dco armed run 0 0 vbench vbench set_passed sky130_fd_sc_hd__dfrtp_1",
        "xline_passed clk_dco set_passed run 0 0 vbench vbench line_passed sky130_fd_sc_hd__dfrtp_1",
        "xarm_set set_passed armed 0 0 vbench vbench arm_set sky130_fd_sc_hd__and2b_1",
        "xarm line_passed set_passed 0 0 vbench vbench arm sky130_fd_sc_hd__and2b_1",
    ]
    lines += deck.driven("stop_set", deck.steps([(0, 0)]))
    if core:
        lines += [f"xcore {deck.CORE_PORTS} rivel_core"]
        lines += deck.loads()
        nodes = ["clk_ref", "clk_dco", "xcore.line_out", "q_hs", "q_ls"]
    else:
        lines += deck.driven("set_idle", deck.steps([(0, 0)]))
        lines += [
            "xdco clk_ref line_out set_idle stop_set free pulse_en hold clk_dco run vdd 0 dco",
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
    delays = [measure.edge_delay(time, clk_dco, line_out, level, start, LINE_EDGE + 1) for start in starts]
    periods = [measure.edge_period(time, clk_dco, level, start) for start in starts]
    idle = measure.idle_margin(time, [clk_dco, line_out], level, starts[:-1], starts[-1])
    t_dco = sum(periods) / len(periods)
    if idle < GUARD * t_dco:
        raise measure.MeasureError(f"the line was idle only {idle * 1e9:.3g} ns before a reference edge")
    return delays, periods


def set_reset_timing(time, clk_ref, clk_dco, line_out, q_hs, level):
    """Each restart's set and reset in seconds, and the line's best-fit step, from the core deck's table.

    set: reference edge to q_hs rising; set_gate: the set gate's DCO edge to q_hs rising; reset: reference
    edge to q_hs falling less the DCO period between the set's edge and the line's, which is the reset of
    the same fine code entered on the set's edge.
    """
    delays, _ = sweep_timing(time, clk_ref, clk_dco, line_out, level)
    step, _ = measure.line_fit(delays)
    starts = restarts(time, clk_ref, level)
    dco_edges = measure.rising_edges(time, clk_dco, level)
    rows = []
    for start, end in zip(starts, starts[1:] + [time[-1]]):
        edges = [t for t in dco_edges if start <= t < end]
        if len(edges) <= LINE_EDGE:
            raise measure.MeasureError(f"{len(edges)} DCO edges in the restart at {start:g} s")
        rise = measure.switch_time(time, q_hs, level, start, end, 1)
        if not edges[SET_EDGE] < rise < edges[SET_EDGE + 1]:
            raise measure.MeasureError(f"q_hs rose at {rise:g} s, not after the set gate's edge of the restart")
        fall = measure.switch_time(time, q_hs, level, rise, end, -1)
        rows.append({
            "set": rise - start,
            "set_gate": rise - edges[SET_EDGE],
            "reset": fall - start - (edges[LINE_EDGE] - edges[SET_EDGE]),
        })
    return rows, step


def offsets(rows, step):
    """E_s (mean over the restarts), E_r (fine code 0) and K_OFF in steps, and T_SET in seconds."""
    if len(rows) != CODES or step <= 0:
        raise measure.MeasureError(f"{len(rows)} restarts, expected {CODES}, at a step of {step:g} s")
    e_set = sum(row["set"] for row in rows) / len(rows) / step
    e_reset = rows[0]["reset"] / step
    return {
        "e_set": e_set,
        "e_reset": e_reset,
        "k_off": round(e_reset - e_set),
        "t_set": sum(row["set_gate"] for row in rows) / len(rows),
    }
