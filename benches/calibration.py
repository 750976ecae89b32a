"""calibration bench: the DCO, the latch and the logic from enable to cal_done, enable just after a reference edge.

Besides the calibration's own figures it prints cal_high_ns, the time either output is high while the
calibration runs: the latch is present with its gate-driver loads, and the ring must run under hold.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

# the enable misses the edge at 50 ns, the slowest case for the synchroniser
ENABLE = 51e-9
# cal_done comes about 10.5 periods after the enable, hold falls a period later
END = 1160e-9


def main():
    env = deck.environment()
    log, word = deck.calibration(
        env, "calibration bench, dco, latch and logic", ENABLE, END, latch=True, saved=["en", "clk_dco"],
        measures=deck.window_measures(env["vdd"]),
    )
    try:
        outputs = measure.read_table(env["dir"] / "calibration_outputs.txt", 2)
        # hold falls one reference period after cal_done, so the window closes half a period after it
        figures = deck.calibration_figures(env, log, word, outputs, deck.measured(log, "t_done") + deck.T_CLK / 2)
    except measure.MeasureError as error:
        sys.exit(f"calibration: {error}")
    deck.report(figures)


if __name__ == "__main__":
    main()
