"""logic bench: rivel_ctrl around the real-number model in Icarus, with its reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "rtl/rivel_pkg.sv", "rtl/rivel_table.sv", "rtl/rivel_ctrl.sv", "model/rivel_model.sv", "benches/logic_tb.sv",
]
FIGURES = ["listed_misses", "unknown_outputs", "failures"]
OFFSETS = ["K_OFF", "E_SET", "GUARD"]


class BenchError(ValueError):
    pass


def summary(log):
    """The figures and the count of passed and failed checks that the bench printed last."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S*)$", log, re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise BenchError(f"{name} is not printed once as a count: {found}")
        figures[name] = int(found[0])
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    if len(counts) != 1:
        raise BenchError("no single line of passed and failed checks")
    passed, failed = (int(count) for count in counts[0])
    if failed != figures["failures"]:
        raise BenchError(f"failures = {figures['failures']} against {failed} failed checks")
    if passed == 0:
        raise BenchError("no check passed")
    if not re.search(r"\$finish called", log):
        raise BenchError("the simulation did not reach its end")
    return figures, passed


def offsets(text):
    """The defaults of rivel_ctrl's offset parameters, which the bench's model and schedule follow."""
    values = {}
    for name in OFFSETS:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(-?\d+)\s*[,)]", text)
        if len(found) != 1:
            raise BenchError(f"{name} is not given once as an integer default in rtl/rivel_ctrl.sv: {found}")
        values[name] = int(found[0])
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_tb.vvp"
    try:
        values = offsets((ROOT / "rtl" / "rivel_ctrl.sv").read_text())
    except BenchError as error:
        sys.exit(f"logic: {error}")
    overrides = [f"-Plogic_tb.{name}={value}" for name, value in values.items()]
    build = subprocess.run(
        ["iverilog", "-g2012", *overrides, "-o", str(program), *(str(ROOT / source) for source in SOURCES)],
        capture_output=True, text=True,
    )
    if build.returncode != 0:
        sys.exit(f"logic: iverilog failed\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / "logic.log").write_text(log)
    print(log, end="")
    if run.returncode != 0:
        sys.exit(f"logic: vvp stopped with {run.returncode}")
    try:
        summary(log)
    except BenchError as error:
        sys.exit(f"logic: {error}")


if __name__ == "__main__":
    main()
