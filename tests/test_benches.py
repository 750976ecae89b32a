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
