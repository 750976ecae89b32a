"""pwm bench: the whole circuit from the word 16 T_CLK / T_DCO of its own DCO, at 10, 50 and 90 % duty.

The word is loaded through cal_set, rounded from two free periods of the DCO alone at the same corner, as
the drift bench does. The logic's own calibration word is judged against the same quotient by the
calibration bench (cal_word_error, at most 2 counts), and the whole circuit through a calibration to its
first pulses by the first_pulse bench outside CI.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

DUTIES = [205, 1024, 1843]
LABELS = ["10", "50", "90"]
FIRST_SET = 250e-9

# a long pulse whose reset must leave its forbidden stretch ends in the next period (at the slow corners),
# so a fourth period at duty 0 runs the ring only for that carried reset, which comes within 60 steps
TAIL = 20e-9


def whole_circuit(env, word):
    changes = [(0, DUTIES[0])] + [
        (FIRST_SET + k * deck.T_CLK + 10e-9, duty) for k, duty in enumerate(DUTIES[1:] + [0])
    ]
    lines = deck.whole_circuit(env, "pwm bench, whole circuit", changes, word=word)
    end = FIRST_SET + len(DUTIES) * deck.T_CLK + TAIL
    middle = FIRST_SET + deck.T_CLK
    supply = f"meas tran supply avg i(vcore) from={middle:.6g} to={middle + deck.T_CLK:.6g}"
    lines += deck.outputs_control(env, "pwm", end, sources=["vcore"], measures=[supply])
    log = deck.run(env, "whole", lines)
    time, (q_hs, q_ls) = deck.outputs(env, "pwm")
    half = env["vdd"] / 2
    found = measure.train(time, q_hs, half, FIRST_SET, len(DUTIES))
    widths = [fall - rise for rise, fall in found]
    programmed = [duty / 2048 * deck.T_CLK for duty in DUTIES]
    error, _ = measure.worst_error(widths, programmed)
    release = deck.measured(log, "t_release")
    return {
        "ontime_error_ns": error * 1e9,
        "deadtime_ns": measure.dead_time(time, q_hs, q_ls, half) * 1e9,
        "power_mw": -deck.measured(log, "supply") * env["vdd"] * 1e3,
        "hold_high_ns": measure.time_high(time, [q_hs, q_ls], env["vdd"] / 10, deck.SUPPLY_RAMP[1], release) * 1e9,
        "ramp_output_peak_v": measure.peak(time, [q_hs, q_ls], 0.0, deck.SUPPLY_RAMP[1]),
        **{f"ontime_{label}_ns": width * 1e9 for label, width in zip(LABELS, widths)},
    }


def main():
    env = deck.environment()
    try:
        word = deck.word(deck.free_period(env, "pwm bench"))
        figures = whole_circuit(env, word)
    except measure.MeasureError as error:
        sys.exit(f"pwm: {error}")
    print(f"cal_word = {word}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
