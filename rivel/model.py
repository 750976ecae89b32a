"""The real-number model's parameters from a transistor run, and rivel_ctrl with the model in Icarus."""

import subprocess
from pathlib import Path

from rivel import deck, measure, restart, sweep

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "rtl/rivel_pkg.sv", "rtl/rivel_table.sv", "rtl/rivel_ctrl.sv", "model/rivel_model.sv", "benches/model_tb.sv",
]
PARAMETERS = ["T_R", "T_DCO", "T_START", "T_LINE", "T_SET", "T_RESET", "T_DEAD"]
DUTY_CODES = 2048

# periods that each duty code is held; the last one is measured
REPEAT = 2


def core_timing(time, clk_ref, clk_dco, line_out, q_hs, q_ls, level):
    """Each restart's edges in seconds, with DCO edge 0 the first after its reference edge.

    start: reference edge to edge 0; first_period: edge 0 to edge 1; period: edge 1 to edge 2; delay: edge 2,
    which enters the line, to the line output; set: edge 1, which the set gate passes, to q_hs rising;
    reset: line output to q_hs falling; dead_on: q_ls falling to q_hs rising; dead_off: q_hs falling to
    q_ls rising; on_time.
    """
    delays, _ = restart.sweep_timing(time, clk_ref, clk_dco, line_out, level)
    starts = restart.restarts(time, clk_ref, level)
    dco_edges = measure.rising_edges(time, clk_dco, level)
    rows = []
    for start, end, delay in zip(starts, starts[1:] + [time[-1]], delays):
        edges = [t for t in dco_edges if start <= t < end]
        if len(edges) <= restart.LINE_EDGE:
            raise measure.MeasureError(f"{len(edges)} DCO edges in the restart at {start:g} s")
        set_edge, line_edge = edges[restart.SET_EDGE], edges[restart.LINE_EDGE]
        line = line_edge + delay
        hs_rise = measure.switch_time(time, q_hs, level, start, end, 1)
        if not set_edge < hs_rise < line_edge:
            raise measure.MeasureError(f"q_hs rose at {hs_rise:g} s, not after the set gate's edge")
        ls_fall = measure.switch_time(time, q_ls, level, start, end, -1)
        hs_fall = measure.switch_time(time, q_hs, level, hs_rise, end, -1)
        ls_rise = measure.switch_time(time, q_ls, level, hs_fall, end, 1)
        if hs_fall < line:
            raise measure.MeasureError(f"q_hs fell before the line output in the restart at {start:g} s")
        rows.append({
            "start": edges[0] - start,
            "first_period": edges[1] - edges[0],
            "period": line_edge - set_edge,
            "delay": delay,
            "set": hs_rise - set_edge,
            "reset": hs_fall - line,
            "dead_on": hs_rise - ls_fall,
            "dead_off": ls_rise - hs_fall,
            "on_time": hs_fall - hs_rise,
        })
    return rows


def mean(values):
    return sum(values) / len(values)


def parameters(rows):
    """The model's parameters in seconds: the fitted step, the delay at code 0, means of the rest.

    The first period of a restart is not the steady one, so T_START is taken from edge 1 less one period:
    the model's gated edges then fall where the transistors' do.
    """
    if len(rows) != restart.CODES:
        raise measure.MeasureError(f"{len(rows)} restarts, expected {restart.CODES}")
    step, _ = measure.line_fit([row["delay"] for row in rows])
    period = mean([row["period"] for row in rows])
    return {
        "T_R": step,
        "T_DCO": period,
        "T_START": mean([row["start"] + row["first_period"] for row in rows]) - period,
        "T_LINE": rows[0]["delay"],
        "T_SET": mean([row["set"] for row in rows]),
        "T_RESET": mean([row["reset"] for row in rows]),
        "T_DEAD": mean([row[key] for row in rows for key in ("dead_on", "dead_off")]),
    }


def read_run(text):
    """Periods (time, duty, set edge, line edge, tcode) and q_hs changes (time, level) printed by the bench.

    Times are in seconds, an edge of -1 marks a gate that passed nothing and -2 one that passed two edges;
    the run must end with its closing line.
    """
    periods, changes, done = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "period" and len(fields) == 6:
                periods.append((float(fields[1]) * 1e-12, int(fields[2]), int(fields[3]), int(fields[4]),
                                int(fields[5], 16)))
            elif fields[0] == "q_hs" and len(fields) == 3 and fields[2] in ("0", "1"):
                changes.append((float(fields[1]) * 1e-12, int(fields[2])))
            elif fields[0] == "done" and len(fields) == 1:
                done = True
            else:
                raise ValueError(line)
        except ValueError as error:
            raise measure.MeasureError(f"model run, line {number}: cannot read {error}") from error
    if not done:
        raise measure.MeasureError("the model run did not finish")
    if not periods:
        raise measure.MeasureError("the model run has no period")
    return periods, changes


def widths(changes, starts, period):
    """Width of the q_hs pulse that rises in each period, 0 where none rises."""
    if not changes:
        return [0.0] * len(starts)
    time, value, level = [0.0], [0], 0
    for t, new in changes:
        if t < time[-1]:
            raise measure.MeasureError("q_hs changes run backwards")
        time += [t, t]
        value += [level, new]
        level = new
    time.append(max(time[-1], starts[-1] + period))
    value.append(level)
    found = measure.pulses(time, value, 0.5, 1)
    rises = [t for t, direction in measure.crossings(time, value, 0.5) if direction > 0]
    result = []
    for start in starts:
        inside = [pulse for pulse in found if start <= pulse[0] < start + period]
        if not inside and any(start <= t < start + period for t in rises):
            raise measure.MeasureError(f"the pulse from {start:g} s does not end")
        result.append(inside[0][1] - inside[0][0] if inside else 0.0)
    return result


def t_code(fine):
    return sum(sweep.t_bit(index, fine) << index for index in range(restart.CODES))


def fine_code(tcode):
    for fine in range(restart.CODES):
        if t_code(fine) == tcode:
            return fine
    raise measure.MeasureError(f"tcode {tcode:04x} is no fine code")


def placement(periods, index, word, k_off):
    """Set code, reset code, whether the reset falls in the next period, and the on-time in steps of the pulse
    set in the period at index, from the gates' edges; None where the period has no set.

    A set on code k passes DCO edge k + 1 and a reset at coarse c enters the line on edge c + 1.
    """
    _, _, set_edge, line_edge, tcode = periods[index]
    if set_edge == -1:
        return None
    if set_edge < 1 or line_edge == -2 or line_edge == set_edge:
        raise measure.MeasureError(f"period {index}: set gate edge {set_edge}, line edge {line_edge}")
    crossing = line_edge < set_edge
    if crossing:
        if index + 1 >= len(periods) or periods[index + 1][3] < 1:
            raise measure.MeasureError(f"period {index}: the set has no reset")
        _, _, _, line_edge, tcode = periods[index + 1]
    set_code = set_edge - 1
    reset_code = 16 * (line_edge - 1) + fine_code(tcode)
    return set_code, reset_code, crossing, reset_code - 16 * set_code + k_off + (word if crossing else 0)


def simulate(folder, values, cal_word, codes, repeat=REPEAT):
    """rivel_ctrl with the model from the word loaded through cal_set, each duty code held for repeat periods.

    Returns the periods as read_run gives them and the width of the q_hs pulse that rises in each.
    """
    folder = Path(folder).resolve()
    if not codes or len(codes) > DUTY_CODES:
        raise measure.MeasureError(f"{len(codes)} codes, 1 to {DUTY_CODES} allowed")
    listing = folder / "model_codes.hex"
    listing.write_text("".join(f"{code:03x}\n" for code in codes))
    overrides = [f"-Pmodel_tb.{name}={values[name] * 1e12:.4f}" for name in PARAMETERS]
    overrides.append(f"-Pmodel_tb.WORD={cal_word}")
    binary = folder / "model_tb.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary), *overrides, *[str(ROOT / s) for s in SOURCES]]
    run_line = ["vvp", "-n", str(binary), f"+codes={listing}", f"+count={len(codes)}", f"+repeat={repeat}"]
    try:
        built = subprocess.run(compile_line, capture_output=True, text=True)
        if built.returncode != 0:
            raise measure.MeasureError(f"iverilog failed: {built.stderr.strip()}")
        ran = subprocess.run(run_line, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise measure.MeasureError(f"cannot run Icarus: {error}") from error
    (folder / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise measure.MeasureError(f"the model run failed, see {folder / 'model_tb.log'}")
    periods, changes = read_run(ran.stdout)
    if len(periods) != len(codes) * repeat + 1:
        raise measure.MeasureError(f"{len(periods)} periods ran, expected {len(codes) * repeat + 1}")
    return periods, widths(changes, [period[0] for period in periods], deck.T_CLK)


def sweep_duty(cal_word, fine, k_off):
    """The duty code nearest the middle of those that ask for a set on code 0 and the reset code 16 + fine."""
    steps = restart.CODES + fine + k_off
    duty = round(steps * DUTY_CODES / cal_word)
    if not 0 < duty < DUTY_CODES or (duty * cal_word + DUTY_CODES // 2) // DUTY_CODES != steps:
        raise measure.MeasureError(f"no duty code gives {steps} steps at word {cal_word}")
    return duty


def fine_sweep_error(folder, values, cal_word, on_times, k_off):
    """Worst |model - transistors| over the deck's fine codes in units of T_R, with its code.

    The logic must place each pulse as the transistor deck does: a set on code 0 and the reset code 16 + fine
    in the same period.
    """
    if len(on_times) != restart.CODES:
        raise measure.MeasureError(f"{len(on_times)} transistor on-times, expected {restart.CODES}")
    codes = [sweep_duty(cal_word, fine, k_off) for fine in range(restart.CODES)]
    periods, found = simulate(folder, values, cal_word, codes)
    measured = []
    for fine in range(restart.CODES):
        index = (fine + 1) * REPEAT - 1
        placed = placement(periods, index, cal_word, k_off)
        if placed is None or placed[:3] != (0, restart.CODES + fine, False):
            raise measure.MeasureError(f"the logic placed (set code, reset code, crossing) {placed and placed[:3]} "
                                       f"for duty {codes[fine]}, fine code {fine}")
        measured.append(found[index])
    error, code = measure.worst_error(measured, on_times)
    return error / values["T_R"], code, measured


def duty_record(folder, values, cal_word, k_off):
    """Every duty code's pulse at phase 0, from the last of its periods, against D T_CLK / 2048 in seconds."""
    periods, found = simulate(folder, values, cal_word, list(range(DUTY_CODES)))
    record = []
    for duty in range(DUTY_CODES):
        index = (duty + 1) * REPEAT - 1
        if periods[index][1] != duty:
            raise measure.MeasureError(f"period {index} ran duty {periods[index][1]}, expected {duty}")
        placed = placement(periods, index, cal_word, k_off)
        set_code, reset_code, crossing, steps = placed if placed else (None, None, False, 0)
        programmed = duty * deck.T_CLK / DUTY_CODES
        record.append({
            "duty": duty,
            "set_code": set_code,
            "reset_code": reset_code,
            "crossing": crossing,
            "on_steps": steps,
            "ontime": found[index],
            "programmed": programmed,
            "error": found[index] - programmed,
        })
    return record


def record_summary(record, limit):
    """The entry of the record with the largest |error|, and the duty codes whose |error| exceeds limit."""
    if not record:
        raise measure.MeasureError("empty record")
    worst = max(record, key=lambda entry: abs(entry["error"]))
    return worst, [entry["duty"] for entry in record if abs(entry["error"]) > limit]
