"""drift bench: the whole circuit from a word 12 % above its own DCO's, at 90 % duty for four periods."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

DRIFT = 1.12
DUTY = 1843
FIRST_SET = 250e-9
PERIODS = 4
RUNT_NS = 1.0


def main():
    env = deck.environment()
    t_dco = deck.free_period(env, "drift bench")
    try:
        word = deck.word(t_dco, DRIFT)
    except measure.MeasureError as error:
        sys.exit(f"drift: {error}")
    lines = deck.whole_circuit(env, "drift bench, whole circuit", [(0, DUTY)], word=word)
    end = FIRST_SET + PERIODS * deck.T_CLK + 5e-9
    lines += deck.outputs_control(env, "drift", end)
    log = deck.run(env, "drift", lines)
    release = deck.release_before(log, FIRST_SET, "drift")
    try:
        time, (q_hs, q_ls) = deck.outputs(env, "drift")
        half = env["vdd"] / 2
        sets = [FIRST_SET + k * deck.T_CLK for k in range(PERIODS)]
        lost = measure.lost_pulses(time, q_hs, half, sets, deck.T_CLK)
        found = measure.output_runts(time, (q_hs, q_ls), half, RUNT_NS * 1e-9, release)
        dead = measure.dead_time(time, q_hs, q_ls, half)
        widths = [end_time - start for start, end_time in measure.pulses(time, q_hs, half, 1)]
    except measure.MeasureError as error:
        sys.exit(f"drift: {error}")
    deck.print_runts(found)
    print(f"t_dco_ns = {t_dco * 1e9:.5g}")
    print(f"drift_word = {word}")
    print(f"lost_pulses = {lost}")
    print(f"runts = {len(found)}")
    print(f"deadtime_ns = {dead * 1e9:.4g}")
    for k, width in enumerate(widths):
        print(f"pulse_{k + 1}_ns = {width * 1e9:.5g}")


if __name__ == "__main__":
    main()
