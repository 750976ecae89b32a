"""Measurements of the RIVEL benches: line linearity, output pulses, on-time and runts."""

import math


class MeasureError(ValueError):
    """The waveform or table cannot give the figure asked for."""


def read_table(path, columns):
    """Read an ngspice wrdata file of (time, value) column pairs into one time list and value lists."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path}: empty")
    width = 2 * columns
    time, values = [], [[] for _ in range(columns)]
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{number}: not a number")
        if time and row[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        time.append(row[0])
        for k in range(columns):
            values[k].append(row[2 * k + 1])
    return time, values


def crossings(time, value, level):
    """Times where value crosses level, as (time, +1 rising or -1 falling), interpolated linearly."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("waveform needs at least two points and one value per time")
    found = []
    for k in range(1, len(time)):
        a, b = value[k - 1] - level, value[k] - level
        if a < 0 <= b or a >= 0 > b:
            t = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            found.append((t, 1 if b >= 0 else -1))
    return found


def pulses(time, value, level, polarity=1):
    """Whole pulses (start, end) of the given polarity; a pulse cut by either end of the record is left out."""
    edges = crossings(time, value, level)
    result, start = [], None
    for t, direction in edges:
        if direction == polarity:
            start = t
        elif start is not None:
            result.append((start, t))
            start = None
    return result


def line_fit(delays):
    """Best-fit step and each code's deviation from the best-fit line, in LSB, of delays ordered by code."""
    if len(delays) < 3:
        raise MeasureError(f"{len(delays)} codes, at least 3 needed")
    if not all(isinstance(d, (int, float)) and math.isfinite(d) for d in delays):
        raise MeasureError("a delay is missing or not a number")
    n = len(delays)
    mean_code = (n - 1) / 2
    mean_delay = sum(delays) / n
    slope = sum((k - mean_code) * (d - mean_delay) for k, d in enumerate(delays))
    slope /= sum((k - mean_code) ** 2 for k in range(n))
    if slope <= 0:
        raise MeasureError(f"delay does not grow with code (slope {slope:g})")
    offset = mean_delay - slope * mean_code
    return slope, [(d - (offset + slope * k)) / slope for k, d in enumerate(delays)]


def line_linearity(delays):
    """Best-fit step, INL and lowest DNL (both in LSB) of delays ordered by code."""
    slope, deviations = line_fit(delays)
    inl = max(abs(e) for e in deviations)
    dnl = min((delays[k + 1] - delays[k]) / slope - 1 for k in range(len(delays) - 1))
    return slope, inl, dnl


def on_times(time, value, level, set_times, period):
    """Width of the first high pulse that starts within each period after a set edge."""
    found = pulses(time, value, level, 1)
    widths = []
    for start in set_times:
        inside = [p for p in found if start <= p[0] < start + period]
        if not inside:
            raise MeasureError(f"no pulse in the period from {start:g} s")
        widths.append(inside[0][1] - inside[0][0])
    return widths


def train(time, value, level, start, count):
    """The first count whole high pulses that rise at or after start, as (rise, fall), in order.

    A pulse may end in a later reference period than the one it rose in; one cut by the record's end
    is not whole and does not count.
    """
    found = [pulse for pulse in pulses(time, value, level, 1) if pulse[0] >= start]
    if len(found) < count:
        raise MeasureError(f"{len(found)} whole pulses after {start:g} s, expected {count}")
    return found[:count]


def spanning(found, edges):
    """How many of the (rise, fall) pulses are high across one of the edges."""
    return sum(1 for rise, fall in found if any(rise < edge < fall for edge in edges))


def interval_error(times, period):
    """Largest |interval - period| between successive times, with the index of the later time."""
    if len(times) < 2:
        raise MeasureError("two times at least are needed for an interval")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("times must rise")
    error, index = worst_error([b - a for a, b in zip(times, times[1:])], [period] * (len(times) - 1))
    return error, index + 1


def lost_pulses(time, value, level, set_times, period):
    """Periods from each set edge in which no high pulse starts; the record must cover every period."""
    if not set_times:
        raise MeasureError("no set edges given")
    if time[0] > set_times[0] or time[-1] < set_times[-1] + period:
        raise MeasureError("the record does not cover every period")
    rises = [t for t, d in crossings(time, value, level) if d > 0]
    return sum(1 for start in set_times if not any(start <= t < start + period for t in rises))


def worst_error(measured, programmed):
    """Largest magnitude of measured less programmed, with its index."""
    if len(measured) != len(programmed) or not measured:
        raise MeasureError("measured and programmed values do not pair up")
    errors = [m - p for m, p in zip(measured, programmed)]
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return abs(errors[index]), index


def runts(time, value, level, width):
    """Pulses of either polarity narrower than width, as (start, end, polarity)."""
    narrow = []
    for polarity in (1, -1):
        for start, end in pulses(time, value, level, polarity):
            if end - start < width:
                narrow.append((start, end, polarity))
    return sorted(narrow)


def output_runts(time, waves, level, width, start):
    """Runts of any of the waves that begin at or after start, as (start, end, polarity), in time order."""
    return sorted(runt for wave in waves for runt in runts(time, wave, level, width) if runt[0] >= start)


def dead_time(time, first, second, level):
    """Least time from one output falling to the other rising; an overlap counts as its negative length."""
    edges = {0: crossings(time, first, level), 1: crossings(time, second, level)}
    gaps = []
    for rising, other in ((0, 1), (1, 0)):
        for t_rise, direction in edges[rising]:
            if direction < 0:
                continue
            before = [(t, d) for t, d in edges[other] if t <= t_rise]
            other_high = before[-1][1] > 0 if before else (first, second)[other][0] > level
            if before and not other_high:
                gaps.append(t_rise - before[-1][0])
            elif other_high:
                after = [t for t, d in edges[other] if t > t_rise and d < 0]
                gaps.append(-(after[0] - t_rise) if after else -math.inf)
    if not gaps:
        raise MeasureError("no output rises after the other has switched")
    return min(gaps)


def time_high(time, values, level, start, end):
    """Time within [start, end] during which any of the waveforms is above level."""
    if end <= start:
        raise MeasureError("empty window")
    if not values or any(len(v) != len(time) for v in values) or len(time) < 2:
        raise MeasureError("waveforms do not match the time points")
    if time[0] > start or time[-1] < end:
        raise MeasureError("the record does not cover the window")
    total = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], end)
        if t1 <= t0:
            continue
        span = time[k] - time[k - 1]
        # the part of the interval where the highest waveform is above level, linearly
        share = 0.0
        for v in values:
            a, b = v[k - 1] - level, v[k] - level
            if a > 0 and b > 0:
                part = (t0, t1)
            elif a <= 0 and b <= 0:
                continue
            else:
                t_cross = time[k - 1] + span * a / (a - b)
                part = (max(t0, t_cross), t1) if b > 0 else (t0, min(t1, t_cross))
            share = max(share, max(0.0, part[1] - part[0]))
        total += share
    return total


def edge_delay(time, trigger, target, level, start, rise_count=1):
    """From the rise_count-th rising trigger edge after start to the next falling target edge."""
    rises = [t for t, d in crossings(time, trigger, level) if d > 0 and t >= start]
    if len(rises) < rise_count:
        raise MeasureError(f"fewer than {rise_count} trigger edges after {start:g} s")
    begin = rises[rise_count - 1]
    falls = [t for t, d in crossings(time, target, level) if d < 0 and t >= begin]
    if not falls:
        raise MeasureError(f"no target edge after {begin:g} s")
    return falls[0] - begin


def edge_period(time, wave, level, start):
    """Time from the first rising edge after start to the second."""
    rises = [t for t, d in crossings(time, wave, level) if d > 0 and t >= start]
    if len(rises) < 2:
        raise MeasureError(f"fewer than two rising edges after {start:g} s")
    return rises[1] - rises[0]


def element_states(code, count=16):
    """State of each delay element at a fine code: pass below it, turn at it, post-turn just above."""
    if not 0 <= code < count:
        raise MeasureError(f"code {code} outside 0 to {count - 1}")
    return ["pass" if i < code else "post" if i == code + 1 else "turn" for i in range(count)]


def switch_time(time, value, level, start, end, direction):
    """The first crossing of level in the given direction (+1 rising, -1 falling) within [start, end)."""
    for t, d in crossings(time, value, level):
        if start <= t < end and d == direction:
            return t
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} edge from {start:g} to {end:g} s")


def race_margins(codes, edges, period, switch, t_nand):
    """Smallest margin in seconds of each race of the reference thesis's cases (4.4.6) to (4.4.9).

    codes[k + 1] is loaded at edges[k]; switch(net, start, end, direction) gives the time that a
    control net (t3, s4) switches; a positive margin means no glitch.
    """
    if len(codes) != len(edges) + 1:
        raise MeasureError("one loading edge is needed for each code change")
    worst = {case: math.inf for case in ("4.4.6", "4.4.7", "4.4.8", "4.4.9")}
    for k, edge in enumerate(edges):
        before, after = element_states(codes[k]), element_states(codes[k + 1])
        window = (edge, edge + period)
        for i in range(len(before)):
            change = (before[i], after[i])
            follows = (before[i + 1], after[i + 1]) if i + 1 < len(before) else None
            if change == ("pass", "turn"):
                t_rise = switch(f"t{i}", *window, 1)
                s_rise = switch(f"s{i}", *window, 1)
                worst["4.4.6"] = min(worst["4.4.6"], s_rise - t_rise)
                if follows == ("pass", "post"):
                    next_rise = switch(f"s{i + 1}", *window, 1)
                    worst["4.4.9"] = min(worst["4.4.9"], next_rise - s_rise + 2 * t_nand)
            elif change == ("turn", "pass"):
                t_fall = switch(f"t{i}", *window, -1)
                s_fall = switch(f"s{i}", *window, -1)
                worst["4.4.7"] = min(worst["4.4.7"], t_fall - s_fall + 2 * t_nand)
                if follows == ("post", "pass"):
                    next_fall = switch(f"s{i + 1}", *window, -1)
                    worst["4.4.8"] = min(worst["4.4.8"], s_fall - next_fall)
    return worst


def worst_excursion(time, value, idle, start, end):
    """Largest distance of value from its idle level within [start, end]."""
    inside = [abs(v - idle) for t, v in zip(time, value) if start <= t <= end]
    if len(time) != len(value) or not inside:
        raise MeasureError("no points inside the window")
    return max(inside)


def peak(time, waves, start, end):
    """Highest level of any of the waves within [start, end]."""
    if not waves or any(len(wave) != len(time) for wave in waves):
        raise MeasureError("waveforms do not match the time points")
    inside = [max(wave[k] for wave in waves) for k, t in enumerate(time) if start <= t <= end]
    if not inside:
        raise MeasureError("no points inside the window")
    return max(inside)


def rising_edges(time, wave, level):
    return [t for t, d in crossings(time, wave, level) if d > 0]


def idle_margin(time, waves, level, starts, end):
    """Least time from the last edge of any waveform in a window to the window's end.

    Each window runs from one start to the next, the last one to end, which the record must reach.
    A window without an edge counts its whole length.
    """
    if not starts or any(b <= a for a, b in zip(starts, list(starts[1:]) + [end])):
        raise MeasureError("window starts must rise and end after the last start")
    if time[-1] < end - 1e-15:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before {end:g} s")
    edges = sorted(t for wave in waves for t, _ in crossings(time, wave, level))
    margins = []
    for start, stop in zip(starts, list(starts[1:]) + [end]):
        inside = [t for t in edges if start <= t < stop]
        margins.append(stop - (inside[-1] if inside else start))
    return min(margins)
