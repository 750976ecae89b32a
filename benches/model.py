"""model bench: rivel_core over the fine codes, set on code 0 and reset on coarse 1, then rivel_ctrl with the
model at the same codes.

The model takes its parameters from the same transistor run. With RIVEL_MODEL=record the model also runs
every duty code at the corner's own word, and the run folder gets model_parameters.csv and model_record.csv.
"""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rivel import deck, measure, model, restart  # noqa: E402

LIMIT = 1.5e-9


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def transistor_run(env):
    """Parameters, offsets and on-time of each fine code from one run of rivel_core, with its wall and CPU
    minutes."""
    window = restart.window(env, "model bench")
    table = "model_edges.txt"
    started, cpu = time.monotonic(), cpu_seconds()
    deck.run(env, "model", restart.deck_lines(env, "model bench, rivel_core", window, table, core=True))
    minutes = ((time.monotonic() - started) / 60, (cpu_seconds() - cpu) / 60)
    moments, waves = measure.read_table(env["dir"] / table, 5)
    level = env["vdd"] / 2
    rows = model.core_timing(moments, *waves, level)
    offsets = restart.offsets(*restart.set_reset_timing(moments, *waves[:4], level))
    return model.parameters(rows), offsets, [row["on_time"] for row in rows], minutes


def main():
    env = deck.environment()
    recording = os.environ.get("RIVEL_MODEL") == "record"
    k_off = deck.k_off()
    try:
        values, offsets, on_times, minutes = transistor_run(env)
        cal_word = deck.word(values["T_DCO"])
        error, code, _ = model.fine_sweep_error(env["dir"], values, cal_word, on_times, k_off)
        record = model.duty_record(env["dir"], values, cal_word, k_off) if recording else None
    except measure.MeasureError as failure:
        sys.exit(f"model: {failure}")

    figures = {
        "model_error_lsb": f"{error:.4g}",
        "model_error_code": f"{code}",
        "t_r_ps": f"{values['T_R'] * 1e12:.4g}",
        "t_dco_ns": f"{values['T_DCO'] * 1e9:.4g}",
        **{f"{name.lower()}_ps": f"{values[name] * 1e12:.4g}" for name in model.PARAMETERS[2:]},
        "e_s_steps": f"{offsets['e_set']:.4g}",
        "e_r_steps": f"{offsets['e_reset']:.4g}",
        "k_off_steps": f"{offsets['e_reset'] - offsets['e_set']:.4g}",
        "k_off": f"{offsets['k_off']}",
        "cal_word": f"{cal_word}",
        "spice_minutes": f"{minutes[0]:.3g}",
        "spice_cpu_minutes": f"{minutes[1]:.3g}",
    }
    if record is not None:
        worst, failures = model.record_summary(record, LIMIT)
        figures["record_error_ns"] = f"{abs(worst['error']) * 1e9:.4g}"
        figures["record_error_duty"] = f"{worst['duty']}"
        figures["record_failures"] = f"{len(failures)}"
        lines = ["duty,set_code,reset_code,crossing,on_steps,ontime_ns,programmed_ns,error_ns"]
        for entry in record:
            codes = ["" if entry[key] is None else f"{entry[key]}" for key in ("set_code", "reset_code")]
            lines.append(f"{entry['duty']},{codes[0]},{codes[1]},{int(entry['crossing'])},{entry['on_steps']},"
                         f"{entry['ontime'] * 1e9:.6f},{entry['programmed'] * 1e9:.6f},{entry['error'] * 1e9:.6f}")
        (env["dir"] / "model_record.csv").write_text("\n".join(lines) + "\n")
        lines = ["figure,value"] + [f"{name},{value}" for name, value in figures.items()]
        (env["dir"] / "model_parameters.csv").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
