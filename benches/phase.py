"""phase bench: the whole circuit at a late phase, three periods whose pulses end in the next period.

The word is the pwm bench's, 16 T_CLK / T_DCO of two free periods of the DCO alone, loaded through cal_set.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

# every set about 0.8 of a period after its reference edge, and a 50 % pulse that ends in the next period
PHASE = 1638
DUTY = 1024
PULSES = 3
FIRST_PERIOD = 250e-9
RUNT_NS = 1.0

# duty 0 from the fourth period, which then runs the ring only for the third pulse's carried reset,
# about (PHASE + DUTY) / 2048 - 1 of a period and up to 60 steps after its reference edge
TAIL = 15e-9


def main():
    env = deck.environment()
    try:
        word = deck.word(deck.free_period(env, "phase bench"))
    except measure.MeasureError as error:
        sys.exit(f"phase: {error}")
    period = deck.T_CLK
    changes = [(0, DUTY), (FIRST_PERIOD + (PULSES - 1) * period + 10e-9, 0)]
    lines = deck.whole_circuit(env, "phase bench, whole circuit", changes, word=word, phase=PHASE)
    last_reset = (PHASE + DUTY) / 2048 - 1
    end = FIRST_PERIOD + (PULSES + last_reset) * period + TAIL
    references = [FIRST_PERIOD + k * period for k in range(PULSES + 1)]
    supply = f"meas tran supply avg i(vcore) from={references[1]:.6g} to={references[2]:.6g}"
    lines += deck.outputs_control(env, "phase", end, sources=["vcore"], measures=[supply])
    log = deck.run(env, "phase", lines)
    release = deck.release_before(log, FIRST_PERIOD, "phase")
    try:
        time, (q_hs, q_ls) = deck.outputs(env, "phase")
        half = env["vdd"] / 2
        found = measure.train(time, q_hs, half, FIRST_PERIOD, PULSES)
        rises = [rise for rise, _ in found]
        widths = [fall - rise for rise, fall in found]
        set_error, _ = measure.interval_error(rises, period)
        ontime_error, _ = measure.worst_error(widths, [DUTY / 2048 * period] * PULSES)
        runts = measure.output_runts(time, (q_hs, q_ls), half, RUNT_NS * 1e-9, release)
        dead = measure.dead_time(time, q_hs, q_ls, half)
    except measure.MeasureError as error:
        sys.exit(f"phase: {error}")

    # the case needs pulses that end after the next reference edge
    crossing = measure.spanning(found, references)
    if crossing == 0:
        sys.exit("phase: no pulse crosses a reference edge")

    deck.print_runts(runts)
    figures = [
        ("cal_word", f"{word}"),
        ("set_error_ns", f"{set_error * 1e9:.4g}"),
        ("ontime_error_ns", f"{ontime_error * 1e9:.4g}"),
        ("runts", f"{len(runts)}"),
        ("deadtime_ns", f"{dead * 1e9:.4g}"),
        ("power_mw", f"{-deck.measured(log, 'supply') * env['vdd'] * 1e3:.4g}"),
        ("crossing_pulses", f"{crossing}"),
    ]
    for k, ((rise, _), width) in enumerate(zip(found, widths)):
        own = max(edge for edge in references if edge <= rise)
        figures.append((f"set_{k + 1}_ns", f"{(rise - own) * 1e9:.5g}"))
        figures.append((f"ontime_{k + 1}_ns", f"{width * 1e9:.5g}"))
    deck.report(figures)


if __name__ == "__main__":
    main()
