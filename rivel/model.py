"""The real-number model's parameters from a transistor run, and rivel_ctrl with the model in Icarus."""

import subprocess
from pathlib import Path

from rivel import deck, measure, restart, sweep

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/rivel_pkg.sv", "rtl/rivel_ctrl.sv", "model/rivel_model.sv", "benches/model_tb.sv"]
PARAMETERS = ["T_R", "T_DCO", "T_START", "T_LINE", "T_SET", "T_RESET", "T_DEAD"]
DUTY_CODES = 2048


def core_timing(time, clk_ref, clk_dco, line_out, q_hs, q_ls, level):
    """Each restart's edges, from its reference edge, in seconds.

    start: reference to the first DCO edge; period: first to second DCO edge, which enters the line;
    delay: entering edge to the line output; set: reference to q_hs rising; reset: line output to q_hs
    falling; dead_on: q_ls falling to q_hs rising; dead_off: q_hs falling to q_ls rising; on_time.
    """
    delays, periods = restart.sweep_timing(time, clk_ref, clk_dco, line_out, level)
    starts = restart.restarts(time, clk_ref, level)
    rows = []
    for start, end, delay, period in zip(starts, starts[1:] + [time[-1]], delays, periods):
        first = measure.switch_time(time, clk_dco, level, start, end, 1)
        line = first + period + delay
        hs_rise = measure.switch_time(time, q_hs, level, start, end, 1)
        ls_fall = measure.switch_time(time, q_ls, level, start, end, -1)
        hs_fall = measure.switch_time(time, q_hs, level, hs_rise, end, -1)
        ls_rise = measure.switch_time(time, q_ls, level, hs_fall, end, 1)
        if hs_fall < line:
            raise measure.MeasureError(f"q_hs fell before the line output in the restart at {start:g} s")
        rows.append({
            "start": first - start,
            "period": period,
            "delay": delay,
            "set": hs_rise - start,
            "reset": hs_fall - line,
            "dead_on": hs_rise - ls_fall,
            "dead_off": ls_rise - hs_fall,
            "on_time": hs_fall - hs_rise,
        })
    return rows


def mean(values):
    return sum(values) / len(values)


def parameters(rows):
    """The model's parameters in seconds: the fitted step, the delay at code 0, means of the rest."""
    if len(rows) != restart.CODES:
        raise measure.MeasureError(f"{len(rows)} restarts, expected {restart.CODES}")
    step, _ = measure.line_fit([row["delay"] for row in rows])
    return {
        "T_R": step,
        "T_DCO": mean([row["period"] for row in rows]),
        "T_START": mean([row["start"] for row in rows]),
        "T_LINE": rows[0]["delay"],
        "T_SET": mean([row["set"] for row in rows]),
        "T_RESET": mean([row["reset"] for row in rows]),
        "T_DEAD": mean([row[key] for row in rows for key in ("dead_on", "dead_off")]),
    }


def read_run(text):
    """Set edges (time, duty, on_steps, coarse, tcode) and q_hs changes (time, level) printed by the bench.

    Times are in seconds; the run must end with its closing line.
    """
    sets, changes, done = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "set" and len(fields) == 6:
                sets.append((float(fields[1]) * 1e-12, int(fields[2]), int(fields[3]), int(fields[4]),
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
    if not sets:
        raise measure.MeasureError("the model run set no pulse")
    return sets, changes


def widths(changes, sets, period):
    """Width of the q_hs pulse that starts in each period from a set edge, 0 where none starts."""
    if not changes:
        return [0.0] * len(sets)
    time, value, level = [0.0], [0], 0
    for t, new in changes:
        if t < time[-1]:
            raise measure.MeasureError("q_hs changes run backwards")
        time += [t, t]
        value += [level, new]
        level = new
    time.append(max(time[-1], sets[-1] + period))
    value.append(level)
    found = measure.pulses(time, value, 0.5, 1)
    rises = [t for t, direction in measure.crossings(time, value, 0.5) if direction > 0]
    result = []
    for start in sets:
        inside = [pulse for pulse in found if start <= pulse[0] < start + period]
        if not inside and any(start <= t < start + period for t in rises):
            raise measure.MeasureError(f"the pulse from {start:g} s does not end")
        result.append(inside[0][1] - inside[0][0] if inside else 0.0)
    return result


def simulate(folder, values, cal_word, codes, steps=False):
    """rivel_ctrl with the model from the word loaded through cal_set, one period for each code.

    codes are duty codes, or with steps the on_steps that each period must reach. Returns the set edges
    and the on-time of each period.
    """
    folder = Path(folder)
    if not codes or len(codes) > DUTY_CODES:
        raise measure.MeasureError(f"{len(codes)} codes, 1 to {DUTY_CODES} allowed")
    listing = folder / "model_codes.hex"
    listing.write_text("".join(f"{code:03x}\n" for code in codes))
    overrides = [f"-Pmodel_tb.{name}={values[name] * 1e12:.4f}" for name in PARAMETERS]
    overrides.append(f"-Pmodel_tb.WORD={cal_word}")
    binary = folder / "model_tb.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary), *overrides, *[str(ROOT / s) for s in SOURCES]]
    run_line = ["vvp", "-n", str(binary), f"+codes={listing}", f"+count={len(codes)}"]
    if steps:
        run_line.append("+steps")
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
    sets, changes = read_run(ran.stdout)
    if len(sets) != len(codes):
        raise measure.MeasureError(f"{len(sets)} periods ran, expected {len(codes)}")
    return sets, widths(changes, [edge[0] for edge in sets], deck.T_CLK)


def t_code(fine):
    return sum(sweep.t_bit(index, fine) << index for index in range(restart.CODES))


def fine_sweep_error(folder, values, cal_word, on_times):
    """Worst |model - transistors| over the fine codes at coarse 0 in units of T_R, with its code."""
    if len(on_times) != restart.CODES:
        raise measure.MeasureError(f"{len(on_times)} transistor on-times, expected {restart.CODES}")
    sets, found = simulate(folder, values, cal_word, list(range(restart.CODES)), steps=True)
    for fine, (_, _, on_steps, coarse, tcode) in enumerate(sets):
        if on_steps != fine or coarse != 0 or tcode != t_code(fine):
            raise measure.MeasureError(f"the logic ran on_steps {on_steps}, coarse {coarse}, tcode {tcode:04x} "
                                       f"for fine code {fine}")
    error, code = measure.worst_error(found, on_times)
    return error / values["T_R"], code, found


def duty_record(folder, values, cal_word):
    """Every duty code's on_steps, model on-time and error against D T_CLK / 2048, in seconds."""
    sets, found = simulate(folder, values, cal_word, list(range(DUTY_CODES)))
    record = []
    for (_, duty, on_steps, _, _), on_time in zip(sets, found):
        programmed = duty * deck.T_CLK / DUTY_CODES
        record.append((duty, on_steps, on_time, programmed, on_time - programmed))
    return record


def record_summary(record, limit):
    """The entry of the record with the largest |error|, and the duty codes whose |error| exceeds limit."""
    if not record:
        raise measure.MeasureError("empty record")
    worst = max(record, key=lambda entry: abs(entry[4]))
    return worst, [entry[0] for entry in record if abs(entry[4]) > limit]
