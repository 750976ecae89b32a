"""Collects the runs of make model-corners into build/model_corners.csv and build/model_corners.md.

    python3 tools/model_record.py FOLDER CORNER...

FOLDER holds one signoff sim output folder for each corner, as make model-corners leaves them.
"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rivel import model  # noqa: E402

LIMIT = 1.5e-9


def ranges(codes):
    """Runs of consecutive codes as text, 3-5, 9."""
    runs = []
    for code in codes:
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join(f"{a}" if a == b else f"{a}-{b}" for a, b in runs) or "none"


def corner_files(folder, corner):
    found = {}
    for name in ("model_record.csv", "model_parameters.csv"):
        paths = sorted((folder / corner).glob(f"spec/model/{corner}/{name}"))
        if len(paths) != 1:
            sys.exit(f"{corner}: {name} not found under {folder / corner}; did the run finish?")
        found[name] = paths[0]
    return found


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    folder, corners = Path(sys.argv[1]), sys.argv[2:]
    rows, table = [], []
    for corner in corners:
        files = corner_files(folder, corner)
        with open(files["model_parameters.csv"]) as handle:
            figures = {row["figure"]: row["value"] for row in csv.DictReader(handle)}
        with open(files["model_record.csv"]) as handle:
            record = list(csv.DictReader(handle))
        if [int(row["duty"]) for row in record] != list(range(2048)):
            sys.exit(f"{corner}: the record does not hold every duty code once")
        rows += [{"corner": corner, **row} for row in record]
        entries = [{"duty": int(row["duty"]), "error": float(row["error_ns"]) * 1e-9} for row in record]
        worst, failures = model.record_summary(entries, LIMIT)
        table.append(
            f"| {corner} | {figures['t_r_ps']} | {figures['t_dco_ns']} | {figures['t_start_ps']} | "
            f"{figures['t_line_ps']} | {figures['t_set_ps']} | {figures['t_reset_ps']} | {figures['t_dead_ps']} | "
            f"{figures['e_s_steps']} | {figures['e_r_steps']} | {figures['k_off_steps']} | "
            f"{figures['cal_word']} | {figures['model_error_lsb']} | {worst['error'] * 1e9:.3f} at {worst['duty']} | "
            f"{ranges(failures)} |"
        )

    out = ROOT / "build"
    out.mkdir(exist_ok=True)
    with open(out / "model_corners.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    header = [
        "| Corner | t_R (ps) | T_DCO (ns) | T_START (ps) | T_LINE (ps) | T_SET (ps) | T_RESET (ps) | T_DEAD (ps) "
        "| E_s (steps) | E_r (steps) | E_r - E_s (steps) | Word | Fine sweep, model against transistors (LSB) "
        f"| Worst on-time error (ns) at duty | Duty codes over {LIMIT * 1e9:g} ns |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    (out / "model_corners.md").write_text("\n".join(header + table) + "\n")
    print("\n".join(header + table))


if __name__ == "__main__":
    main()
