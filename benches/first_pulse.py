"""first_pulse bench: the whole circuit from rst_n and en through a calibration to its first two pulses at 50 % duty."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

# the enable misses the edge at 50 ns, the slowest case for the synchroniser
ENABLE = 51e-9
DUTY = 1024
# cal_done comes about 10.5 periods after the enable and hold falls a period later, so the first
# two sets are the rising edges at 1250 and 1350 ns
FIRST_SETS = [1250e-9, 1350e-9]
END = 1420e-9


def main():
    env = deck.environment()
    lines = deck.whole_circuit(env, "first_pulse bench, whole circuit", [(0, DUTY)], enable=ENABLE)
    measures = [
        f"meas tran t_done when v(cal_done)={env['vdd'] / 2:.4g} rise=1",
        *deck.window_measures(env["vdd"]),
        *[f"meas tran word{k} find v(cal_word{k}) at={FIRST_SETS[0]:.6g}" for k in range(11)],
    ]
    saved = ["en", "clk_dco", "cal_done"] + deck.WORD_NODES
    lines += deck.outputs_control(env, "first_pulse", END, saved=saved, measures=measures)
    log = deck.run(env, "first_pulse", lines)
    word = deck.word_read(env, log, FIRST_SETS[0] + 10e-9)
    release = deck.release_before(log, FIRST_SETS[0], "first_pulse")
    try:
        outputs = deck.outputs(env, "first_pulse")
        figures = deck.calibration_figures(env, log, word, outputs, release)
        time, (q_hs, _) = outputs
        widths = measure.on_times(time, q_hs, env["vdd"] / 2, FIRST_SETS, deck.T_CLK)
        error, _ = measure.worst_error(widths, [DUTY / 2048 * deck.T_CLK] * len(widths))
    except measure.MeasureError as error_text:
        sys.exit(f"first_pulse: {error_text}")
    figures.append(("first_pulse_error_ns", f"{error * 1e9:.4g}"))
    figures += [(f"first_pulse_{k + 1}_ns", f"{width * 1e9:.5g}") for k, width in enumerate(widths)]
    deck.report(figures)


if __name__ == "__main__":
    main()
