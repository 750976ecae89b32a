"""codestep bench: four periods stepping the reset code by 15 elements, across a coarse boundary and by 1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

FIRST_SET = 250e-9
RUNT_NS = 1.0

# with the word 2047 the scaled duty equals the duty code for codes below 1024
WORD = 2047
STEPS = [0, 15, 16, 17]


def first_coarse(offset):
    """The first coarse code whose fine code 0 a set on code 0 can reach: the shortest on-time is 16 steps,
    and its reset code is the on-time less K_OFF."""
    return -(-(16 - offset) // 16)


def main():
    env = deck.environment()
    offset = deck.k_off()
    coarse = first_coarse(offset)
    duties = [16 * coarse + step + offset for step in STEPS]
    changes = [(0, duties[0])] + [
        (FIRST_SET + k * deck.T_CLK + 10e-9, duty) for k, duty in enumerate(duties[1:])
    ]
    lines = deck.whole_circuit(env, "codestep bench, whole circuit", changes, word=WORD)
    end = FIRST_SET + (len(STEPS) - 0.5) * deck.T_CLK
    lines += deck.outputs_control(env, "codestep", end)
    log = deck.run(env, "codestep", lines)
    try:
        time, (q_hs, q_ls) = deck.outputs(env, "codestep")
        half = env["vdd"] / 2
        release = deck.measured(log, "t_release")
        found = measure.output_runts(time, (q_hs, q_ls), half, RUNT_NS * 1e-9, release)
        widths = [fall - rise for rise, fall in measure.train(time, q_hs, half, FIRST_SET, len(STEPS))]
    except measure.MeasureError as error:
        sys.exit(f"codestep: {error}")
    step = (widths[1] - widths[0]) / (STEPS[1] - STEPS[0])
    if step <= 0:
        sys.exit(f"codestep: on-time does not grow with the fine code ({step:g} s)")
    boundary = max(
        abs((widths[k + 1] - widths[k]) / step - (STEPS[k + 1] - STEPS[k])) for k in (1, 2)
    )
    deck.print_runts(found)
    print(f"runts = {len(found)}")
    print(f"boundary_error_lsb = {boundary:.4g}")
    print(f"boundary_coarse = {coarse}")
    print(f"codestep_step_ps = {step * 1e12:.4g}")


if __name__ == "__main__":
    main()
