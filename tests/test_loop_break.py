"""Regulation loop broken inside the top level"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop_break  # noqa: E402
import settle_nodeset  # noqa: E402

DECK = """* run at tt
.include cells.spice
.subckt kusolar vin vbat vout vload ready test ipad vpad vss
xref vaux vss nbias pbias bias_ok ptat_ref
xamp vin vaux vss vref vfb nbias irep gate error_amp
xdivider vout vfb vss fb_divider
xclamp vout vfb vref nbias vss ov_clamp
.ends kusolar
xdut vin vbat vout vload ready test ipad vpad 0 kusolar
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? 0.1 : 0.2}
.control
tran 20u 14m
.endc
.end
"""


def test_amplifier_gate_is_fed_through_the_injection_and_dark_nodesets_are_dropped():
    print("loop break: amplifier vfb gate behind vinject")
    text = loop_break.broken_deck(DECK)
    lines = text.splitlines()
    amplifier = lines.index("xamp vin vaux vss vref vfbamp nbias irep gate error_amp")
    assert lines[amplifier + 1] == "vinject vfbamp vfb dc 0 ac 1"
    assert "xdivider vout vfb vss fb_divider" in lines
    assert "xclamp vout vfb vref nbias vss ov_clamp" in lines
    assert not any(line.startswith(".nodeset") for line in lines)
    assert lines[-1] == ".end"


def test_settled_copy_carries_the_flag_and_the_settled_nodesets():
    text = settle_nodeset.settled_deck(loop_break.broken_deck(DECK), {"xdut.vfb": 0.43}, "settled")
    lines = text.splitlines()
    assert lines[:4] == ["* run at tt", ".control", "set settled", ".endc"]
    assert lines[-2:] == [".nodeset v(xdut.vfb)=0.43", ".end"]
    assert sum(line.startswith(".nodeset") for line in lines) == 1


@pytest.mark.parametrize("change, message", [
    (("xamp vin vaux vss vref vfb nbias", "xamp vin vaux vss vfb vref nbias"), "does not take vfb"),
    (("xdivider vout vfb vss fb_divider", "xamp2 vin vaux vss vref vfb nbias irep gate error_amp"),
     "2 instances"),
    ((".subckt kusolar", ".subckt other"), "0 definitions"),
    ((".ends kusolar", "* no end"), "no .ends"),
    (("xamp vin", "* xamp vin"), "0 instances"),
])
def test_a_top_level_that_does_not_match_fails(change, message):
    with pytest.raises(settle_nodeset.RawError, match=message):
        loop_break.broken_deck(DECK.replace(*change))
