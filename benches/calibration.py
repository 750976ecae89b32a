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
# the ring runs free from the rising edge at 250 ns for eight periods; 200 of its periods from 300 ns
# fit inside that window at every corner
WINDOW_OPEN = 300e-9


def main():
    env = deck.environment()
    half = f"{env['vdd'] / 2:.4g}"
    log, word = deck.calibration(
        env, "calibration bench, dco, latch and logic", ENABLE, END, latch=True, saved=["en", "clk_dco"],
        measures=[
            f"meas tran t_en when v(en)={half} rise=1",
            f"meas tran t_start when v(clk_dco)={half} rise=1 td={WINDOW_OPEN:.6g}",
            f"meas tran t_stop when v(clk_dco)={half} rise=201 td={WINDOW_OPEN:.6g}",
        ],
    )
    t_dco = (deck.measured(log, "t_stop") - deck.measured(log, "t_start")) / 200
    expected = 16 * deck.T_CLK / t_dco
    t_done = deck.measured(log, "t_done")
    cycles = (t_done - deck.measured(log, "t_en")) / deck.T_CLK
    try:
        time, (q_hs, q_ls) = measure.read_table(env["dir"] / "calibration_outputs.txt", 2)
        # hold falls one reference period after cal_done, so the window closes half a period after it
        high = measure.time_high(time, [q_hs, q_ls], env["vdd"] / 10, deck.SUPPLY_RAMP[1], t_done + deck.T_CLK / 2)
        ramp_peak = measure.peak(time, [q_hs, q_ls], 0.0, deck.SUPPLY_RAMP[1])
    except measure.MeasureError as error:
        sys.exit(f"calibration: {error}")
    print(f"cal_cycles = {cycles:.4g}")
    print(f"cal_word = {word}")
    print(f"cal_word_expected = {expected:.5g}")
    print(f"cal_word_error = {abs(word - expected):.4g}")
    print(f"cal_high_ns = {high * 1e9:.4g}")
    print(f"ramp_output_peak_v = {ramp_peak:.3g}")


if __name__ == "__main__":
    main()
