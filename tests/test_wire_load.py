"""Wire-load estimates of the leaf cells"""

import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wire_load  # noqa: E402

CELL = """* Test cell
.subckt pair out in bias vss
xa out in tail vss sg13_lv_nmos w=1u l=1u ng=1
xb tail bias vss vss sg13_lv_nmos w=4u l=1u ng=4
xr out top vss rhigh w=0.5u l=10u b=0
.ends pair
"""


def loads_of(text):
    _name, ports, devices, _span = wire_load.parse_cell(text)
    return wire_load.wire_loads(ports, devices)


def test_every_cell_is_up_to_date():
    cells = sorted(path for path in (ROOT / "cells").glob("*.spice") if path.name != "kusolar.spice")
    assert len(cells) == 12
    for path in cells:
        text = path.read_text()
        assert wire_load.updated(text) == text, f"{path.name} needs tools/wire_load.py"


def test_known_loads():
    ground, loads = loads_of(CELL)
    assert ground == "vss"
    assert loads["out"] == pytest.approx(2.0e-15)
    assert loads["tail"] == pytest.approx(1.0e-15 + 1.0e-15 + 0.4e-15)
    assert loads["bias"] == pytest.approx(1.5e-15 + 0.4e-15)
    assert loads["top"] == pytest.approx(1.5e-15)
    assert "vss" not in loads


def test_bulk_and_body_carry_no_wire():
    _ground, loads = loads_of(CELL.replace("xa out in tail vss", "xa out in tail bulk"))
    assert "bulk" not in loads


def test_cell_without_ground_port_uses_global_ground():
    ground, loads = loads_of(CELL.replace("out in bias vss", "out in bias"))
    assert ground == "0"
    assert loads["out"] == pytest.approx(2.0e-15)


def test_update_is_stable_and_replaces_old_loads():
    once = wire_load.updated(CELL)
    assert "cwire_out out vss 2.0f" in once
    assert wire_load.updated(once) == once
    wider = once.replace("w=4u l=1u ng=4", "w=8u l=1u ng=8")
    assert "cwire_tail tail vss 2.8f" in wire_load.updated(wider)


@pytest.mark.parametrize("text", [
    CELL + CELL,
    CELL.replace("sg13_lv_nmos w=1u", "nokit_nmos w=1u"),
    CELL.replace("xa out in tail vss", "xa out in tail"),
    CELL.replace("xr out", "rr out"),
    "",
])
def test_garbled_cell_fails(text):
    with pytest.raises(wire_load.NetlistError):
        wire_load.updated(text)


def test_loads_without_heading_fail():
    with pytest.raises(wire_load.NetlistError):
        wire_load.updated(CELL.replace(".ends pair", "cwire_out out vss 2f\n.ends pair"))


def test_check_mode_reports_stale_cell(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(CELL)
    assert wire_load.main(["--check", str(path)]) == 1
    assert path.read_text() == CELL
    assert wire_load.main([str(path)]) == 0
    assert wire_load.main(["--check", str(path)]) == 0
