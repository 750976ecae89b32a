import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

LOG = """MISS drift, drift of 3 % at word 711, duty 2047: 2 pulses lost in 10 periods
FAIL tt, calibration: cal_word 622 against 711.43
listed_misses = 1
unknown_outputs = 2
failures = 3
3400 passed, 3 failed
benches/logic_tb.sv:746: $finish called at 214000000000 (1fs)
"""


def test_figures_and_counts_are_read():
    figures, passed = logic.summary(LOG)
    assert figures == {"listed_misses": 1, "unknown_outputs": 2, "failures": 3}
    assert passed == 3400


def test_failures_must_match_the_failed_checks():
    with pytest.raises(logic.BenchError):
        logic.summary(LOG.replace("3400 passed, 3 failed", "3400 passed, 30 failed"))


@pytest.mark.parametrize("line", ["failures = 3\n", "unknown_outputs = 2\n", "listed_misses = 1\n"])
def test_a_missing_figure_fails(line):
    with pytest.raises(logic.BenchError):
        logic.summary(LOG.replace(line, ""))


def test_a_garbled_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.summary(LOG.replace("unknown_outputs = 2", "unknown_outputs = x"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.summary(LOG + "failures = 0\n")


def test_a_run_that_stops_early_fails():
    with pytest.raises(logic.BenchError):
        logic.summary(LOG.replace("$finish called", "stopped"))


def test_a_run_with_no_passed_check_fails():
    with pytest.raises(logic.BenchError):
        logic.summary(LOG.replace("3400 passed", "0 passed"))


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.summary("")


def test_the_table_is_compiled_before_the_logic_that_reads_it():
    assert logic.SOURCES.index("rtl/rivel_table.sv") < logic.SOURCES.index("rtl/rivel_ctrl.sv")
    assert all((ROOT / source).is_file() for source in logic.SOURCES)


HEADER = """module rivel_ctrl #(
    parameter int K_OFF = -3,
    parameter int E_SET = 25,
    parameter int GUARD = 32
) (
"""


def test_offsets_are_read_with_their_signs():
    assert logic.offsets(HEADER) == {"K_OFF": -3, "E_SET": 25, "GUARD": 32}


def test_the_offsets_of_the_logic_are_read():
    values = logic.offsets((ROOT / "rtl" / "rivel_ctrl.sv").read_text())
    assert set(values) == {"K_OFF", "E_SET", "GUARD"}


@pytest.mark.parametrize("line", ["    parameter int E_SET = 25,\n", "    parameter int GUARD = 32\n"])
def test_a_missing_offset_fails(line):
    with pytest.raises(logic.BenchError):
        logic.offsets(HEADER.replace(line, ""))


def test_an_offset_that_is_no_integer_fails():
    with pytest.raises(logic.BenchError):
        logic.offsets(HEADER.replace("K_OFF = -3", "K_OFF = K"))


def test_an_offset_given_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.offsets(HEADER + "    parameter int K_OFF = 4,\n")
