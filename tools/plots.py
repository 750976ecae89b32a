"""Draws the datasheet's plots from the run folders of a signoff run, or from the model's record.

    python3 tools/plots.py [SPEC_FOLDER]
    python3 tools/plots.py model [RECORD]

SPEC_FOLDER is build/signoff/rivel/spec unless given; it gives the line delay, the pwm outputs, the
outputs through the codestep bench's code changes, the outputs at a late phase and at full spread, and the
peak-detected spectrum of the spectrum bench's cases. With model,
the on-time error of the model with the logic against duty from 0 to 2047 at every corner is drawn from
RECORD, build/model_corners.csv unless given, which make model-corners writes. The PNG files in doc/ are
written by this script (it needs matplotlib, which CI does not use) and name the run they come from in the
datasheet.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rivel import deck, measure, spectrum, sweep  # noqa: E402

CORNERS = {"tt": ("tt", 1.8), "ss_cold": ("ss", 1.62), "ss_hot": ("ss", 1.62), "ff_cold": ("ff", 1.98)}


def plot_line(spec, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, (_, vdd) in CORNERS.items():
        time, (clk_dco, line_out) = measure.read_table(spec / "line" / corner / "line_edges.txt", 2)
        delays = sweep.delays(time, clk_dco, line_out, vdd)
        step, deviations = measure.line_fit(delays)
        codes = range(len(delays))
        left.plot(codes, [d * 1e9 for d in delays], marker=".", label=f"{corner}, {step * 1e12:.1f} ps")
        right.plot(codes, deviations, marker=".", label=corner)
    left.set_xlabel("fine code")
    left.set_ylabel("clk_dco to line output (ns)")
    left.legend(fontsize=7)
    right.set_xlabel("fine code")
    right.set_ylabel("INL against the best fit (LSB)")
    right.axhline(0, color="grey", linewidth=0.5)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_outputs(spec, bench, title, out, first_edge=None):
    """q_hs and q_ls of a whole-circuit bench at tt from 240 ns on, with the rising reference edges from
    first_edge on if it is given."""
    time, (q_hs, q_ls) = measure.read_table(spec / bench / "tt" / f"{bench}_outputs.txt", 2)
    window = [k for k, t in enumerate(time) if t >= 240e-9]
    figure, axis = plt.subplots(figsize=(8, 2.6))
    axis.plot([time[k] * 1e9 for k in window], [q_hs[k] for k in window], label="q_hs")
    axis.plot([time[k] * 1e9 for k in window], [q_ls[k] - 2.2 for k in window], label="q_ls (offset -2.2 V)")
    edges = []
    if first_edge is not None:
        edges = [first_edge + k * deck.T_CLK for k in range(int((time[-1] - first_edge) / deck.T_CLK) + 1)]
    for edge in edges:
        axis.axvline(edge * 1e9, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlabel("time (ns)" + (", rising reference edges dashed" if edges else ""))
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper left" if edges else "upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_codestep(spec, out):
    time, (q_hs, q_ls) = measure.read_table(spec / "codestep" / "tt" / "codestep_outputs.txt", 2)
    figure, axes = plt.subplots(1, 4, figsize=(8, 2.6), sharey=True)
    for k, axis in enumerate(axes):
        # each period's pulse, set on the second DCO edge, where the code change shows at its falling edge
        start = 250e-9 + k * 100e-9
        window = [j for j, t in enumerate(time) if start <= t <= start + 10e-9]
        axis.plot([(time[j] - start) * 1e9 for j in window], [q_hs[j] for j in window], label="q_hs")
        axis.plot([(time[j] - start) * 1e9 for j in window], [q_ls[j] for j in window], label="q_ls")
        axis.set_title(f"reset code {[16, 31, 32, 33][k]}", fontsize=8)
        axis.set_xlabel("ns after the reference edge", fontsize=7)
    axes[0].set_ylabel("V")
    axes[-1].legend(fontsize=7, loc="center right")
    figure.suptitle("whole circuit at tt through the three code changes", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_model(record, out):
    with open(record) as handle:
        rows = list(csv.DictReader(handle))
    figure, axis = plt.subplots(figsize=(8, 3.2))
    for corner in CORNERS:
        found = [row for row in rows if row["corner"] == corner]
        if len(found) != 2048:
            sys.exit(f"{record}: {len(found)} duty codes at {corner}, expected 2048")
        axis.plot([int(row["duty"]) for row in found], [float(row["error_ns"]) for row in found],
                  linewidth=0.8, label=corner)
    for limit in (-1.5, 1.5):
        axis.axhline(limit, color="grey", linewidth=0.5, linestyle="--", label="1.5 ns" if limit > 0 else None)
    axis.set_xlim(0, 2047)
    axis.set_xlabel("duty code")
    axis.set_ylabel("on-time less D T_CLK / 2048 (ns)")
    axis.set_title("model with rivel_ctrl at each corner's word", fontsize=9)
    axis.legend(fontsize=7, loc="lower center", ncol=5)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_spectrum(spec, out):
    """The receiver's peak-detected spectrum around the fundamental, RBW 9 kHz, from the spectrum bench's model
    edges: unmodulated and each profile at 12 kHz."""
    folder = spec / "spectrum" / "tt"
    cases = {"unmodulated": "unmodulated", "triangular_12k": "triangular", "sawtooth_12k": "sawtooth",
             "table_12k": "table"}
    figure, axis = plt.subplots(figsize=(8, 3.2))
    reference = None
    for case, label in cases.items():
        rises, falls, record = spectrum.read_edges(folder / f"edges_{case}_model.txt")
        frequencies, peaks = spectrum.spectrum(rises, falls, 9.14e6, 10.036e6, 250.0, 9e3, record)
        if reference is None:
            reference = spectrum.highest(peaks)
        levels = [20 * math.log10(max(peak / reference, 1e-3)) for peak in peaks]
        if case != "unmodulated":
            label += f", gain {-max(levels):.2f} dB"
        axis.plot([f / 1e6 for f in frequencies], levels, linewidth=0.8, label=label)
    axis.set_ylim(-30, 2)
    axis.set_xlabel("receiver frequency (MHz)")
    axis.set_ylabel("peak against unmodulated (dB)")
    axis.set_title("model with rivel_ctrl, 10 MHz, 50 % duty, depth 23/256, f_m 12 kHz, RBW 9 kHz, peak detector",
                   fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "model":
        record = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "model_corners.csv"
        plot_model(record, ROOT / "doc" / "model_ontime_error.png")
        return
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "rivel" / "spec"
    plot_line(spec, ROOT / "doc" / "line_delay.png")
    plot_outputs(spec, "pwm", "whole circuit at tt, duty 10, 50 and 90 %", ROOT / "doc" / "pwm_outputs.png")
    plot_codestep(spec, ROOT / "doc" / "codestep_outputs.png")
    plot_outputs(spec, "phase", "whole circuit at tt, phase 1638, duty 50 %: each pulse crosses a reference edge",
                 ROOT / "doc" / "phase_outputs.png", first_edge=250e-9)
    plot_outputs(spec, "spread", "whole circuit at tt, full spread depth, duty 50 %: a crossing pulse, a period "
                 "without a set, a set moved out of its stretch", ROOT / "doc" / "spread_outputs.png", first_edge=250e-9)
    plot_spectrum(spec, ROOT / "doc" / "spectrum.png")


if __name__ == "__main__":
    main()
