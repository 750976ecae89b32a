import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kit_cells(paths):
    text = "".join(path.read_text() for path in paths)
    return set(re.findall(r"sky130_fd_sc_hd__[a-z0-9_]+", text))


def test_every_kit_cell_of_the_circuit_is_listed_for_each_bench():
    config = tomllib.loads((ROOT / "signoff" / "rivel.toml").read_text())
    used = kit_cells(list((ROOT / "cells").glob("*.spice")) + list((ROOT / "rivel").glob("*.py")))
    used |= kit_cells((ROOT / "benches").glob("*.py"))
    # a bench that no corner bears on simulates no circuit
    for bench in [bench for bench in config["bench"] if "no_corners" not in bench]:
        listed = set(bench["cell"])
        assert used <= listed, f"{bench['name']} lacks {sorted(used - listed)}"


def test_the_offset_is_read_from_the_logic():
    from rivel import deck

    text = (ROOT / "rtl" / "rivel_ctrl.sv").read_text()
    assert f"K_OFF = {deck.k_off()}" in text


def test_the_outputs_control_saves_what_it_reads_and_writes_the_bench_table():
    from rivel import deck

    env = {"vdd": 1.8}
    lines = deck.outputs_control(env, "phase", 400e-9, sources=["vcore"], measures=["meas tran x avg v(q_hs)"])
    assert lines[0] == ".save v(hold) v(q_hs) v(q_ls) vcore#branch"
    assert lines[1] == ".control" and lines[-1] == ".endc"
    assert "meas tran t_release when v(hold)=0.9 fall=1" in lines
    assert lines.index("meas tran x avg v(q_hs)") < lines.index("wrdata phase_outputs.txt v(q_hs) v(q_ls)")


def test_a_release_outside_the_period_before_the_first_set_ends_the_bench():
    import pytest
    from rivel import deck

    assert deck.release_before("t_release = 2.0e-07\n", 250e-9, "phase") == 2.0e-07
    for log in ["t_release = 1.4e-07\n", "t_release = 2.6e-07\n"]:
        with pytest.raises(SystemExit, match="phase: hold fell"):
            deck.release_before(log, 250e-9, "phase")
