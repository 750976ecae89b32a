import math

import numpy as np
import pytest

from rivel import spectrum

RBW = 9e3
T = 100e-9


def train(period, duty, count, start=0.0):
    rises = start + period * np.arange(count)
    return rises, rises + duty * period


def harmonic(duty, k=1):
    return 2 * math.sin(math.pi * k * duty) / (math.pi * k)


def test_unmodulated_square_wave_reads_its_harmonics():
    rises, falls = train(T, 0.3, 4000)
    swept, found = spectrum.spectrum(rises, falls, 9.99e6, 10.01e6, 250.0, RBW)
    assert found.max() == pytest.approx(harmonic(0.3), rel=1e-4)
    assert swept[np.argmax(found)] == pytest.approx(10e6, abs=1.0)
    second = spectrum.peaks(rises, falls, [20e6], RBW)
    assert second[0] == pytest.approx(harmonic(0.3, 2), rel=1e-4)


def test_the_filter_is_3_db_down_half_the_bandwidth_away():
    rises, falls = train(T, 0.5, 4000)
    centre, side = spectrum.peaks(rises, falls, [10e6, 10e6 + RBW / 2], RBW)
    # the pulses' spectrum, read at the filter's centre, is 4.5e-4 below its value at the line, and the cut
    # gaussian adds 1.4e-4
    assert side / centre == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_two_alternating_periods_read_their_line():
    # periods of 90 and 110 ns in turn: lines every 5 MHz, the one at 10 MHz of 4 w / P sinc(2 w / P) cos(2 pi T1 / P)
    first, second, width = 90e-9, 110e-9, 50e-9
    starts = np.arange(2000) * (first + second)
    rises = np.sort(np.concatenate([starts, starts + first]))
    falls = rises + width
    total = first + second
    expected = 4 * width / total * abs(np.sinc(2 * width / total) * math.cos(2 * math.pi * first / total))
    _, found = spectrum.spectrum(rises, falls, 9.995e6, 10.005e6, 250.0, RBW)
    assert found.max() == pytest.approx(expected, rel=1e-3)
    assert spectrum.gain_db([harmonic(width / T)], found) == pytest.approx(
        -20 * math.log10(abs(math.cos(2 * math.pi * first / total))), abs=0.01)
    side = spectrum.peaks(rises, falls, [5e6], RBW)[0]
    assert side == pytest.approx(4 * width / total * abs(np.sinc(width / total) * math.cos(math.pi * first / total)),
                                 rel=1e-3)


def test_alternating_widths_read_their_line():
    # pulses of 20 and 80 ns in turn every 100 ns: the 10 MHz line is |2 - exp(-j w w1) - exp(-j w w2)| / (w T)
    rises = T * np.arange(4000)
    widths = np.where(np.arange(4000) % 2 == 0, 20e-9, 80e-9)
    omega = 2 * math.pi / T
    expected = abs(2 - np.exp(-1j * omega * 20e-9) - np.exp(-1j * omega * 80e-9)) / (omega * T)
    found = spectrum.peaks(rises, rises + widths, [10e6], RBW)
    assert found[0] == pytest.approx(expected, rel=1e-4)


def test_a_linear_chirp_reads_the_gaussian_answer():
    # the fundamental sweeps at rate b through a gaussian of deviation s: A (1 + (2 pi b s^2)^2)^(-1/4)
    low, rate, duty = 9.8e6, 0.4e6 / 600e-6, 0.5
    count = int(low * 600e-6 + rate * 600e-6**2 / 2)

    def time_of(phase):
        return 2 * phase / (low + np.sqrt(low**2 + 2 * rate * phase))

    rises = time_of(np.arange(count, dtype=float))
    falls = time_of(np.arange(count) + duty)
    deviation = spectrum.sigma(RBW)
    expected = harmonic(duty) * (1 + (2 * math.pi * rate * deviation**2) ** 2) ** -0.25
    _, found = spectrum.spectrum(rises, falls, 9.99e6, 10.01e6, 2e3, RBW)
    assert found == pytest.approx(np.full(found.size, expected), rel=1e-3)
    assert 20 * math.log10(harmonic(duty) / found.max()) == pytest.approx(5.76, abs=0.01)


@pytest.mark.parametrize("order", [(0.5, 0.1), (0.1, 0.5)])
def test_the_peak_is_the_strongest_stretch_in_either_order(order):
    early = train(T, order[0], 3000)
    late = train(T, order[1], 3000, start=3000 * T)
    rises, falls = np.concatenate([early[0], late[0]]), np.concatenate([early[1], late[1]])
    found = spectrum.peaks(rises, falls, [10e6], RBW)
    assert found[0] == pytest.approx(harmonic(0.5), rel=1e-3)


def test_gain_and_loss_pick_the_highest_and_the_farthest():
    assert spectrum.gain_db([1.0, 4.0, 2.0], [0.5, 0.1, 0.4]) == pytest.approx(20 * math.log10(8))
    assert spectrum.gain_db([2.0, 4.0, 1.0], [0.4, 0.1, 0.5]) == pytest.approx(20 * math.log10(8))
    assert spectrum.gain_db([0.5], [1.0]) == pytest.approx(-20 * math.log10(2))
    gains, ideal = {"a": 14.0, "b": 16.2}, {"a": 14.1, "b": 16.8}
    assert spectrum.loss_db(gains, ideal) == pytest.approx(0.6)
    assert spectrum.loss_db(ideal, gains) == pytest.approx(0.6)
    assert spectrum.loss_db({"a": 16.8, "b": 14.1}, {"a": 16.2, "b": 14.0}) == pytest.approx(0.6)


def garbled():
    rises, falls = train(T, 0.5, 3000)
    cases = {
        "empty": ([], []),
        "unequal counts": (rises, falls[:-1]),
        "more falls": (rises[:-1], falls),
        "unsorted": (rises[::-1], falls[::-1]),
        "fall before its rise": (rises, np.concatenate([[rises[0] - 1e-9], falls[1:]])),
        "overlapping": (rises, falls + T),
        "not a number": (np.concatenate([rises[:-1], [np.nan]]), falls),
        "infinite": (rises, np.concatenate([falls[:-1], [np.inf]])),
        "text": (["a"] * 3, ["b"] * 3),
        "nested": ([rises], [falls]),
    }
    return cases


@pytest.mark.parametrize("case", sorted(garbled()))
def test_garbled_edges_fail(case):
    rises, falls = garbled()[case]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(rises, falls, 9.99e6, 10.01e6, 1e3, RBW)


def test_a_band_or_record_out_of_reach_fails():
    rises, falls = train(T, 0.5, 3000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(rises, falls, 10e3, 20e3, 1e3, RBW)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(rises, falls, 10.01e6, 9.99e6, 1e3, RBW)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(rises, falls, 9.99e6, 10.01e6, 0.0, RBW)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.spectrum(rises, falls, 9.99e6, 10.01e6, 1e3, 0.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peaks(rises, falls, [10e6, np.nan], RBW)
    short = train(T, 0.5, 2000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peaks(*short, [10e6], RBW)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peaks(rises, falls, [10e6], RBW, record=(rises[1], falls[-1]))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peaks(rises, falls, [10e6], RBW, record=("start", "stop"))
    slow = train(10e-6, 0.5, 40)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peaks(*slow, [100e3], RBW)


def test_empty_or_silent_peaks_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.gain_db([], [1.0])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.gain_db([1.0], [0.0])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.gain_db([1.0], [np.nan])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.loss_db({"a": 1.0}, {"b": 1.0})
    with pytest.raises(spectrum.SpectrumError):
        spectrum.loss_db({}, {})


def test_edges_are_written_and_read_back(tmp_path):
    rises, falls = train(T, 0.5, 10, start=1e-6)
    spectrum.write_edges(tmp_path / "edges.txt", rises, falls, (0.5e-6, 3e-6))
    read = spectrum.read_edges(tmp_path / "edges.txt")
    assert np.array_equal(read[0], rises) and np.array_equal(read[1], falls)
    assert read[2] == (0.5e-6, 3e-6)


@pytest.mark.parametrize("text", [
    "",
    "1e-6 1.05e-6\n",
    "record 0 1e-5\n",
    "record 0 1e-5\n1e-6\n",
    "record 0 1e-5\n1e-6 x\n",
    "record 0 1e-5\n1e-6 nan\n",
    "record 0 1e-5\n2e-6 2.05e-6\n1e-6 1.05e-6\n",
    "record 2e-6 1e-5\n1e-6 1.05e-6\n",
])
def test_a_garbled_edge_file_fails(tmp_path, text):
    (tmp_path / "edges.txt").write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_edges(tmp_path / "edges.txt")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_edges(tmp_path / "missing.txt")


def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "spectrum.py"
    loader = importlib.util.spec_from_file_location("spectrum_bench", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


LOG = """pulse 0
rise 553829.330
pulse 257
fall 603914.620
rise 653829.330
fall 703914.620
rise 753829.330
word = 717
benches/spectrum_tb.sv:90: $finish called at 403250000000 (1fs)
"""


def test_the_bench_reads_its_testbench():
    rises, falls, extras, word = bench().parse(LOG)
    assert rises == pytest.approx([553.82933e-9, 653.82933e-9], rel=1e-12)
    assert falls == pytest.approx([603.91462e-9, 703.91462e-9], rel=1e-12)
    assert extras == [0, 257] and word == 717


@pytest.mark.parametrize("change", [
    ("$finish called", "stopped"),
    ("word = 717\n", ""),
    ("word = 717\n", "word = 717\nword = 717\n"),
    ("fall 603914.620\n", ""),
    ("pulse 257\n", "pulse x\n"),
    ("rise 753829.330\n", "rise 753829.330\nVCD warning\n"),
])
def test_a_garbled_or_short_testbench_log_fails(change):
    module = bench()
    with pytest.raises(module.BenchError):
        module.parse(LOG.replace(*change))


def test_a_record_with_too_few_pulses_fails():
    module = bench()
    rises, falls = train(T, 0.5, 4000)
    kept = module.record(list(rises), list(falls), 399e-6, "full")
    assert len(kept[0]) == 3990
    with pytest.raises(module.BenchError):
        module.record(list(rises[::2]), list(falls[::2]), 399e-6, "half")
    with pytest.raises(module.BenchError):
        module.record(list(rises[:3000]), list(falls[:3000]), 399e-6, "short")
