import re
import tomllib
from pathlib import Path

import pytest

from rivel import deck, measure, restart, sweep

ROOT = Path(__file__).resolve().parent.parent


def trapezoid(edges, end, vdd=1.8, ramp=20e-12):
    """Breakpoints of a waveform that starts low and toggles at the given times."""
    time, value, level = [0.0], [0.0], 0.0
    for t in sorted(edges):
        time += [t - ramp / 2, t + ramp / 2]
        value += [level, vdd - level]
        level = vdd - level
    return time + [end], value + [level]


def on_grid(waveforms, grid):
    result = []
    for times, values in waveforms:
        column, k = [], 1
        for t in grid:
            while k < len(times) - 1 and times[k] < t:
                k += 1
            a = (t - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1.0
            column.append(values[k - 1] + min(max(a, 0.0), 1.0) * (values[k] - values[k - 1]))
        result.append(column)
    return result


def sweep_record(delays, late_edge=None):
    """clk_dco and line_out of the sweep deck for the given delays; late_edge adds a stray output pulse."""
    clock, output = [], []
    for code, delay in enumerate(delays):
        edge = sweep.reference(code)
        clock += [edge + sweep.ENTERING, edge + sweep.ENTERING + sweep.HIGH]
        output += [edge + sweep.ENTERING + delay, edge + sweep.ENTERING + sweep.HIGH + delay]
    if late_edge is not None:
        output += [late_edge, late_edge + 0.2e-9]
    end = sweep.end()
    clk = trapezoid(clock, end)
    # the line output idles high
    out = trapezoid(output, end)
    out = (out[0], [1.8 - v for v in out[1]])
    grid = sorted(set(clk[0]) | set(out[0]))
    return [grid] + on_grid([clk, out], grid)


def test_saves_keeps_each_node_once():
    assert deck.saves(["clk_dco", "line_out", "clk_dco"]) == [".save v(clk_dco) v(line_out)"]
    assert deck.saves(["xline.gclk"]) == [".save v(xline.gclk)"]
    with pytest.raises(ValueError):
        deck.saves([])
    with pytest.raises(ValueError):
        deck.saves(["clk dco"])
    with pytest.raises(ValueError):
        deck.saves(["v(clk_dco)"])


def test_sweep_reads_each_code_delay():
    delays = [500e-12 + 120e-12 * k + 3e-12 * (k % 2) for k in range(16)]
    time, clk, out = sweep_record(delays)
    assert sweep.delays(time, clk, out, 1.8) == pytest.approx(delays, abs=1e-13)
    reverse = list(reversed(delays))
    time, clk, out = sweep_record(reverse)
    assert sweep.delays(time, clk, out, 1.8) == pytest.approx(reverse, abs=1e-13)


def test_sweep_fails_on_a_missing_edge_or_an_overrun():
    delays = [500e-12 + 120e-12 * k for k in range(16)]
    time, clk, out = sweep_record(delays)
    # the output never falls after the last entering edge
    stuck = [1.8 if t > sweep.reference(15) else v for t, v in zip(time, out)]
    with pytest.raises(measure.MeasureError):
        sweep.delays(time, clk, stuck, 1.8)
    time, clk, out = sweep_record(delays, late_edge=sweep.reference(8) - 0.5e-9)
    with pytest.raises(measure.MeasureError):
        sweep.delays(time, clk, out, 1.8)


def test_sweep_deck_kit_cells_are_listed_for_the_array_bench():
    # the array is extracted flat, so signoff supplies only the kit cells that the bench lists
    config = tomllib.loads((ROOT / "signoff" / "dcdl.toml").read_text())
    listed = set(next(bench["cell"] for bench in config["bench"] if bench["name"] == "array"))
    env = {"header": "header.spice", "netlist": str(ROOT / "cells" / "dcdl.spice"), "vdd": 1.8}
    lines = sweep.deck_lines(env, "sweep", "edges.txt")
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", "\n".join(lines)))
    assert used and used <= listed
    # the schematic of the array is included only where the netlist lacks it
    assert [text for text in lines if text.startswith(".include")] == [".include header.spice",
                                                                         f".include {env['netlist']}"]
    env["netlist"] = str(ROOT / "cells" / "delay_element.spice")
    includes = [text for text in sweep.deck_lines(env, "sweep", "edges.txt") if text.startswith(".include")]
    assert includes[2:] == [f".include {ROOT / 'cells' / 'dcdl.spice'}"]
    assert ".save v(clk_dco) v(line_out)" in lines


def write_line_table(path, delays, period, window, overrun=0.0):
    """A restart deck's wrdata table: clk_ref, clk_dco and line_out for the given delays."""
    first = restart.FIRST_EDGE
    end = first + (len(delays) + 1) * window
    references = [first + k * window for k in range(len(delays) + 1)]
    clock, output = [], []
    for code, delay in enumerate(delays):
        edge = references[code + 1]
        rises = [edge + 0.85e-9 + k * period for k in range(4)]
        clock += [t for rise in rises for t in (rise, rise + period / 2)]
        entering = rises[restart.LINE_EDGE]
        output += [entering + delay, entering + delay + 1e-9 + (overrun if code == 5 else 0.0)]
    ref = trapezoid([t for r in references for t in (r, r + window / 2)], end)
    clk = trapezoid(clock, end)
    out = trapezoid(output, end)
    out = (out[0], [1.8 - v for v in out[1]])
    grid = sorted(set(ref[0]) | set(clk[0]) | set(out[0]))
    columns = on_grid([ref, clk, out], grid)
    rows = [" ".join(f"{t:.12e} {column[k]:.6e}" for column in columns) for k, t in enumerate(grid)]
    path.write_text("\n".join(rows) + "\n")


def restart_table(table, vdd):
    """The delays and periods of a restart deck's table (clk_ref, clk_dco, line_out), as the model bench reads it."""
    time, (clk_ref, clk_dco, line_out) = measure.read_table(table, 3)
    return restart.sweep_timing(time, clk_ref, clk_dco, line_out, vdd / 2)


def test_restart_reads_delays_and_periods(tmp_path):
    delays = [490e-12 + 120e-12 * k + 2e-12 * (k % 3) for k in range(16)]
    table = tmp_path / "line_edges.txt"
    write_line_table(table, delays, 1.9e-9, 9e-9)
    measured, periods = restart_table(table, 1.8)
    assert measured == pytest.approx(delays, abs=1e-13)
    assert periods == pytest.approx([1.9e-9] * 16, abs=1e-13)
    write_line_table(table, list(reversed(delays)), 2.1e-9, 10e-9)
    measured, periods = restart_table(table, 1.8)
    assert measured == pytest.approx(list(reversed(delays)), abs=1e-13)
    assert periods == pytest.approx([2.1e-9] * 16, abs=1e-13)


def test_restart_fails_on_an_overrun_or_a_garbled_table(tmp_path):
    delays = [490e-12 + 120e-12 * k for k in range(16)]
    table = tmp_path / "line_edges.txt"
    # code 5 returns 3.8 ns late, 0.16 ns before the next reference edge
    write_line_table(table, delays, 1.9e-9, 10.7e-9, overrun=3.8e-9)
    with pytest.raises(measure.MeasureError):
        restart_table(table, 1.8)
    table.write_text("0 0 0 0\n1e-9 1.8 1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        restart_table(table, 1.8)
    with pytest.raises(measure.MeasureError):
        restart_table(tmp_path / "missing.txt", 1.8)


def core_waves(delays, start=0.66e-9, period=2.2e-9, set_delay=0.6e-9, reset_delay=0.35e-9, window=13e-9,
               set_edge=restart.SET_EDGE):
    """clk_ref, clk_dco, line_out and q_hs of the core restart deck, on one grid."""
    first = restart.FIRST_EDGE
    references = [first + k * window for k in range(len(delays) + 1)]
    end = references[-1] + window
    clock, line, high = [], [], []
    for code, delay in enumerate(delays):
        edge = references[code + 1]
        rises = [edge + start + k * period for k in range(4)]
        clock += [t for rise in rises for t in (rise, rise + period / 2)]
        reset = rises[restart.LINE_EDGE] + delay
        line += [reset, reset + period / 2]
        high += [rises[set_edge] + set_delay, reset + reset_delay]
    waves = [
        trapezoid([t for r in references for t in (r, r + window / 2)], end),
        trapezoid(clock, end),
        trapezoid(line, end),
        trapezoid(high, end),
    ]
    waves[2] = (waves[2][0], [1.8 - v for v in waves[2][1]])
    grid = sorted(set(t for wave in waves for t in wave[0]))
    return grid, on_grid(waves, grid)


def test_offsets_of_set_and_reset():
    delays = [0.5e-9 + 140e-12 * k + 2e-12 * (k % 3) for k in range(16)]
    time, waves = core_waves(delays)
    rows, step = restart.set_reset_timing(time, *waves, 0.9)
    assert step == pytest.approx(140e-12, abs=0.3e-12)
    figures = restart.offsets(rows, step)
    # E_s = (0.66 + 2.2 + 0.6) / 0.14 and E_r = (0.66 + 2.2 + 0.5 + 0.35) / 0.14, both from the reference edge
    assert figures["e_set"] == pytest.approx(3.46e-9 / step, rel=1e-4)
    assert figures["e_reset"] == pytest.approx(3.71e-9 / step, rel=1e-4)
    assert figures["k_off"] == 2
    assert figures["t_set"] == pytest.approx(0.6e-9, abs=1e-13)

    # a set path longer than the reset path gives a negative offset
    time, waves = core_waves(delays, set_delay=1.1e-9)
    figures = restart.offsets(*restart.set_reset_timing(time, *waves, 0.9))
    assert figures["e_set"] == pytest.approx(3.96e-9 / step, rel=1e-4)
    assert figures["k_off"] == -2


def test_offsets_fail_on_a_set_from_the_wrong_edge_or_a_missing_reset():
    delays = [0.5e-9 + 140e-12 * k for k in range(16)]
    time, waves = core_waves(delays, set_edge=0)
    with pytest.raises(measure.MeasureError):
        restart.set_reset_timing(time, *waves, 0.9)
    time, waves = core_waves(delays)
    stuck = [1.8 if t > restart.FIRST_EDGE + 12 * 13e-9 else v for t, v in zip(time, waves[3])]
    with pytest.raises(measure.MeasureError):
        restart.set_reset_timing(time, waves[0], waves[1], waves[2], stuck, 0.9)
    rows, step = restart.set_reset_timing(time, *waves, 0.9)
    with pytest.raises(measure.MeasureError):
        restart.offsets(rows[:15], step)
