"""line bench: the DCO's period, then the line's delay at every fine code, each loaded through the chain.

A mismatch sample simulates the line and its chain alone: INL and DNL need only the 16 delays.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure, restart, sweep  # noqa: E402


def main():
    env = deck.environment()

    # signoff sets a seed for mismatch samples only
    if os.environ.get("SIGNOFF_SEED"):
        sweep.report(env, "line_sample", "line bench, mismatch sample of the dcdl alone", "line")
        return

    try:
        window = restart.window(env, "line bench")
        deck.run(env, "line", restart.deck_lines(env, "line bench, dco and dcdl", window, "line_edges.txt"))
        delays, periods = restart.delays_and_periods(env["dir"] / "line_edges.txt", env["vdd"])
        step, inl, dnl = measure.line_linearity(delays)
    except measure.MeasureError as error:
        sys.exit(f"line: {error}")
    print(f"step_ps = {step * 1e12:.4g}")
    t_dco = sum(periods) / len(periods)
    print(f"span_error_lsb = {abs(t_dco - 16 * step) / step:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_min_lsb = {dnl:.4g}")
    print(f"t_dco_ns = {t_dco * 1e9:.4g}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.4g}")


if __name__ == "__main__":
    main()
