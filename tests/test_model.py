import sys
from pathlib import Path

import pytest

from rivel import deck, measure, model, restart
from test_line_benches import on_grid, trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_record  # noqa: E402

WINDOW = 9e-9
START, PERIOD, SET, RESET = 0.66e-9, 2.25e-9, 0.73e-9, 0.35e-9
DEAD_ON, DEAD_OFF = 0.30e-9, 0.42e-9


def core_record(delays, late_reset=None):
    """clk_ref, clk_dco, line_out, q_hs and q_ls of the model bench's deck for the given line delays.

    late_reset moves the reset of that code's q_hs before its line output.
    """
    first = restart.FIRST_EDGE
    references = [first + k * WINDOW for k in range(len(delays) + 1)]
    end = references[-1] + WINDOW
    clock, line, high, low = [], [], [], []
    for code, delay in enumerate(delays):
        edge = references[code + 1]
        rises = [edge + START + k * PERIOD for k in range(3)]
        clock += [t for rise in rises for t in (rise, rise + PERIOD / 2)]
        reset = rises[1] + delay
        line += [reset, reset + 1e-9]
        fall = reset + RESET if code != late_reset else reset - 0.1e-9
        high += [edge + SET, fall]
        low += [edge + SET - DEAD_ON, fall + DEAD_OFF]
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
        assert row["period"] == pytest.approx(PERIOD, abs=1e-13)
        assert row["delay"] == pytest.approx(delay, abs=1e-13)
        assert row["set"] == pytest.approx(SET, abs=1e-13)
        assert row["reset"] == pytest.approx(RESET, abs=1e-13)
        assert row["dead_on"] == pytest.approx(DEAD_ON, abs=1e-13)
        assert row["dead_off"] == pytest.approx(DEAD_OFF, abs=1e-13)
        assert row["on_time"] == pytest.approx(START + PERIOD + delay + RESET - SET, abs=1e-13)

    values = model.parameters(rows)
    assert values["T_R"] == pytest.approx(140e-12, abs=0.5e-12)
    assert values["T_LINE"] == pytest.approx(delays[0], abs=1e-13)
    assert values["T_DCO"] == pytest.approx(PERIOD, abs=1e-13)
    assert values["T_START"] == pytest.approx(START, abs=1e-13)
    assert values["T_SET"] == pytest.approx(SET, abs=1e-13)
    assert values["T_RESET"] == pytest.approx(RESET, abs=1e-13)
    assert values["T_DEAD"] == pytest.approx((DEAD_ON + DEAD_OFF) / 2, abs=1e-13)


def test_core_timing_fails_on_a_reset_before_the_line_or_a_missing_edge():
    delays = [0.49e-9 + 140e-12 * k for k in range(16)]
    time, waves = core_record(delays, late_reset=6)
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
        "set 350000.000 64 0 0 fffd",
        "q_hs 350730.000 1",
        "q_hs 353660.000 0",
        "set 450000.000 0 0 0 fffd",
        "set 550000.000 1500 710 44 fff4",
        "q_hs 550730.000 1",
        "q_hs 623940.500 0",
        "done",
    ])
    sets, changes = model.read_run(text)
    assert [s[1:] for s in sets] == [(64, 0, 0, 0xfffd), (0, 0, 0, 0xfffd), (1500, 710, 44, 0xfff4)]
    assert sets[2][0] == pytest.approx(550e-9)
    found = model.widths(changes, [s[0] for s in sets], deck.T_CLK)
    assert found == pytest.approx([2.93e-9, 0.0, 73.2105e-9], abs=1e-15)

    for broken in (text.replace("done", ""), text.replace("q_hs 353", "q_hs 353 x"),
                   text.replace("623940.500 0", "623940.500 x"), text.replace("set 450000.000 0", "set 450000.000")):
        with pytest.raises(measure.MeasureError):
            model.read_run(broken)
    with pytest.raises(measure.MeasureError):
        model.widths(changes[:-1], [s[0] for s in sets], deck.T_CLK)


def test_t_code_matches_the_sweep_bits():
    assert model.t_code(0) == 0xfffd
    assert model.t_code(3) == 0xffe8
    assert model.t_code(15) == 0x8000


VALUES = {"T_R": 140e-12, "T_DCO": 2.25e-9, "T_START": 0.66e-9, "T_LINE": 0.41e-9, "T_SET": 0.74e-9,
          "T_RESET": 0.35e-9, "T_DEAD": 0.36e-9}


def formula(fine):
    return (VALUES["T_START"] + VALUES["T_DCO"] + VALUES["T_LINE"] + fine * VALUES["T_R"] + VALUES["T_RESET"]
            - VALUES["T_SET"])


def test_model_follows_the_on_time_equation_over_the_fine_codes(tmp_path):
    on_times = [formula(fine) for fine in range(16)]
    error, _, found = model.fine_sweep_error(tmp_path, VALUES, 711, on_times)
    assert found == pytest.approx(on_times, abs=1e-12)
    assert error < 0.01

    # two codes off by unequal amounts, in both orders
    moved = list(on_times)
    moved[9] += 2 * VALUES["T_R"]
    moved[3] -= 1.5 * VALUES["T_R"]
    error, code, _ = model.fine_sweep_error(tmp_path, VALUES, 711, moved)
    assert error == pytest.approx(2.0, abs=0.01) and code == 9
    moved[9] -= 2 * VALUES["T_R"]
    moved[12] += 1.2 * VALUES["T_R"]
    error, code, _ = model.fine_sweep_error(tmp_path, VALUES, 711, moved)
    assert error == pytest.approx(1.5, abs=0.01) and code == 3

    with pytest.raises(measure.MeasureError):
        model.fine_sweep_error(tmp_path, VALUES, 711, on_times[:15])


def test_duty_record_against_the_programmed_on_time(tmp_path):
    record = model.duty_record(tmp_path, VALUES, 711)
    assert [entry[0] for entry in record] == list(range(2048))
    by_duty = {entry[0]: entry for entry in record}
    assert by_duty[0][2] == 0.0 and by_duty[0][4] == 0.0
    # at 50 % the step count is 1024 * 711 / 2048 less the offset, coarse and fine together
    duty, steps, on_time, programmed, error = by_duty[1024]
    assert steps == (1024 * 711 + 1024) // 2048 - deck.k_off()
    expected = formula(steps % 16) + (steps // 16) * VALUES["T_DCO"]
    assert on_time == pytest.approx(expected, abs=1e-12)
    assert programmed == pytest.approx(50e-9) and error == pytest.approx(expected - 50e-9, abs=1e-12)


def test_record_summary_picks_the_largest_magnitude_either_way():
    record = [(0, 0, 0.0, 0.0, 0.0), (1, 0, 3.1e-9, 0.05e-9, 3.05e-9), (1024, 334, 50.1e-9, 50e-9, 0.1e-9),
              (2047, 658, 95.5e-9, 99.95e-9, -4.45e-9)]
    worst, failures = model.record_summary(record, 1.5e-9)
    assert worst[0] == 2047 and failures == [1, 2047]
    flipped = [(d, s, o, p, -e) for d, s, o, p, e in record]
    flipped[1] = (1, 0, 5e-9, 0.05e-9, 4.95e-9)
    worst, failures = model.record_summary(flipped, 1.5e-9)
    assert worst[0] == 1 and failures == [1, 2047]
    with pytest.raises(measure.MeasureError):
        model.record_summary([], 1.5e-9)


def test_failures_print_as_runs_of_duty_codes():
    assert model_record.ranges([1, 2, 3, 7, 2045, 2046, 2047]) == "1-3, 7, 2045-2047"
    assert model_record.ranges([5]) == "5"
    assert model_record.ranges([]) == "none"
