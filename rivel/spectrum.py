"""Peak-detected spectrum of a pulse train as a swept EMI receiver reads it, and the modulation gain.

The receiver follows the model of a swept spectrum analyser in peak-hold mode in "High-Resolution Digital
Pulse-Width Modulator with Frequency Spreading", section 2.1: a band-pass filter h0(t) exp(j 2 pi fc t),
whose low-pass prototype h0 is a Gaussian with a -3 dB bandwidth of RBW, followed by a peak detector that
keeps the largest magnitude of the filter output. The output is scaled so that a steady sine of amplitude A
reads A at its own frequency.
"""

import math

import numpy as np


class SpectrumError(ValueError):
    """The edges or the band cannot give a spectrum."""


# the gaussian is cut this many standard deviations each side of its centre
SPAN = 4.0

# filter positions per standard deviation, before the parabolic refinement of the peak
POSITIONS = 32

# the filter is taken as constant over a pulse, so a line off the centre frequency is read with the pulse's
# spectrum at the centre rather than at the line (4.5e-4 of the reading for 50 ns pulses half the bandwidth
# away). Longer pulses against the filter's deviation are refused
LONGEST_PULSE = 0.1

# the mean level and the harmonic's image at -fc leak into a filter placed too low
LOWEST_FREQUENCY = 10.0

# frequencies swept at a time, which bounds the memory to a few tens of MB at thousands of pulses
CHUNK = 128


def sigma(rbw):
    """Standard deviation in seconds of the Gaussian impulse response whose -3 dB bandwidth is rbw."""
    if not (isinstance(rbw, (int, float)) and math.isfinite(rbw) and rbw > 0):
        raise SpectrumError(f"resolution bandwidth {rbw!r} is not a positive number")
    # |H0(f)| = exp(-2 pi^2 sigma^2 f^2) falls to 1/sqrt(2) at f = rbw / 2
    return math.sqrt(math.log(2)) / (math.pi * rbw)


def pulses(rises, falls):
    """Rise and fall times as float arrays, after the checks that make them one pulse train."""
    try:
        rises = np.asarray(rises, dtype=float)
        falls = np.asarray(falls, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"edge times are not numbers: {error}") from error
    if rises.ndim != 1 or falls.ndim != 1:
        raise SpectrumError("edge times must be flat lists")
    if rises.size == 0:
        raise SpectrumError("no pulses")
    if rises.size != falls.size:
        raise SpectrumError(f"{rises.size} rises against {falls.size} falls")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise SpectrumError("an edge time is not finite")
    if np.any(falls <= rises):
        first = int(np.argmax(falls <= rises))
        raise SpectrumError(f"pulse {first} falls at {falls[first]:.6g} s, not after its rise at {rises[first]:.6g} s")
    if np.any(rises[1:] < falls[:-1]):
        first = int(np.argmax(rises[1:] < falls[:-1]))
        raise SpectrumError(f"pulse {first + 1} rises before pulse {first} falls: the edges are not in order")
    return rises, falls


def frequencies(low, high, step):
    """The swept frequencies from low to high in steps of step, both ends included when the step fits."""
    values = (low, high, step)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise SpectrumError(f"band {values!r} is not three finite numbers")
    if not (0 < low < high and step > 0):
        raise SpectrumError(f"band from {low:g} to {high:g} Hz in steps of {step:g} Hz is empty")
    count = int(math.floor((high - low) / step * (1 + 1e-12))) + 1
    return low + step * np.arange(count)


def peaks(rises, falls, swept, rbw, record=None):
    """Peak-detected magnitude at each swept frequency of the pulse train of unit height.

    record is the (start, stop) of the observation, by default the first rise to the last fall. The filter
    is only read where its whole window lies inside it.
    """
    rises, falls = pulses(rises, falls)
    deviation = sigma(rbw)
    try:
        swept = np.asarray(swept, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"swept frequencies are not numbers: {error}") from error
    if swept.ndim != 1 or swept.size == 0 or not np.all(np.isfinite(swept)):
        raise SpectrumError("swept frequencies must be a flat list of finite numbers")
    if np.any(swept < LOWEST_FREQUENCY * rbw):
        raise SpectrumError(f"a swept frequency lies below {LOWEST_FREQUENCY:g} times the resolution bandwidth, "
                            "where the mean level leaks into the filter")

    try:
        start, stop = (rises[0], falls[-1]) if record is None else (float(record[0]), float(record[1]))
    except (TypeError, ValueError, IndexError) as error:
        raise SpectrumError(f"record {record!r} is not a start and a stop: {error}") from error
    if not (math.isfinite(start) and math.isfinite(stop) and start <= rises[0] and falls[-1] <= stop):
        raise SpectrumError(f"record {start!r} to {stop!r} does not hold every edge")
    half = SPAN * deviation
    if stop - start < 2 * half:
        raise SpectrumError(f"record of {(stop - start) * 1e6:.4g} us is shorter than the filter window of "
                            f"{2 * half * 1e6:.4g} us")
    widths = falls - rises
    if widths.max() > LONGEST_PULSE * deviation:
        raise SpectrumError(f"a pulse of {widths.max() * 1e6:.4g} us is too long against the filter's "
                            f"{deviation * 1e6:.4g} us")

    # filter positions and the gaussian's weight of each pulse at each, times taken from the record start
    count = int(math.ceil((stop - start - 2 * half) / deviation * POSITIONS)) + 1
    centres = np.linspace(half, stop - start - half, max(count, 3))
    middles = (rises + falls) / 2 - start
    offsets = centres[None, :] - middles[:, None]
    weights = np.exp(-0.5 * (offsets / deviation) ** 2)
    weights[np.abs(offsets) > half] = 0.0
    weights /= math.sqrt(2 * math.pi) * deviation * math.erf(SPAN / math.sqrt(2))

    # each pulse at the centre frequency: its width times sinc, at the phase of its midpoint. A sine of
    # amplitude A puts A/2 at +fc, so the output is doubled
    found = np.empty(swept.size)
    for first in range(0, swept.size, CHUNK):
        omega = 2 * math.pi * swept[first:first + CHUNK, None]
        area = widths * np.sinc(omega * widths / (2 * math.pi))
        phase = omega * middles
        real = (area * np.cos(phase)) @ weights
        imaginary = (area * np.sin(phase)) @ weights
        found[first:first + CHUNK] = refined(2 * np.hypot(real, imaginary))
    return found


def refined(magnitude):
    """The largest value of each row, through a parabola on its neighbours where it lies inside the row."""
    best = np.argmax(magnitude, axis=1)
    rows = np.arange(magnitude.shape[0])
    top = magnitude[rows, best]
    inside = (best > 0) & (best < magnitude.shape[1] - 1)
    before = magnitude[rows, np.maximum(best - 1, 0)]
    after = magnitude[rows, np.minimum(best + 1, magnitude.shape[1] - 1)]
    curvature = before - 2 * top + after
    bend = inside & (curvature < 0)
    top[bend] -= (after[bend] - before[bend]) ** 2 / (8 * curvature[bend])
    return top


def spectrum(rises, falls, low, high, step, rbw, record=None):
    """(frequencies, peaks) of the receiver swept from low to high."""
    swept = frequencies(low, high, step)
    return swept, peaks(rises, falls, swept, rbw, record)


def highest(values):
    """The largest of a spectrum's peaks, which must be finite and positive."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"peaks are not numbers: {error}") from error
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SpectrumError("peaks are empty or not finite")
    top = float(values.max())
    if top <= 0:
        raise SpectrumError("the spectrum holds no signal")
    return top


def gain_db(unmodulated, modulated):
    """Modulation gain: the highest unmodulated peak over the highest modulated peak, in dB."""
    return 20 * math.log10(highest(unmodulated) / highest(modulated))


def loss_db(gains, ideal_gains):
    """The largest distance in dB between a gain and the gain of the same case on ideal edges."""
    if set(gains) != set(ideal_gains) or not gains:
        raise SpectrumError(f"cases {sorted(gains)} against ideal cases {sorted(ideal_gains)}")
    values = [gains[case] - ideal_gains[case] for case in gains]
    if not all(math.isfinite(v) for v in values):
        raise SpectrumError("a gain is not finite")
    return max(abs(v) for v in values)


def write_edges(path, rises, falls, record):
    """Write a pulse train and its record as text: the record's start and stop, then a rise and fall a line."""
    rises, falls = pulses(rises, falls)
    lines = [f"record {float(record[0])!r} {float(record[1])!r}"]
    lines += [f"{float(rise)!r} {float(fall)!r}" for rise, fall in zip(rises, falls)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_edges(path):
    """(rises, falls, record) as write_edges wrote them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: {error}") from error
    if not lines or not lines[0].startswith("record "):
        raise SpectrumError(f"{path}: no record line")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()[1:] if number == 1 else line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SpectrumError(f"{path}:{number}: {error}") from error
        if len(values) != 2 or not all(math.isfinite(v) for v in values):
            raise SpectrumError(f"{path}:{number}: expected two finite times")
        rows.append(values)
    if len(rows) < 2:
        raise SpectrumError(f"{path}: no pulses")
    edges = np.array(rows[1:])
    rises, falls = pulses(edges[:, 0], edges[:, 1])
    record = tuple(rows[0])
    if not (record[0] <= rises[0] and falls[-1] <= record[1]):
        raise SpectrumError(f"{path}: the record does not hold every edge")
    return rises, falls, record
