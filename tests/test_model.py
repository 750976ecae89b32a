import sys
from pathlib import Path

import pytest

from rivel import deck, measure, model, restart
from test_line_benches import on_grid, trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_record  # noqa: E402

WINDOW = 12e-9
START, FIRST_PERIOD, PERIOD, SET, RESET = 0.66e-9, 2.31e-9, 2.25e-9, 0.9e-9, 0.35e-9
DEAD_ON, DEAD_OFF = 0.30e-9, 0.42e-9


def core_record(delays, late_reset=None, set_edge=restart.SET_EDGE):
    """clk_ref, clk_dco, line_out, q_hs and q_ls of the model bench's deck for the given line delays.

    Edge 0 comes START after the reference edge, edge 1 FIRST_PERIOD later and the rest PERIOD apart; edge 2
    enters the line. late_reset moves the reset of that code's q_hs before its line output.
    """
    first = restart.FIRST_EDGE
    references = [first + k * WINDOW for k in range(len(delays) + 1)]
    end = references[-1] + WINDOW
    clock, line, high, low = [], [], [], []
    for code, delay in enumerate(delays):
        edge = references[code + 1]
        rises = [edge + START] + [edge + START + FIRST_PERIOD + k * PERIOD for k in range(3)]
        clock += [t for rise in rises for t in (rise, rise + PERIOD / 2)]
        reset = rises[2] + delay
        line += [reset, reset + 1e-9]
        fall = reset + RESET if code != late_reset else reset - 0.1e-9
        high += [rises[set_edge] + SET, fall]
        low += [rises[set_edge] + SET - DEAD_ON, fall + DEAD_OFF]
    waves = [
        trapezoid([t for r in references for t in (r, r + WINDOW / 2)], end),
        trapezoid(clock, end),
        trapezoid(line, end),
        trapezoid(high, end),
        trapezoid(low, end),
    ]
    # the line output and q_ls idle high
    for index in (2, 4):
        waves[index] = (waves[index][0], [1.8 - v for v in waves[index][1]])
    grid = sorted(set(t for wave in waves for t in wave[0]))
    return grid, on_grid(waves, grid)


def test_core_timing_reads_each_edge():
    delays = [0.49e-9 + 140e-12 * k + 3e-12 * (k % 3) for k in range(16)]
    time, waves = core_record(delays)
    rows = model.core_timing(time, *waves, 0.9)
    assert len(rows) == 16
    for row, delay in zip(rows, delays):
        assert row["start"] == pytest.approx(START, abs=1e-13)
        assert row["first_period"] == pytest.approx(FIRST_PERIOD, abs=1e-13)
        assert row["period"] == pytest.approx(PERIOD, abs=1e-13)
        assert row["delay"] == pytest.approx(delay, abs=1e-13)
        assert row["set"] == pytest.approx(SET, abs=1e-13)
        assert row["reset"] == pytest.approx(RESET, abs=1e-13)
        assert row["dead_on"] == pytest.approx(DEAD_ON, abs=1e-13)
        assert row["dead_off"] == pytest.approx(DEAD_OFF, abs=1e-13)
        assert row["on_time"] == pytest.approx(PERIOD + delay + RESET - SET, abs=1e-13)

    values = model.parameters(rows)
    assert values["T_R"] == pytest.approx(140e-12, abs=0.5e-12)
    assert values["T_LINE"] == pytest.approx(delays[0], abs=1e-13)
    assert values["T_DCO"] == pytest.approx(PERIOD, abs=1e-13)
    assert values["T_SET"] == pytest.approx(SET, abs=1e-13)
    assert values["T_RESET"] == pytest.approx(RESET, abs=1e-13)
    assert values["T_DEAD"] == pytest.approx((DEAD_ON + DEAD_OFF) / 2, abs=1e-13)
    # the model's first edge falls where the deck's edge 1 falls less one steady period
    assert values["T_START"] == pytest.approx(START + FIRST_PERIOD - PERIOD, abs=1e-13)


def test_core_timing_fails_on_a_reset_before_the_line_a_set_on_the_wrong_edge_or_a_missing_edge():
    delays = [0.49e-9 + 140e-12 * k for k in range(16)]
    time, waves = core_record(delays, late_reset=6)
    with pytest.raises(measure.MeasureError):
        model.core_timing(time, *waves, 0.9)
    time, waves = core_record(delays, set_edge=0)
    with pytest.raises(measure.MeasureError):
        model.core_timing(time, *waves, 0.9)
    time, waves = core_record(delays)
    stuck = [1.8 if t > restart.FIRST_EDGE + 12 * WINDOW else v for t, v in zip(time, waves[3])]
    with pytest.raises(measure.MeasureError):
        model.core_timing(time, waves[0], waves[1], waves[2], stuck, waves[4], 0.9)
    with pytest.raises(measure.MeasureError):
        model.parameters(model.core_timing(time, *waves, 0.9)[:15])


def test_word_from_the_period():
    assert deck.word(2.249e-9) == 711
    assert deck.word(1.665e-9) == 961
    assert deck.word(2.249e-9, 1.12) == 797
    with pytest.raises(measure.MeasureError):
        deck.word(0.5e-9)


def test_read_run_and_widths():
    text = "\n".join([
        "q_hs 350730.000 1",
        "q_hs 353660.000 0",
        "period 350000.000 64 1 2 fffd",
        "period 450000.000 0 -1 -1 fffd",
        "q_hs 590730.000 1",
        "period 550000.000 1500 19 -1 fff4",
        "q_hs 623940.500 0",
        "period 650000.000 1500 -1 3 ffe8",
        "done",
    ])
    periods, changes = model.read_run(text)
    assert [p[1:] for p in periods] == [(64, 1, 2, 0xfffd), (0, -1, -1, 0xfffd), (1500, 19, -1, 0xfff4),
                                        (1500, -1, 3, 0xffe8)]
    assert periods[2][0] == pytest.approx(550e-9)
    found = model.widths(changes, [p[0] for p in periods], deck.T_CLK)
    # the third pulse rises in its own period and ends in the next
    assert found == pytest.approx([2.93e-9, 0.0, 33.2105e-9, 0.0], abs=1e-15)

    for broken in (text.replace("done", ""), text.replace("q_hs 353", "q_hs 353 x"),
                   text.replace("623940.500 0", "623940.500 x"), text.replace("period 450000.000 0", "period 450000.000"),
                   text.replace("ffe8", "ffg8")):
        with pytest.raises(measure.MeasureError):
            model.read_run(broken)
    with pytest.raises(measure.MeasureError):
        model.widths(changes[:-1], [p[0] for p in periods], deck.T_CLK)
    with pytest.raises(measure.MeasureError):
        model.read_run("done\n")


def test_t_code_matches_the_sweep_bits():
    assert model.t_code(0) == 0xfffd
    assert model.t_code(3) == 0xffe8
    assert model.t_code(15) == 0x8000
    assert [model.fine_code(model.t_code(fine)) for fine in range(16)] == list(range(16))
    with pytest.raises(measure.MeasureError):
        model.fine_code(0xffff)


def test_placement_from_the_gates_edges():
    periods = [
        (0.0, 300, 1, 3, model.t_code(5)),
        (1e-7, 1900, 40, -1, model.t_code(0)),
        (2e-7, 1900, 41, 5, model.t_code(9)),
        (3e-7, 0, -1, -1, model.t_code(0)),
    ]
    # set on code 0, reset at coarse 2, fine 5 in the same period
    assert model.placement(periods, 0, 711, 0) == (0, 37, False, 37)
    assert model.placement(periods, 0, 711, -2) == (0, 37, False, 35)
    # set on code 39, reset at coarse 4, fine 9 in the next period
    assert model.placement(periods, 1, 711, 1) == (39, 73, True, 73 - 16 * 39 + 1 + 711)
    assert model.placement(periods, 3, 711, 0) is None

    for bad in ((0.0, 300, 2, 2, model.t_code(1)), (0.0, 300, -2, 3, model.t_code(1)),
                (0.0, 300, 1, -2, model.t_code(1)), (0.0, 300, 0, 3, model.t_code(1)),
                (0.0, 300, 1, 3, 0x1234)):
        with pytest.raises(measure.MeasureError):
            model.placement([bad, periods[3]], 0, 711, 0)
    # a crossing set whose next period enters no line
    with pytest.raises(measure.MeasureError):
        model.placement(periods[1:2] + periods[3:], 0, 711, 0)
    with pytest.raises(measure.MeasureError):
        model.placement(periods[1:2], 0, 711, 0)


def test_sweep_duty_asks_for_the_deck_codes():
    for word in (333, 711, 2000):
        for fine in (0, 7, 15):
            for k_off in (-3, 0, 2):
                duty = model.sweep_duty(word, fine, k_off)
                assert (duty * word + 1024) // 2048 == 16 + fine + k_off
    with pytest.raises(measure.MeasureError):
        model.sweep_duty(10, 15, 0)


VALUES = {"T_R": 140e-12, "T_DCO": 2.25e-9, "T_START": 0.66e-9, "T_LINE": 0.61e-9, "T_SET": 0.9e-9,
          "T_RESET": 0.35e-9, "T_DEAD": 0.36e-9}


def formula(coarse, fine):
    """The model's on-time for a set on code 0 and a reset at coarse and fine in the same period."""
    return coarse * VALUES["T_DCO"] + VALUES["T_LINE"] + fine * VALUES["T_R"] + VALUES["T_RESET"] - VALUES["T_SET"]


def test_model_follows_the_on_time_equation_over_the_fine_codes(tmp_path):
    k_off = deck.k_off()
    on_times = [formula(1, fine) for fine in range(16)]
    error, _, found = model.fine_sweep_error(tmp_path, VALUES, 711, on_times, k_off)
    assert found == pytest.approx(on_times, abs=1e-12)
    assert error < 0.01

    # two codes off by unequal amounts, in both orders
    moved = list(on_times)
    moved[9] += 2 * VALUES["T_R"]
    moved[3] -= 1.5 * VALUES["T_R"]
    error, code, _ = model.fine_sweep_error(tmp_path, VALUES, 711, moved, k_off)
    assert error == pytest.approx(2.0, abs=0.01) and code == 9
    moved[9] -= 2 * VALUES["T_R"]
    moved[12] += 1.2 * VALUES["T_R"]
    error, code, _ = model.fine_sweep_error(tmp_path, VALUES, 711, moved, k_off)
    assert error == pytest.approx(1.5, abs=0.01) and code == 3

    with pytest.raises(measure.MeasureError):
        model.fine_sweep_error(tmp_path, VALUES, 711, on_times[:15], k_off)
    # the logic's own offset moves every reset code, so the run must not match the deck's codes
    with pytest.raises(measure.MeasureError):
        model.fine_sweep_error(tmp_path, VALUES, 711, on_times, k_off + 3)


def test_duty_record_against_the_programmed_on_time(tmp_path):
    k_off = deck.k_off()
    record = model.duty_record(tmp_path, VALUES, 711, k_off)
    assert [entry["duty"] for entry in record] == list(range(2048))
    assert record[0]["set_code"] is None and record[0]["ontime"] == 0.0 and record[0]["error"] == 0.0
    # at 50 % the on-time is 1024 * 711 / 2048 steps, placed as a set on code 0 and one reset code
    entry = record[1024]
    steps = (1024 * 711 + 1024) // 2048
    assert (entry["set_code"], entry["crossing"], entry["on_steps"]) == (0, False, steps)
    assert entry["reset_code"] == steps - k_off
    expected = formula(entry["reset_code"] // 16, entry["reset_code"] % 16)
    assert entry["ontime"] == pytest.approx(expected, abs=1e-12)
    assert entry["programmed"] == pytest.approx(50e-9)
    assert entry["error"] == pytest.approx(expected - 50e-9, abs=1e-12)


def test_record_summary_picks_the_largest_magnitude_either_way():
    errors = {0: 0.0, 1: 3.05e-9, 1024: 0.1e-9, 2047: -4.45e-9}
    record = [{"duty": duty, "error": error} for duty, error in errors.items()]
    worst, failures = model.record_summary(record, 1.5e-9)
    assert worst["duty"] == 2047 and failures == [1, 2047]
    flipped = [{"duty": duty, "error": -error} for duty, error in errors.items()]
    flipped[1]["error"] = 4.95e-9
    worst, failures = model.record_summary(flipped, 1.5e-9)
    assert worst["duty"] == 1 and failures == [1, 2047]
    with pytest.raises(measure.MeasureError):
        model.record_summary([], 1.5e-9)


def test_failures_print_as_runs_of_duty_codes():
    assert model_record.ranges([1, 2, 3, 7, 2045, 2046, 2047]) == "1-3, 7, 2045-2047"
    assert model_record.ranges([5]) == "5"
    assert model_record.ranges([]) == "none"
