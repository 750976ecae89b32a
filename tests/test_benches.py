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


def test_the_spread_settings_lead_the_logic_inputs_most_significant_bit_first():
    import pytest
    from rivel import deck

    line = next(line for line in deck.logic(ss_en=1, ss_rate=0x8001, ss_start=32) if line.startswith("alogic"))
    inputs = line.split("[")[1].split("]")[0].split()
    assert len(inputs) == 69
    spread = inputs[:30]
    assert spread[0] == "d_hi" and spread[1:6] == ["d_lo"] * 5
    assert spread[8] == "d_hi" and spread[23] == "d_hi" and spread[9:23] == ["d_lo"] * 14
    assert spread[24:29] == ["d_lo"] * 5 and spread[29] == "d_hi"
    assert deck.logic() == deck.logic(ss_en=0, ss_depth=0, ss_rate=0, ss_profile=0, ss_start=0)
    with pytest.raises(ValueError, match="ss_depth 32"):
        deck.spread_nodes(ss_depth=32)
    with pytest.raises(ValueError, match="no spread setting"):
        deck.spread_nodes(ss_phase=1)


def spread_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("spread_bench", ROOT / "benches" / "spread.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_spread_period_follows_the_profile_level():
    spread = spread_bench()

    assert spread.level(spread.sweep(32, 0, 0), 0) == 1023
    assert spread.level(spread.sweep(31, 0, 0), 0) == 992
    assert spread.level(spread.sweep(32, 16384, 3), 0) == 1017
    assert spread.level(spread.sweep(63, 1 << 18, 1), 1) == 0
    assert spread.level(0x5A5A5A, 1) == 0x5A5A5A >> 14
    # full depth lengthens the period by 31/256 of the level
    assert spread.period_steps(1024, 31, 512) == 1024 + 62
    assert spread.period_steps(1024, 31, 256) == 1024 + 31
    assert spread.period_steps(1024, 31, 1) == 1024 + 31 / 256
    assert spread.extra(715, 31, 1023) == 715 * 31 * 1023 // 128


def test_the_spread_phase_puts_the_second_set_inside_its_stretch_at_every_word():
    spread = spread_bench()

    for word in range(479, 967):
        first = spread.extra(word, spread.SS_DEPTH, 1023)
        phase = spread.phase_for(word, first)
        first_set = phase * word / 2048 + spread.E_SET
        second_set = first_set + first / 2048
        assert abs(second_set - (word + spread.E_SET - spread.INSIDE)) < 0.5
        assert spread.in_stretch(second_set, word, spread.MARGIN)
        assert not spread.in_stretch(first_set, word)
        # the first pulse of half a spread period ends after the next reference edge
        assert first_set + (word + first / 2048) / 2 > word
