"""spread bench: the whole circuit at full spread depth, three pulses of 50 % duty from a late phase.

The word is the pwm bench's, loaded through cal_set. The phase is computed from it so that the first pulse
crosses a reference edge and the second pulse's ideal set falls inside its forbidden stretch, from which it
moves to the first code of the period after, leaving a period without a set.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

DUTY = 1024
PULSES = 3
FIRST_PERIOD = 250e-9
RUNT_NS = 1.0
TAIL = 15e-9

# triangular profile from its peak (h = 1023/1024) at full depth. ss_rate 16384 gives f_m = 9.77 kHz, so
# h falls by 2/1024 a period and the periods of the three pulses differ by under a step
SS_DEPTH = 31
SS_PROFILE = 0
SS_START = 32
SS_RATE = 16384

# the forbidden stretch of a set is [W - GUARD, W + E_SET) steps from its reference edge
GUARD = 32
E_SET = 27

# the second ideal set lies this many steps before the stretch's end, so the next period's first code is
# nearer than the last code before the stretch, and the set moves by this much
INSIDE = 16

# a measured set counts as outside the stretch within this many steps of either end. the bench's reference
# edges are those of its clock source, so the clock buffers and the set path put a set on code 0 about two
# steps after E_SET (28.7 steps at tt)
MARGIN = 3


def sweep(start, rate, plan):
    """The sweep x[23:0] that a plan uses, START's plan being 0."""
    return ((start << 18) + plan * rate) % (1 << 24)


def level(x, profile):
    """The profile level h in 1/1024 at sweep x, for the computed profiles (0 triangular, 1 sawtooth)."""
    if profile == 0:
        rising = (x >> 13) & 1023
        return 1023 - rising if x >> 23 & 1 else rising
    if profile == 1:
        return (x >> 14) & 1023
    raise ValueError(f"profile {profile} is a table, which the bench does not compute")


def extra(word, depth, h):
    """T_i less the word, in 1/2048 steps, at depth in 1/256 and level h in 1/1024."""
    return (word * depth * h) >> 7


def period_steps(word, depth, h):
    """The ideal output period T_i in steps, T_CLK (1 + depth h) with the step T_CLK / word."""
    return word + extra(word, depth, h) / 2048


def plan_period(word, plan):
    """The bench's T_i in steps for the pulse that a plan places."""
    return period_steps(word, SS_DEPTH, level(sweep(SS_START, SS_RATE, plan), SS_PROFILE))


def phase_for(word, first_extra):
    """Phase code that puts the second ideal set INSIDE steps before the end of its forbidden stretch.

    Positions count from E_SET after the reference edge, so the stretch ends at the word itself.
    """
    code = round((word - INSIDE - first_extra / 2048) * 2048 / word)
    if not 0 <= code < 2048:
        raise measure.MeasureError(f"phase {code} does not fit 11 bits at word {word}")
    return code


def in_stretch(offset, word, margin=0):
    """Whether a set offset steps after a reference edge lies in a forbidden stretch narrowed by margin."""
    offset %= word
    return offset >= word - GUARD + margin or offset < E_SET - margin


def main():
    env = deck.environment()
    try:
        word = deck.word(deck.free_period(env, "spread bench"))
        phase = phase_for(word, extra(word, SS_DEPTH, level(sweep(SS_START, SS_RATE, 0), SS_PROFILE)))
    except measure.MeasureError as error:
        sys.exit(f"spread: {error}")
    step = deck.T_CLK / word

    # plans 0, 2 and 3 place the pulses, and duty 0 from the fourth period's plan ends them
    period = deck.T_CLK
    changes = [(0, DUTY), (FIRST_PERIOD + PULSES * period + 10e-9, 0)]
    lines = deck.whole_circuit(env, "spread bench, whole circuit", changes, word=word, phase=phase, ss_en=1,
                               ss_depth=SS_DEPTH, ss_rate=SS_RATE, ss_profile=SS_PROFILE, ss_start=SS_START)
    first_ideal = phase * word / 2048 + E_SET
    last_reset = first_ideal + plan_period(word, 0) + plan_period(word, 2) + DUTY / 2048 * plan_period(word, 3)
    end = FIRST_PERIOD + (last_reset + 16) * step + TAIL
    references = [FIRST_PERIOD + k * period for k in range(int((end - FIRST_PERIOD) / period) + 1)]

    # the supply over each whole reference period before the last set's, which the run does not finish
    supplies = [f"meas tran supply{k} avg i(vcore) from={references[k]:.6g} to={references[k + 1]:.6g}"
                for k in range(PULSES)]
    lines += deck.outputs_control(env, "spread", end, sources=["vcore"], measures=supplies)
    log = deck.run(env, "spread", lines)
    release = deck.release_before(log, FIRST_PERIOD, "spread")
    try:
        time, (q_hs, q_ls) = deck.outputs(env, "spread")
        half = env["vdd"] / 2
        found = measure.train(time, q_hs, half, FIRST_PERIOD, PULSES)
        rises = [rise for rise, _ in found]
        widths = [fall - rise for rise, fall in found]

        # each pulse's period comes from the plan that placed it, the plan of its set's reference period
        plans = [int((rise - FIRST_PERIOD) // period) for rise in rises]
        lengths = [plan_period(word, n) * step for n in plans]
        ideals = [FIRST_PERIOD + first_ideal * step]
        for length in lengths[:-1]:
            ideals.append(ideals[-1] + length)
        set_error, _ = measure.worst_error([b - a for a, b in zip(rises, rises[1:])], lengths[:-1])
        ontime_error, _ = measure.worst_error(widths, [DUTY / 2048 * length for length in lengths])
        runts = measure.output_runts(time, (q_hs, q_ls), half, RUNT_NS * 1e-9, release)
        dead = measure.dead_time(time, q_hs, q_ls, half)
    except measure.MeasureError as error:
        sys.exit(f"spread: {error}")

    # the cases must happen inside the three pulses
    crossing = measure.spanning(found, references)
    empty = sum(1 for n in range(plans[0], plans[-1]) if n not in plans)
    moves = 0
    for ideal, rise, plan in zip(ideals, rises, plans):
        own = FIRST_PERIOD + plan * period
        inside = in_stretch((ideal - own) / step, word, MARGIN)
        if inside and not in_stretch((rise - own) / step, word, MARGIN):
            moves += 1
    sets = ", ".join(f"{(rise - FIRST_PERIOD) * 1e9:.2f}" for rise in rises)
    for count, case in [(crossing, "no pulse crosses a reference edge"),
                        (empty, "no reference period is without a set"),
                        (moves, "no set moves out of a forbidden stretch")]:
        if count == 0:
            sys.exit(f"spread: {case} (sets at {sets} ns from the first period, word {word}, phase {phase})")

    deck.print_runts(runts)
    powers = [-deck.measured(log, f"supply{k}") * env["vdd"] for k in range(PULSES)]
    figures = [
        ("cal_word", f"{word}"),
        ("phase", f"{phase}"),
        ("set_error_ns", f"{set_error * 1e9:.4g}"),
        ("ontime_error_ns", f"{ontime_error * 1e9:.4g}"),
        ("runts", f"{len(runts)}"),
        ("deadtime_ns", f"{dead * 1e9:.4g}"),
        ("power_mw", f"{max(powers) * 1e3:.4g}"),
        ("crossing_pulses", f"{crossing}"),
        ("periods_without_set", f"{empty}"),
        ("stretch_moves", f"{moves}"),
    ]
    for k, ((rise, _), width, length) in enumerate(zip(found, widths, lengths)):
        own = FIRST_PERIOD + plans[k] * period
        figures.append((f"set_{k + 1}_ns", f"{(rise - own) * 1e9:.5g}"))
        figures.append((f"ontime_{k + 1}_ns", f"{width * 1e9:.5g}"))
        figures.append((f"period_{k + 1}_ns", f"{length * 1e9:.5g}"))
    for k, power in enumerate(powers):
        figures.append((f"power_period_{k + 1}_mw", f"{power * 1e3:.4g}"))
    deck.report(figures)


if __name__ == "__main__":
    main()
