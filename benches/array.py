"""array bench: the drawn delay line with its driving chain alone, its delay at every fine code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure, sweep  # noqa: E402


def main():
    env = deck.environment()
    try:
        delays = sweep.run(env, "array", "array bench, dcdl alone through its clock gate")
        step, inl, dnl = measure.line_linearity(delays)
    except measure.MeasureError as error:
        sys.exit(f"array: {error}")
    print(f"step_ps = {step * 1e12:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_min_lsb = {dnl:.4g}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.4g}")


if __name__ == "__main__":
    main()
