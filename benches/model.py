"""model bench: rivel_core over the fine codes at coarse 0, then rivel_ctrl with the model at the same codes.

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
    """Parameters and on-time of each fine code from one run of rivel_core, with its wall and CPU minutes."""
    window = restart.window(env, "model bench")
    table = "model_edges.txt"
    started, cpu = time.monotonic(), cpu_seconds()
    deck.run(env, "model", restart.deck_lines(env, "model bench, rivel_core", window, table, core=True))
    minutes = ((time.monotonic() - started) / 60, (cpu_seconds() - cpu) / 60)
    moments, waves = measure.read_table(env["dir"] / table, 5)
    rows = model.core_timing(moments, *waves, env["vdd"] / 2)
    return model.parameters(rows), [row["on_time"] for row in rows], minutes


def main():
    env = deck.environment()
    recording = os.environ.get("RIVEL_MODEL") == "record"
    try:
        values, on_times, minutes = transistor_run(env)
        cal_word = deck.word(values["T_DCO"])
        error, code, _ = model.fine_sweep_error(env["dir"], values, cal_word, on_times)
        record = model.duty_record(env["dir"], values, cal_word) if recording else None
    except measure.MeasureError as failure:
        sys.exit(f"model: {failure}")

    figures = {
        "model_error_lsb": f"{error:.4g}",
        "model_error_code": f"{code}",
        "t_r_ps": f"{values['T_R'] * 1e12:.4g}",
        "t_dco_ns": f"{values['T_DCO'] * 1e9:.4g}",
        **{f"{name.lower()}_ps": f"{values[name] * 1e12:.4g}" for name in model.PARAMETERS[2:]},
        "cal_word": f"{cal_word}",
        "spice_minutes": f"{minutes[0]:.3g}",
        "spice_cpu_minutes": f"{minutes[1]:.3g}",
    }
    if record is not None:
        worst, failures = model.record_summary(record, LIMIT)
        figures["record_error_ns"] = f"{abs(worst[4]) * 1e9:.4g}"
        figures["record_error_duty"] = f"{worst[0]}"
        figures["record_failures"] = f"{len(failures)}"
        lines = ["duty,on_steps,ontime_ns,programmed_ns,error_ns"]
        lines += [f"{duty},{steps},{on * 1e9:.6f},{programmed * 1e9:.6f},{delta * 1e9:.6f}"
                  for duty, steps, on, programmed, delta in record]
        (env["dir"] / "model_record.csv").write_text("\n".join(lines) + "\n")
        lines = ["figure,value"] + [f"{name},{value}" for name, value in figures.items()]
        (env["dir"] / "model_parameters.csv").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
