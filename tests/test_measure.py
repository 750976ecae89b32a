import math

import pytest

from rivel import measure


def square(edges, start_level, end, step=1e-12, vdd=1.8, ramp=20e-12):
    """Trapezoid waveform switching at the given times."""
    time, value = [0.0], [vdd if start_level else 0.0]
    level = start_level
    for t in edges:
        time += [t - ramp / 2, t + ramp / 2]
        value += [value[-1], 0.0 if level else vdd]
        level = not level
    time.append(end)
    value.append(value[-1])
    return time, value


def resample(waveform, t):
    """Value of a (time, value) waveform at t, linearly."""
    times, values = waveform
    for k in range(1, len(times)):
        if times[k] >= t:
            a = (t - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1
            return values[k - 1] + a * (values[k] - values[k - 1])
    return values[-1]


def test_linearity_of_an_ideal_line():
    delays = [200e-12 + 120e-12 * k for k in range(16)]
    step, inl, dnl = measure.line_linearity(delays)
    assert step == pytest.approx(120e-12, rel=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


def test_linearity_finds_a_bowed_line_and_a_short_step():
    delays = [100e-12 * k + 2e-12 * (k - 7.5) ** 2 for k in range(16)]
    step, inl, dnl = measure.line_linearity(delays)
    assert step == pytest.approx(100e-12, rel=1e-9)
    # fit residual of a parabola of 2 ps per code squared, at the ends
    assert inl == pytest.approx((2 * 7.5**2 - 2 * 21.25) / 100, rel=1e-6)
    short = [100e-12 * k for k in range(16)]
    short[9] -= 60e-12
    _, _, dnl = measure.line_linearity(short)
    assert -0.7 < dnl < -0.55


def test_linearity_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.line_linearity([1e-10, 2e-10])
    with pytest.raises(measure.MeasureError):
        measure.line_linearity([1e-10, float("nan"), 3e-10])
    with pytest.raises(measure.MeasureError):
        measure.line_linearity([3e-10, 2e-10, 1e-10])
    with pytest.raises(measure.MeasureError):
        measure.line_linearity([1e-10, None, 3e-10])


def test_on_time_of_known_pulses_and_worst_error():
    period = 100e-9
    sets = [0.0, period, 2 * period]
    widths = [10e-9, 50e-9, 90e-9]
    edges = []
    for s, w in zip(sets, widths):
        edges += [s + 1e-9, s + 1e-9 + w]
    time, value = square(edges, False, 3 * period)
    measured = measure.on_times(time, value, 0.9, sets, period)
    assert measured == pytest.approx(widths, abs=1e-12)
    # a swapped edge or a halved width is far outside a 1.5 ns limit
    error, index = measure.worst_error(measured, [10e-9, 50e-9, 45e-9])
    assert error == pytest.approx(45e-9, abs=1e-12) and index == 2
    error, index = measure.worst_error([10e-9, 52e-9, 89e-9], [10e-9, 50e-9, 90e-9])
    assert error == pytest.approx(2e-9) and index == 1
    error, index = measure.worst_error([10e-9, 51e-9, 87e-9], [10e-9, 50e-9, 90e-9])
    assert error == pytest.approx(3e-9) and index == 2


def test_on_time_fails_without_a_pulse():
    time, value = square([1e-9, 11e-9], False, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.on_times(time, value, 0.9, [0.0, 100e-9], 100e-9)


def test_runts_of_either_polarity():
    # a 0.4 ns high glitch, then a 0.3 ns low dip inside a long pulse
    edges = [10e-9, 10.4e-9, 20e-9, 30e-9, 30.3e-9, 40e-9]
    time, value = square(edges, False, 50e-9)
    found = measure.runts(time, value, 0.9, 1e-9)
    assert len(found) == 2
    assert found[0][2] == 1 and found[0][1] - found[0][0] == pytest.approx(0.4e-9, abs=1e-12)
    assert found[1][2] == -1 and found[1][1] - found[1][0] == pytest.approx(0.3e-9, abs=1e-12)
    clean = square([10e-9, 20e-9], False, 50e-9)
    assert measure.runts(*clean, 0.9, 1e-9) == []


def test_output_runts_after_a_start_from_either_wave_in_time_order():
    # a 0.4 ns glitch at 10 ns on the first wave, a 0.3 ns one at 5 ns and one at 30 ns on the second
    time = [k * 10e-12 for k in range(5001)]
    first = [1.8 if 10e-9 <= t < 10.4e-9 else 0.0 for t in time]
    second = [1.8 if 5e-9 <= t < 5.3e-9 or 30e-9 <= t < 30.3e-9 else 0.0 for t in time]
    found = measure.output_runts(time, (first, second), 0.9, 1e-9, 8e-9)
    assert [round(runt[0] * 1e9) for runt in found] == [10, 30]
    found = measure.output_runts(time, (second, first), 0.9, 1e-9, 0.0)
    assert [round(runt[0] * 1e9) for runt in found] == [5, 10, 30]
    assert measure.output_runts(time, (first, second), 0.9, 1e-9, 40e-9) == []


def test_dead_time_both_orders_and_overlap():
    high_side = square([10e-9, 20e-9], False, 40e-9)
    low_side = square([9.5e-9, 20.8e-9], True, 40e-9)
    # resample the low side on the high side's time grid
    def sample(tv, t):
        times, values = tv
        for k in range(1, len(times)):
            if times[k] >= t:
                a = (t - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1
                return values[k - 1] + a * (values[k] - values[k - 1])
        return values[-1]
    grid = [k * 10e-12 for k in range(4001)]
    hs = [sample(high_side, t) for t in grid]
    ls = [sample(low_side, t) for t in grid]
    assert measure.dead_time(grid, hs, ls, 0.9) == pytest.approx(0.5e-9, abs=2e-12)
    assert measure.dead_time(grid, ls, hs, 0.9) == pytest.approx(0.5e-9, abs=2e-12)
    # turn-off gap of 0.8 ns against turn-on gap of 0.5 ns: the least is picked either way
    low_side = square([9.2e-9, 20.5e-9], True, 40e-9)
    ls = [sample(low_side, t) for t in grid]
    assert measure.dead_time(grid, hs, ls, 0.9) == pytest.approx(0.5e-9, abs=2e-12)
    low_side = square([9.5e-9, 20.8e-9], True, 40e-9)
    ls = [sample(low_side, t) for t in grid]
    assert measure.dead_time(grid, ls, hs, 0.9) == pytest.approx(0.5e-9, abs=2e-12)
    # the low side falls 0.3 ns after the high side rises
    low_side = square([10.3e-9, 20.8e-9], True, 40e-9)
    ls = [sample(low_side, t) for t in grid]
    assert measure.dead_time(grid, hs, ls, 0.9) == pytest.approx(-0.3e-9, abs=2e-12)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 0.0 0.0 1.8\n 1e-9 1.8 1e-9 0.0\n")
    time, values = measure.read_table(good, 2)
    assert time == [0.0, 1e-9] and values == [[0.0, 1.8], [1.8, 0.0]]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.0 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, 2)
    text = tmp_path / "text.txt"
    text.write_text(" 0.0 abc 0.0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(text, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(empty, 2)


def test_time_high_of_either_output():
    grid = [k * 0.1e-9 for k in range(1001)]
    first = [1.8 if 10e-9 <= t < 13e-9 else 0.0 for t in grid]
    second = [1.8 if 50e-9 <= t < 51e-9 else 0.0 for t in grid]
    quiet = [0.0 for _ in grid]
    assert measure.time_high(grid, [quiet, quiet], 0.9, 0, 100e-9) == 0.0
    assert measure.time_high(grid, [first, quiet], 0.9, 0, 100e-9) == pytest.approx(3e-9, abs=0.11e-9)
    assert measure.time_high(grid, [quiet, second], 0.9, 0, 100e-9) == pytest.approx(1e-9, abs=0.11e-9)
    both = measure.time_high(grid, [first, second], 0.9, 0, 100e-9)
    assert both == pytest.approx(4e-9, abs=0.2e-9)
    assert measure.time_high(grid, [first, second], 0.9, 20e-9, 100e-9) == pytest.approx(1e-9, abs=0.11e-9)


def test_time_high_rejects_a_short_record():
    grid = [k * 1e-9 for k in range(11)]
    with pytest.raises(measure.MeasureError):
        measure.time_high(grid, [[0.0] * 11], 0.9, 0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_high(grid, [[0.0] * 10], 0.9, 0, 5e-9)


def test_edge_delay_counts_trigger_edges_and_takes_the_next_target_fall():
    clock = square([1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9], False, 10e-9)
    line = square([3.4e-9, 4.4e-9], True, 10e-9)
    grid = [k * 10e-12 for k in range(1001)]

    def sample(tv, t):
        times, values = tv
        for k in range(1, len(times)):
            if times[k] >= t:
                a = (t - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1
                return values[k - 1] + a * (values[k] - values[k - 1])
        return values[-1]

    clk = [sample(clock, t) for t in grid]
    out = [sample(line, t) for t in grid]
    assert measure.edge_delay(grid, clk, out, 0.9, 0.5e-9, 2) == pytest.approx(0.4e-9, abs=2e-12)
    assert measure.edge_delay(grid, clk, out, 0.9, 0.5e-9, 1) == pytest.approx(2.4e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(grid, clk, out, 0.9, 0.5e-9, 4)
    with pytest.raises(measure.MeasureError):
        measure.edge_delay(grid, clk, out, 0.9, 5.5e-9, 1)


def test_edge_period():
    time, wave = square([1e-9, 1.9e-9, 2.9e-9, 3.9e-9], False, 10e-9)
    assert measure.edge_period(time, wave, 0.9, 0.5e-9) == pytest.approx(1.9e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_period(time, wave, 0.9, 2e-9)


def test_lost_pulses_counts_periods_with_no_rising_edge():
    period = 100e-9
    sets = [0.5e-9 + k * period for k in range(4)]
    # the first pulse runs past the second set edge, so the second period has no pulse of its own
    time, value = square([1e-9, 101e-9, 201e-9, 280e-9, 301e-9, 380e-9], False, 410e-9)
    assert measure.lost_pulses(time, value, 0.9, sets, period) == 1
    time, value = square([1e-9, 90e-9, 101e-9, 190e-9, 201e-9, 290e-9, 301e-9, 390e-9], False, 410e-9)
    assert measure.lost_pulses(time, value, 0.9, sets, period) == 0
    time, value = square([1e-9, 290e-9], False, 410e-9)
    assert measure.lost_pulses(time, value, 0.9, sets, period) == 3


def test_lost_pulses_rejects_a_short_record():
    time, value = square([1e-9, 90e-9], False, 300e-9)
    with pytest.raises(measure.MeasureError):
        measure.lost_pulses(time, value, 0.9, [0.5e-9, 100.5e-9, 200.5e-9], 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.lost_pulses(time, value, 0.9, [], 100e-9)


def fixed_switch(times):
    def switch(net, start, end, direction):
        if (net, direction) not in times:
            raise measure.MeasureError(f"{net} does not switch")
        return start + times[(net, direction)]

    return switch


def test_race_margins_of_a_code_step_down_and_up():
    # code 0 to 2: element 0 turns to pass while element 1 leaves post-turn
    down = fixed_switch({("t0", -1): 3e-10, ("s0", -1): 1e-10, ("s1", -1): 0.5e-10})
    worst = measure.race_margins([0, 2], [10e-9], 5e-9, down, 0.1e-10)
    assert worst["4.4.7"] == pytest.approx(2.2e-10)
    assert worst["4.4.8"] == pytest.approx(0.5e-10)
    assert worst["4.4.6"] == math.inf and worst["4.4.9"] == math.inf
    late = fixed_switch({("t0", -1): 3e-10, ("s0", -1): 1e-10, ("s1", -1): 1.5e-10})
    assert measure.race_margins([0, 2], [10e-9], 5e-9, late, 0.1e-10)["4.4.8"] == pytest.approx(-0.5e-10)
    # code 2 to 0: element 0 turns, element 1 goes to post-turn
    up = fixed_switch({("t0", 1): 0.5e-10, ("s0", 1): 2e-10, ("s1", 1): 1.5e-10})
    worst = measure.race_margins([2, 0], [10e-9], 5e-9, up, 0.1e-10)
    assert worst["4.4.6"] == pytest.approx(1.5e-10)
    assert worst["4.4.9"] == pytest.approx(-0.5e-10 + 0.2e-10)


def test_race_margins_need_every_switch_and_an_edge_per_change():
    missing = fixed_switch({("t0", -1): 3e-10, ("s0", -1): 1e-10})
    with pytest.raises(measure.MeasureError):
        measure.race_margins([0, 2], [10e-9], 5e-9, missing, 0.1e-10)
    with pytest.raises(measure.MeasureError):
        measure.race_margins([0, 2, 3], [10e-9], 5e-9, missing, 0.1e-10)
    with pytest.raises(measure.MeasureError):
        measure.element_states(16)


def test_switch_time_finds_the_edge_of_the_asked_direction():
    time, value = square([2e-9, 4e-9], False, 10e-9)
    assert measure.switch_time(time, value, 0.9, 0, 10e-9, -1) == pytest.approx(4e-9)
    assert measure.switch_time(time, value, 0.9, 3e-9, 10e-9, -1) == pytest.approx(4e-9)
    with pytest.raises(measure.MeasureError):
        measure.switch_time(time, value, 0.9, 5e-9, 10e-9, 1)


def test_worst_excursion_of_a_dip_inside_the_window_only():
    time = [0, 1e-9, 2e-9, 3e-9, 4e-9]
    value = [1.8, 1.8, 1.1, 1.7, 0.2]
    assert measure.worst_excursion(time, value, 1.8, 0, 3e-9) == pytest.approx(0.7)
    assert measure.worst_excursion(time, value, 1.8, 0, 4e-9) == pytest.approx(1.6)
    assert measure.worst_excursion(time, value, 0.0, 0, 1e-9) == pytest.approx(1.8)
    with pytest.raises(measure.MeasureError):
        measure.worst_excursion(time, value, 1.8, 5e-9, 6e-9)


def test_peak_of_either_wave_inside_the_window():
    time = [0, 1e-9, 2e-9, 3e-9]
    first, second = [0.0, 0.3, 0.1, 1.8], [0.0, 0.1, 0.4, 0.0]
    assert measure.peak(time, [first, second], 0, 2e-9) == pytest.approx(0.4)
    assert measure.peak(time, [second, first], 0, 1.5e-9) == pytest.approx(0.3)
    assert measure.peak(time, [first, second], 0, 3e-9) == pytest.approx(1.8)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, [first[:3]], 0, 3e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, [first], 4e-9, 5e-9)


def test_rising_edges():
    time, wave = square([1e-9, 2e-9, 3e-9, 4e-9], False, 5e-9)
    assert measure.rising_edges(time, wave, 0.9) == pytest.approx([1e-9, 3e-9], abs=1e-12)
    assert measure.rising_edges(time, [0.0] * len(time), 0.9) == []


def test_idle_margin_takes_the_least_quiet_window():
    # windows from 0, 10 and 20 ns to 30 ns; the last edges come at 6, 17 and 22 ns
    clock = square([1e-9, 2e-9, 11e-9, 12e-9, 21e-9, 22e-9], False, 30e-9)
    line = square([4e-9, 6e-9, 15e-9, 17e-9], True, 30e-9)
    grid = [k * 10e-12 for k in range(3001)]
    clk = [resample(clock, t) for t in grid]
    out = [resample(line, t) for t in grid]
    starts = [0.0, 10e-9, 20e-9]
    assert measure.idle_margin(grid, [clk, out], 0.9, starts, 30e-9) == pytest.approx(3e-9, abs=2e-12)
    assert measure.idle_margin(grid, [out, clk], 0.9, starts, 30e-9) == pytest.approx(3e-9, abs=2e-12)
    assert measure.idle_margin(grid, [clk], 0.9, starts, 30e-9) == pytest.approx(8e-9, abs=2e-12)
    # an edge 0.5 ns before the next window
    late = square([4e-9, 9.5e-9], True, 30e-9)
    out = [resample(late, t) for t in grid]
    assert measure.idle_margin(grid, [clk, out], 0.9, starts, 30e-9) == pytest.approx(0.5e-9, abs=2e-12)


def test_idle_margin_rejects_a_short_record_and_bad_windows():
    grid = [k * 10e-12 for k in range(1001)]
    flat = [0.0] * len(grid)
    with pytest.raises(measure.MeasureError):
        measure.idle_margin(grid, [flat], 0.9, [0.0, 5e-9], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.idle_margin(grid, [flat], 0.9, [5e-9, 2e-9], 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.idle_margin(grid, [flat], 0.9, [], 10e-9)
    assert measure.idle_margin(grid, [flat], 0.9, [0.0, 4e-9], 10e-9) == pytest.approx(4e-9)


def test_train_follows_pulses_across_reference_edges():
    # the second pulse rises late in its period and ends after the next reference edge
    edges = [5e-9, 15e-9, 180e-9, 230e-9, 305e-9, 355e-9, 420e-9]
    time, value = square(edges, False, 430e-9)
    found = measure.train(time, value, 0.9, 100e-9, 2)
    assert [rise for rise, _ in found] == pytest.approx([180e-9, 305e-9], abs=1e-12)
    assert [fall - rise for rise, fall in found] == pytest.approx([50e-9, 50e-9], abs=1e-12)
    # the pulse that rises at 420 ns is cut by the record's end
    with pytest.raises(measure.MeasureError):
        measure.train(time, value, 0.9, 100e-9, 3)
    assert measure.train(time, value, 0.9, 0.0, 1) == [pytest.approx((5e-9, 15e-9), abs=1e-12)]


def test_spanning_counts_pulses_high_across_an_edge():
    found = [(10e-9, 60e-9), (95e-9, 140e-9), (190e-9, 200e-9), (250e-9, 310e-9)]
    assert measure.spanning(found, [100e-9, 200e-9, 300e-9]) == 2
    assert measure.spanning(list(reversed(found)), [100e-9, 200e-9, 300e-9]) == 2
    assert measure.spanning(found, []) == 0


def test_interval_error_picks_the_worst_in_either_order():
    error, index = measure.interval_error([10e-9, 110e-9, 212e-9, 311e-9], 100e-9)
    assert error == pytest.approx(2e-9, abs=1e-15) and index == 2
    error, index = measure.interval_error([10e-9, 107e-9, 208e-9, 309e-9], 100e-9)
    assert error == pytest.approx(3e-9, abs=1e-15) and index == 1
    # a set that came a period late reads as the period's error, not as half of it
    error, _ = measure.interval_error([10e-9, 210e-9], 100e-9)
    assert error == pytest.approx(100e-9, abs=1e-15)


def test_interval_error_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.interval_error([10e-9], 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.interval_error([110e-9, 10e-9], 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.interval_error([], 100e-9)
