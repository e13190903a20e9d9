"""VOUT spread from device mismatch"""

import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vout_spread  # noqa: E402

# Typed in from the kit's LV and HV mismatch sections
KIT = {
    "sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_factuo_mm": 0.005,
    "sg13g2_lv_nmos_dw_mm": 4e-9, "sg13g2_lv_nmos_dl_mm": 2e-9,
    "sg13g2_hv_pmos_delvto_mm": 0.0045, "sg13g2_hv_pmos_factuo_mm": 0.004,
    "sg13g2_hv_pmos_dw_mm": 3e-9, "sg13g2_hv_pmos_dl_mm": 3e-9,
}


def step(label, cell, name):
    return (label, cell, name, [], [], [])


def test_sigmas_scale_with_the_gate_area():
    print("vout_spread: one-sigma shifts of an LV NMOS and an HV PMOS")
    threshold, factor = vout_spread.mos_sigmas("sg13_lv_nmos", 1e-6, 4e-6, KIT)
    assert threshold == pytest.approx(0.00195)
    assert factor == pytest.approx(math.sqrt(0.0025 ** 2 + 0.004 ** 2 + 0.0005 ** 2))
    large, _ = vout_spread.mos_sigmas("sg13_lv_nmos", 3e-6, 12e-6, KIT)
    assert large == pytest.approx(threshold / 3)
    high, _ = vout_spread.mos_sigmas("sg13_hv_pmos", 4e-6, 2e-6, KIT)
    assert high == pytest.approx(0.0045 / math.sqrt(8))


def test_missing_kit_parameter_fails():
    print("vout_spread: a device the kit gives no mismatch for")
    with pytest.raises(vout_spread.SpreadError):
        vout_spread.mos_sigmas("sg13_hv_nmos", 1e-6, 1e-6, KIT)


def test_sizes_read_with_their_prefix():
    print("vout_spread: sizes in micrometres and plain metres")
    assert vout_spread.size("w=0.15u", "w") == pytest.approx(0.15e-6)
    assert vout_spread.size("l=4e-6", "l") == pytest.approx(4e-6)
    with pytest.raises(vout_spread.SpreadError):
        vout_spread.size("w=wide", "w")


def test_shifts_read_from_the_log(tmp_path):
    print("vout_spread: nominal, shifts and failures from a log")
    log = tmp_path / "shift.log"
    log.write_text("nominal = 0.95\nshift xref.xm1 vt = -0.002\nshift xamp.xinfb beta = 1E-04\n"
                   "failed xref.xm3 vt\nnoise\n")
    nominal, shifts, failed = vout_spread.read_shifts(str(log))
    assert nominal == 0.95
    assert shifts == {"xref.xm1 vt": -0.002, "xamp.xinfb beta": 1e-4}
    assert failed == ["xref.xm3 vt"]


def test_log_without_nominal_fails(tmp_path):
    print("vout_spread: a log with no nominal operating point")
    log = tmp_path / "shift.log"
    log.write_text("shift xref.xm1 vt = -0.002\n")
    with pytest.raises(vout_spread.SpreadError):
        vout_spread.read_shifts(str(log))
    with pytest.raises(OSError):
        vout_spread.read_shifts(str(tmp_path / "missing.log"))


@pytest.mark.parametrize("order", [1, -1])
def test_summary_sums_variances_largest_first(order):
    print(f"vout_spread: summary with the groups in order {order}")
    steps = [step("xref.xm1 vt", "ptat_ref", "xm1"), step("xamp.xinfb vt", "error_amp", "xinfb"),
             step("xamp.xinfb beta", "error_amp", "xinfb")][::order]
    shifts = {"xref.xm1 vt": 0.004, "xamp.xinfb vt": 0.002, "xamp.xinfb beta": 0.001}
    text = vout_spread.summary("tt", 1.0, shifts, steps, [])
    total = math.sqrt(16 + 4 + 1)
    assert f"sigma {total:.2f} mV" in text
    assert f"3 sigma {0.3 * total:.2f} %" in text
    lines = text.splitlines()
    core = next(i for i, line in enumerate(lines) if line.startswith("reference core"))
    pair = next(i for i, line in enumerate(lines) if line.startswith("amplifier pair"))
    assert core < pair
    assert f"{math.sqrt(5):9.2f}" in lines[pair]


def test_groups_follow_the_stacks():
    print("vout_spread: stacked devices keep their group")
    assert vout_spread.group_of("ptat_ref", "xm3c") == "reference core"
    assert vout_spread.group_of("ptat_ref", "xm10") == "reference, other"
    assert vout_spread.group_of("vref_gen", "xm1b") == "VREF feed (pbias unit)"
    assert vout_spread.group_of("vref_gen", "xm2") == "VREF diode and resistor"
    assert vout_spread.group_of("pass_stage", "xreplica") == "replica and fold mirrors"
