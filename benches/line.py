"""line bench: the DCO's period, then the line's delay at every fine code, each loaded through the chain."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure  # noqa: E402

PERIOD = 12e-9
FIRST_CODE = 34e-9
CODES = 16


def t_bit(index, code):
    return 0 if index < code or index == code + 1 else 1


def main():
    env = deck.environment()
    lines = deck.preamble(env, "line bench, dco and dcdl")
    lines += deck.clock(delay=10e-9, period=PERIOD)

    # free run from the first reference edge to the second, then one restart per code
    lines += deck.driven("free", deck.steps([(0, 1), (16e-9, 0)]))
    lines += deck.driven("hold", deck.steps([(0, 1), (27e-9, 0)]))
    lines += deck.driven("pulse_en", deck.steps([(0, 0), (27e-9, 1)]))
    for index in range(CODES):
        changes = [(0, t_bit(index, 0))]
        changes += [(FIRST_CODE + code * PERIOD - PERIOD / 2, t_bit(index, code)) for code in range(1, CODES)]
        lines += deck.driven(f"tcode{index}", deck.steps(changes))

    # the logic's arm for coarse 0: raised by the first DCO edge, so the second enters the line
    lines += [
        "xarm clk_dco vbench run 0 0 vbench vbench arm sky130_fd_sc_hd__dfrtp_1",
        "xdco clk_ref line_out free pulse_en hold clk_dco run vdd 0 dco",
        "xline clk_dco arm clk_ref " + " ".join(f"tcode{k}" for k in range(CODES)) + " line_out vdd 0 dcdl",
        "xlatch clk_ref line_out pulse_en hold q_hs q_ls vdd 0 latch",
        "cw_line_out line_out 0 4f",
    ]
    lines += deck.loads()
    end = FIRST_CODE + CODES * PERIOD
    lines += [".control", f"tran 100p {end:.6g}"]
    lines += [
        "meas tran t_first when v(clk_dco)={vdd/2} rise=2",
        "meas tran t_last when v(clk_dco)={vdd/2} rise=5",
    ]
    for code in range(CODES):
        start = FIRST_CODE + code * PERIOD - 1e-9
        lines.append(
            f"meas tran delay{code} trig v(clk_dco) val={{vdd/2}} rise=2 td={start:.6g} "
            f"targ v(line_out) val={{vdd/2}} fall=1 td={start:.6g}"
        )
    lines.append(".endc")
    log = deck.run(env, "line", lines)

    t_first, t_last = deck.measured(log, "t_first"), deck.measured(log, "t_last")
    if t_last > 22e-9:
        sys.exit("line: fewer than five DCO edges in the free run")
    t_dco = (t_last - t_first) / 3
    delays = [deck.measured(log, f"delay{code}") for code in range(CODES)]
    try:
        step, inl, dnl = measure.line_linearity(delays)
    except measure.MeasureError as error:
        sys.exit(f"line: {error}")
    print(f"step_ps = {step * 1e12:.4g}")
    print(f"span_error_lsb = {abs(t_dco - 16 * step) / step:.4g}")
    print(f"inl_lsb = {inl:.4g}")
    print(f"dnl_min_lsb = {dnl:.4g}")
    print(f"t_dco_ns = {t_dco * 1e9:.4g}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.4g}")


if __name__ == "__main__":
    main()
