"""spectrum bench: rivel_ctrl with rivel_model in Icarus over four modulation periods of each profile, read by
the EMI receiver of rivel/spectrum.py against the same schedule placed on ideal edges."""

import os

# one BLAS thread, since the bench shares the machine with the other runs
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import math  # noqa: E402
import re  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rivel import spectrum  # noqa: E402

SOURCES = [
    "rtl/rivel_pkg.sv", "rtl/rivel_table.sv", "rtl/rivel_ctrl.sv", "model/rivel_model.sv", "benches/spectrum_tb.sv",
]

T_CLK = 100e-9
DUTY = 1024
DEPTH = 23
RBW = 9e3
STEP = 250.0
MARGIN = 4 * RBW
MODULATION_PERIODS = 4
PROFILES = {"triangular": 0, "sawtooth": 1, "table": 2}
RATES = {"10k": 16777, "12k": 20133}
RATED = "12k"

# reference periods simulated before the record, which starts at the first set
LEAD = 20

# the longest period that the logic can make, T_CLK (1 + 31/256), bounds the pulses a record must hold
LONGEST_PERIOD = T_CLK * (1 + 31 / 256)


class BenchError(ValueError):
    pass


def modulation_period(rate):
    return 2**24 / rate * T_CLK


def parse(log):
    """Rises and falls of q_hs in seconds, the extra of each plan that advances a pulse, and the word."""
    rises, falls, extras, words = [], [], [], []
    finished = False
    for number, line in enumerate(log.splitlines(), 1):
        if match := re.fullmatch(r"(rise|fall) (\d+\.\d+)", line):
            (rises if match[1] == "rise" else falls).append(float(match[2]) * 1e-12)
            if len(rises) - len(falls) not in (0, 1):
                raise BenchError(f"line {number}: q_hs {match[1]}s twice in a row")
        elif match := re.fullmatch(r"pulse (\d+)", line):
            extras.append(int(match[1]))
        elif match := re.fullmatch(r"word = (\d+)", line):
            words.append(int(match[1]))
        elif re.fullmatch(r"\S+spectrum_tb\.sv:\d+: \$finish called at \d+ \(1fs\)", line):
            finished = True
        else:
            raise BenchError(f"line {number} is not understood: {line!r}")
    if not finished:
        raise BenchError("the simulation did not reach its end")
    if len(words) != 1 or not 0 < words[0] < 2048:
        raise BenchError(f"the word is not printed once as a count: {words}")
    if not rises or not extras:
        raise BenchError(f"{len(rises)} sets and {len(extras)} plans")

    # a pulse still high at the end is left out
    return rises[:len(falls)], falls, extras, words[0]


def ideal(extras, word, first):
    """Sets placed T_i T_CLK / W apart from the first, on-times D T_i / 2048, T_i = W + extra / 2048."""
    rises, falls = [], []
    position = first
    for extra in extras:
        period = T_CLK * (1 + extra / (2048 * word))
        rises.append(position)
        falls.append(position + DUTY / 2048 * period)
        position += period
    return rises, falls


def record(rises, falls, length, name):
    """The pulses inside length from the first set, with the record's start and stop."""
    start = rises[0]
    stop = start + length
    kept = [(rise, fall) for rise, fall in zip(rises, falls) if fall <= stop]
    least = int(length / LONGEST_PERIOD) - 2
    if len(kept) < least:
        raise BenchError(f"{name}: {len(kept)} pulses in {length * 1e6:.1f} us, at least {least} expected")
    if rises[-1] < stop - 2 * T_CLK:
        raise BenchError(f"{name}: the simulation ends {(stop - rises[-1]) * 1e6:.2f} us before the record")
    return [rise for rise, _ in kept], [fall for _, fall in kept], (start, stop)


def worst_set(rises, ideal_rises):
    """The largest distance of a set from the nearest ideal set, in ns."""
    worst, k = 0.0, 0
    for rise in rises:
        while k + 1 < len(ideal_rises) and abs(ideal_rises[k + 1] - rise) <= abs(ideal_rises[k] - rise):
            k += 1
        worst = max(worst, abs(ideal_rises[k] - rise))
    return worst * 1e9


def band():
    """The fundamental's band at the depth, on a grid that holds f_CLK itself."""
    centre = 1 / T_CLK
    lowest = centre / (1 + DEPTH / 256) - MARGIN
    return centre - STEP * math.ceil((centre - lowest) / STEP), centre + MARGIN


def simulate(program, folder, case, profile, rate):
    """The testbench's output for one case, written to the run folder."""
    length = modulation_period(rate or RATES["10k"]) * MODULATION_PERIODS
    periods = math.ceil(length / T_CLK) + LEAD
    arguments = [f"+periods={periods}", f"+duty={DUTY}", f"+depth={DEPTH}"]
    if profile is not None:
        arguments += [f"+profile={profile}", f"+rate={rate}"]
    run = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"spectrum_{case}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{case}: vvp stopped with {run.returncode}\n{log[-2000:]}")
    return log, length


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "spectrum"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"spectrum: {tool} is missing")
    program = folder / "spectrum_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), *(str(ROOT / source) for source in SOURCES)],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        sys.exit(f"spectrum: iverilog failed\n{build.stdout}{build.stderr}")

    cases = {"unmodulated": (None, None)}
    cases.update({f"{profile}_{label}": (code, rate) for profile, code in PROFILES.items()
                  for label, rate in RATES.items()})
    low, high = band()
    peaks, counts, errors = {}, {}, {}
    words = set()
    try:
        for case, (profile, rate) in cases.items():
            log, length = simulate(program, folder, case, profile, rate)
            rises, falls, extras, word = parse(log)
            words.add(word)
            ideal_rises, ideal_falls = ideal(extras, word, rises[0])
            errors[case] = worst_set(rises, ideal_rises)
            for source, edges in (("model", (rises, falls)), ("ideal", (ideal_rises, ideal_falls))):
                kept_rises, kept_falls, span = record(*edges, length, f"{case}, {source}")
                if span[1] - span[0] - 2 * spectrum.SPAN * spectrum.sigma(RBW) < length / MODULATION_PERIODS:
                    raise BenchError(f"{case}: the filter's positions span less than one modulation period")
                spectrum.write_edges(folder / f"edges_{case}_{source}.txt", kept_rises, kept_falls, span)
                _, found = spectrum.spectrum(kept_rises, kept_falls, low, high, STEP, RBW, span)
                peaks[case, source] = found
                counts[case, source] = len(kept_rises)
        if len(words) != 1:
            raise BenchError(f"the cases ran at words {sorted(words)}")

        gains = {source: {case: spectrum.gain_db(peaks["unmodulated", source], peaks[case, source])
                          for case in cases if case != "unmodulated"} for source in ("model", "ideal")}
        loss = spectrum.loss_db(gains["model"], gains["ideal"])
    except (BenchError, spectrum.SpectrumError) as error:
        sys.exit(f"spectrum: {error}")

    # each profile's gain is read at 12 kHz, where the reference thesis measured its best profile (section
    # 4.6.4). at 10 kHz the lines lie 10 kHz apart under a 9 kHz filter, so two neighbours add at every
    # midpoint and even a flat spectrum gains about 1 dB less; that gain is printed per case below
    figures = {}
    for profile in PROFILES:
        figures[f"gain_{profile}_db"] = gains["model"][f"{profile}_{RATED}"]
    figures["loss_db"] = loss
    for case in gains["model"]:
        figures[f"gain_{case}_db"] = gains["model"][case]
        figures[f"ideal_gain_{case}_db"] = gains["ideal"][case]
    figures["unmodulated_peak"] = spectrum.highest(peaks["unmodulated", "model"])
    for case in cases:
        figures[f"pulses_{case}"] = counts[case, "model"]
        figures[f"set_from_ideal_{case}_ns"] = errors[case]
    figures["word"] = words.pop()
    for label, rate in RATES.items():
        figures[f"f_m_{label}_hz"] = 1 / modulation_period(rate)
    figures["minutes"] = (time.monotonic() - started) / 60
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_ns"):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
