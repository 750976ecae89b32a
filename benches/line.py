"""line bench: the DCO's period, then the line's delay at every fine code, each loaded through the chain.

The line and its driving chain are swept alone through their clock gate, one clk_dco pulse a code (the
array bench's deck), and the DCO alone gives its first period after a restart. A mismatch sample runs the
sweep alone: INL and DNL need only the 16 delays.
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
        t_dco = restart.dco_period(env, "line bench")
    except measure.MeasureError as error:
        sys.exit(f"line: {error}")
    delays, step = sweep.report(env, "line", "line bench, dcdl alone through its clock gate", "line")
    print(f"span_error_lsb = {abs(t_dco - 16 * step) / step:.4g}")
    print(f"t_dco_ns = {t_dco * 1e9:.4g}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.4g}")


if __name__ == "__main__":
    main()
