"""Dark start state"""

import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dark_start  # noqa: E402
import settle_nodeset  # noqa: E402

DARK = {"vbat": 1.0, "xdut.vaux": 0.9999, "xdut.bias_ok": 0.9998, "xdut.q": 1e-7, "xdut.nbias": 0.113}
LINE = re.compile(r"\.nodeset v\((\S+)\)=\{dark_start_corner == 1 \? (\S+) : "
                  r"\(dark_start_corner == 2 \? (\S+) : (\S+)\)\}$")


def table_nets(text):
    """Net: (ss_cold, ff_hot, tt) of every nodeset line."""
    nets = {}
    for line in text.splitlines():
        if line.startswith(".nodeset"):
            match = LINE.match(line)
            assert match, f"unreadable line {line!r}"
            nets[match.group(1)] = tuple(float(value) for value in match.group(2, 3, 4))
    return nets


def corners(**changes):
    states = {corner: dict(DARK) for corner in ("tt", "ss_cold", "ff_hot")}
    for corner, (name, value) in changes.items():
        states[corner][name] = value
    return states


def test_table_picks_each_corner_by_the_oxide_factor():
    print("dark start: one table from three corners")
    text = dark_start.start_table(corners(ss_cold=("xdut.nbias", 0.166), ff_hot=("xdut.nbias", 0.049)))
    assert text.startswith("* Dark start state of the whole macro\n")
    assert "sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)" in text
    nets = table_nets(text)
    assert list(nets) == sorted(nets) and "vbat" not in nets
    assert nets["xdut.nbias"] == pytest.approx((0.166, 0.049, 0.113))


@pytest.mark.parametrize("name, value", [("xdut.bias_ok", 0.2), ("xdut.vaux", 0.5), ("xdut.q", 0.9)])
@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_table_refuses_a_state_that_is_not_the_dark_start(corner, name, value):
    with pytest.raises(settle_nodeset.RawError, match=f"{name} .* at {corner}"):
        dark_start.start_table(corners(**{corner: (name, value)}))


def test_table_refuses_a_missing_net_and_unequal_nets():
    states = corners()
    del states["ss_cold"]["xdut.q"]
    with pytest.raises(settle_nodeset.RawError, match="xdut.q"):
        dark_start.start_table(states)
    with pytest.raises(settle_nodeset.RawError, match="different nets"):
        dark_start.start_table(corners(ff_hot=("xdut.extra", 0.3)))


def test_committed_table_matches_the_cells(tmp_path):
    """Regenerates the table from three power-ups of about 10 s each in ngspice."""
    print("dark start: regenerating the table from the cells")
    fresh = tmp_path / "dark_start.inc"
    assert dark_start.main(["dark_start.py", str(tmp_path / "run"), str(fresh)]) == 0
    with open(os.path.join(ROOT, "benches", "dark_start.inc")) as handle:
        committed = table_nets(handle.read())
    regenerated = table_nets(fresh.read_text())
    assert sorted(committed) == sorted(regenerated), "run make dark-start"
    worst = max(abs(a - b) for name in committed for a, b in zip(committed[name], regenerated[name]))
    assert worst < 1e-3, f"a net moved {worst:.3g} V, run make dark-start"


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert dark_start.main(["dark_start.py", str(tmp_path / "run"), str(tmp_path / "t.inc")]) == 1
    assert not (tmp_path / "t.inc").exists()


def test_failed_power_up_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert dark_start.main(["dark_start.py", str(tmp_path / "run"), str(tmp_path / "t.inc")]) == 1
    assert not (tmp_path / "t.inc").exists()
