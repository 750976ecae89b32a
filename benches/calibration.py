"""calibration bench: the DCO and the logic from enable to cal_done, enable just after a reference edge."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck  # noqa: E402

# the enable misses the edge at 50 ns, the slowest case for the synchroniser
ENABLE = 51e-9
END = 1150e-9


def main():
    env = deck.environment()
    lines = deck.preamble(env, "calibration bench, dco and logic")
    lines += deck.clock()
    lines += deck.driven("rst_n", deck.steps([(0, 0), (20e-9, 1)]))
    lines += deck.driven("en", deck.steps([(0, 0), (ENABLE, 1)]))
    lines += deck.driven("line_idle", deck.steps([(0, 1)]))
    lines += deck.logic(duty_nodes=deck.constant_nodes("duty", 1024, 11), cal_set="d_lo",
                        driven=["free", "pulse_en"])
    lines += ["xdco clk_ref line_idle free pulse_en hold clk_dco run vdd 0 dco"]
    lines += [line for line in deck.loads() if "q_" not in line]
    lines += [
        ".control",
        deck.tran(END),
        "meas tran t_en when v(en)={vdd/2} rise=1",
        "meas tran t_done when v(cal_done)={vdd/2} rise=1",
        "meas tran t_start when v(clk_dco)={vdd/2} rise=20",
        "meas tran t_stop when v(clk_dco)={vdd/2} rise=220",
    ]
    lines += [f"meas tran word{k} find v(cal_word{k}) at={END - 10e-9:.6g}" for k in range(11)]
    lines += [".endc"]
    log = deck.run(env, "calibration", lines)
    word = sum((1 << k) for k in range(11) if deck.measured(log, f"word{k}") > env["vdd"] / 2)
    t_dco = (deck.measured(log, "t_stop") - deck.measured(log, "t_start")) / 200
    expected = 16 * deck.T_CLK / t_dco
    cycles = (deck.measured(log, "t_done") - deck.measured(log, "t_en")) / deck.T_CLK
    print(f"cal_cycles = {cycles:.4g}")
    print(f"cal_word = {word}")
    print(f"cal_word_expected = {expected:.5g}")
    print(f"cal_word_error = {abs(word - expected):.4g}")


if __name__ == "__main__":
    main()
