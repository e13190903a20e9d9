"""Settled-state nodesets"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle_nodeset  # noqa: E402

DECK = "* title\nv1 a 0 1\n.control\nop\n.endc\n.end\n"


def write_raw(path, names, kinds, rows):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_last_point_and_nets(tmp_path):
    raw = tmp_path / "settle.raw"
    names = ["time", "v(a)", "xdut.nbias", "n.xdut.xm1.nsg13_lv_nmos#gp", "i(v1)", "ratio"]
    kinds = ["time", "voltage", "voltage", "voltage", "current", "notype"]
    write_raw(raw, names, kinds, [[0, 0.1, 0.2, 0.3, 1e-9, 5], [1e-3, 0.5, 0.107, 0.4, 2e-9, 6]])
    nets = settle_nodeset.node_voltages(settle_nodeset.read_last_point(raw))
    assert nets == {"a": 0.5, "xdut.nbias": 0.107}


def test_deck_gets_nodesets_before_end_and_flag_after_title():
    text = settle_nodeset.settled_deck(DECK, {"b": 2e-3, "a": 0.5}, "pass=zero_up")
    lines = text.splitlines()
    assert lines[:4] == ["* title", ".control", "set pass = zero_up", ".endc"]
    assert lines[-3:] == [".nodeset v(a)=0.5", ".nodeset v(b)=0.002", ".end"]
    assert settle_nodeset.settled_deck(DECK, {"a": 1.0}).splitlines()[1] == "v1 a 0 1"


@pytest.mark.parametrize("flag", ["two words", "a=b c", "1up"])
def test_bad_flag_fails(flag):
    with pytest.raises(settle_nodeset.RawError):
        settle_nodeset.settled_deck(DECK, {"a": 1.0}, flag)


def test_deck_without_end_fails():
    with pytest.raises(settle_nodeset.RawError):
        settle_nodeset.settled_deck(DECK.replace(".end\n", ""), {"a": 1.0})


def test_missing_truncated_and_non_finite_raw_fail(tmp_path):
    with pytest.raises(settle_nodeset.RawError):
        settle_nodeset.read_last_point(tmp_path / "none.raw")
    raw = tmp_path / "short.raw"
    write_raw(raw, ["time", "v(a)"], ["time", "voltage"], [[0, 1], [1, 2]])
    raw.write_bytes(raw.read_bytes()[:-4])
    with pytest.raises(settle_nodeset.RawError):
        settle_nodeset.read_last_point(raw)
    write_raw(raw, ["time", "v(a)"], ["time", "voltage"], [[0, 1], [1, float("nan")]])
    with pytest.raises(settle_nodeset.RawError):
        settle_nodeset.read_last_point(raw)
    raw.write_text("Title: ascii\nValues:\n0 1\n")
    with pytest.raises(settle_nodeset.RawError):
        settle_nodeset.read_last_point(raw)


def test_sweep_scale_is_no_net(tmp_path):
    raw = tmp_path / "sweep.raw"
    write_raw(raw, ["v-sweep", "v(a)"], ["voltage", "voltage"], [[0.0, 0.1], [1.0, 0.3]])
    assert settle_nodeset.node_voltages(settle_nodeset.read_last_point(raw)) == {"a": 0.3}


def test_raw_without_voltages_fails(tmp_path):
    raw = tmp_path / "currents.raw"
    write_raw(raw, ["time", "i(v1)"], ["time", "current"], [[0, 1e-9]])
    with pytest.raises(settle_nodeset.RawError):
        settle_nodeset.node_voltages(settle_nodeset.read_last_point(raw))


def test_main_writes_deck_and_fails_on_bad_input(tmp_path):
    raw = tmp_path / "settle.raw"
    write_raw(raw, ["time", "v(a)"], ["time", "voltage"], [[0, 0.2], [1, 0.4]])
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    out = tmp_path / "settled.sp"
    assert settle_nodeset.main(["x", str(raw), str(deck), str(out)]) == 0
    assert ".nodeset v(a)=0.4" in out.read_text()
    assert settle_nodeset.main(["x", str(tmp_path / "none.raw"), str(deck), str(out)]) == 1
    assert settle_nodeset.main(["x", str(raw)]) == 2
