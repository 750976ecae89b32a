"""Draws the datasheet's plots from the run folders of a signoff run.

    python3 tools/plots.py [SPEC_FOLDER]

SPEC_FOLDER is build/signoff/rivel/spec unless given. The PNG files in doc/ are written by this script
(it needs matplotlib, which CI does not use) and name the run they come from in the datasheet.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
from rivel import measure  # noqa: E402

CORNERS = {"tt": ("tt", 1.8), "ss_cold": ("ss", 1.62), "ss_hot": ("ss", 1.62), "ff_cold": ("ff", 1.98)}


def line_delays(folder, process, vdd):
    """The line bench's delay at each fine code, measured as the bench measures it."""
    period = line.PERIODS[process]
    first_code = line.FIRST_EDGE + period
    time, (clk_dco, line_out) = measure.read_table(folder / "line_edges.txt", 2)
    starts = [first_code + code * period - 1e-9 for code in range(line.CODES)]
    return [measure.edge_delay(time, clk_dco, line_out, vdd / 2, start, 2) for start in starts]


def plot_line(spec, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, (process, vdd) in CORNERS.items():
        delays = line_delays(spec / "line" / corner, process, vdd)
        step, _, _ = measure.line_linearity(delays)
        codes = range(len(delays))
        left.plot(codes, [d * 1e9 for d in delays], marker=".", label=f"{corner}, {step * 1e12:.1f} ps")
        # deviation from the best-fit line, in steps
        n = len(delays)
        mean_code, mean_delay = (n - 1) / 2, sum(delays) / n
        slope = sum((k - mean_code) * (d - mean_delay) for k, d in zip(codes, delays))
        slope /= sum((k - mean_code) ** 2 for k in codes)
        right.plot(codes, [(d - mean_delay - slope * (k - mean_code)) / slope for k, d in zip(codes, delays)],
                   marker=".", label=corner)
    left.set_xlabel("fine code")
    left.set_ylabel("clk_dco to line output (ns)")
    left.legend(fontsize=7)
    right.set_xlabel("fine code")
    right.set_ylabel("INL against the best fit (LSB)")
    right.axhline(0, color="grey", linewidth=0.5)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_pwm(spec, out):
    time, (q_hs, q_ls) = measure.read_table(spec / "pwm" / "tt" / "pwm_outputs.txt", 2)
    window = [k for k, t in enumerate(time) if 240e-9 <= t <= 550e-9]
    figure, axis = plt.subplots(figsize=(8, 2.6))
    axis.plot([time[k] * 1e9 for k in window], [q_hs[k] for k in window], label="q_hs")
    axis.plot([time[k] * 1e9 for k in window], [q_ls[k] - 2.2 for k in window], label="q_ls (offset -2.2 V)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("whole circuit at tt, duty 10, 50 and 90 %", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "rivel" / "spec"
    plot_line(spec, ROOT / "doc" / "line_delay.png")
    plot_pwm(spec, ROOT / "doc" / "pwm_outputs.png")


if __name__ == "__main__":
    main()
