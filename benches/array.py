"""array bench: the drawn delay line with its driving chain alone, its delay at every fine code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, sweep  # noqa: E402


def main():
    env = deck.environment()
    delays, _ = sweep.report(env, "array", "array bench, dcdl alone through its clock gate", "array")
    print(f"delay_code0_ps = {delays[0] * 1e12:.4g}")


if __name__ == "__main__":
    main()
