"""System step counter"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import system_steps  # noqa: E402

REGULATED = 0.95
VBAT = 1.0


def synthetic(connect_at=0.80, release_at=0.60, ready_inverted=False, dips=(0.0, 0.0, 0.0),
              relapse=False, ready_spikes=(0.0, 0.0), drop_growth=0.0, drop_spike=None,
              steps=24001):
    """An ideal macro: VOUT charges, regulates, discharges in the dark and recharges.

    ready_spikes puts READY that far below ground just before the first connect and that far
    above VAUX just before the release. drop_growth widens the VOUT switch drop from 5 mV at
    the regulated value by this much at the release level, and drop_spike (time, volts) adds
    one sample of extra drop.
    """
    time = np.linspace(0.0, 120e-3, steps)
    light = np.where((time < 50e-3) | (time >= 80e-3), 1.0, 70e-6)
    enable = np.where(time >= 30e-3, 1.0, 0.0)

    vout = np.minimum(time / 10e-3, 1.0) * REGULATED
    dark = (time >= 50e-3) & (time < 80e-3)
    vout = np.where(dark, np.maximum(REGULATED - 50.0 * (time - 50e-3), 0.2), vout)
    again = time >= 80e-3
    vout = np.where(again, np.minimum(0.2 + 0.1e3 * (time - 80e-3), REGULATED), vout)

    ready = np.zeros_like(time)
    ratio = vout / REGULATED
    state = False
    for index, value in enumerate(ratio):
        if not state and value >= connect_at and not dark[index]:
            state = True
        elif state and value <= release_at and dark[index]:
            state = False
        if relapse and dark[index] and value <= release_at - 0.05:
            state = time[index] < 75e-3
        ready[index] = state
    vaux = np.maximum(vout, VBAT)
    ready = ready * vaux
    if ready_inverted:
        ready = vaux - ready

    on_vout = ready > 0.5 * vaux
    growth = drop_growth * np.clip((REGULATED - vout) / (0.4 * REGULATED), 0.0, None)
    vload = np.where(on_vout, vout - 5e-3 - growth, VBAT - 10e-3)
    if drop_spike is not None:
        vload[np.searchsorted(time, drop_spike[0])] -= drop_spike[1]
    transitions = np.nonzero(np.diff(on_vout))[0]
    for number, index in enumerate(transitions[:3]):
        vload[index:index + 2] -= dips[number]
    if len(transitions) >= 2:
        ready[transitions[0]] = -ready_spikes[0]
        ready[transitions[1]] = vaux[transitions[1]] + ready_spikes[1]
    return {"time": time, "vout": vout, "vload": vload, "ready": ready, "vin": 1.5 * light,
            "vbat": np.full_like(time, VBAT), "light": light, "enable": enable, "vaux": vaux}


def write(path, waves):
    names = ("time", "vout", "vload", "ready", "vin", "vbat", "light", "enable", "vaux")
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(system_steps.COLUMNS) + "\n")
        np.savetxt(handle, data)


def test_ideal_macro_does_all_four_steps():
    print("checking an ideal run")
    figures, steps = system_steps.evaluate(synthetic())
    assert figures["steps_ok"] == 4, steps
    assert figures["connect_ratio"] == pytest.approx(0.80, abs=0.005)
    assert figures["release_ratio"] == pytest.approx(0.60, abs=0.005)
    assert figures["connects"] == 2


def test_connect_at_half_the_ratio_is_missed():
    print("checking a connect threshold off by a factor of 2")
    figures, steps = system_steps.evaluate(synthetic(connect_at=0.40))
    assert not steps["connect"]
    assert figures["connect_ratio"] == pytest.approx(0.40, abs=0.01)
    assert figures["steps_ok"] < 4


def test_release_at_twice_the_ratio_is_missed():
    print("checking a release threshold off by a factor of 2")
    figures, steps = system_steps.evaluate(synthetic(release_at=0.30))
    assert not steps["release"]
    assert figures["release_ratio"] == pytest.approx(0.30, abs=0.01)


def test_inverted_ready_is_missed():
    print("checking READY with its edges swapped")
    figures, steps = system_steps.evaluate(synthetic(ready_inverted=True))
    assert not steps["connect"]
    assert not steps["release"]


def test_reconnect_in_the_dark_misses_fall_back():
    print("checking a load that returns to VOUT in the dark")
    figures, steps = system_steps.evaluate(synthetic(relapse=True))
    assert not steps["fall_back"]


@pytest.mark.parametrize("dips", [(0.08, 0.01, 0.0), (0.0, 0.01, 0.08)])
def test_worst_handover_dip_in_either_order(dips):
    print(f"checking handover dips {dips}")
    figures, steps = system_steps.evaluate(synthetic(dips=dips))
    assert figures["vload_dip_mv"] == pytest.approx(80.0, abs=6.0)
    assert not steps["connect"]


def test_ready_within_its_rails_reads_zero():
    print("checking READY that stays between ground and VAUX")
    figures, _ = system_steps.evaluate(synthetic())
    assert figures["ready_excursion_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("spikes, worst", [((0.24, 0.09), 240.0), ((0.05, 0.2), 200.0)])
def test_ready_excursion_takes_the_larger_side(spikes, worst):
    print(f"checking READY {spikes[0]} V below ground and {spikes[1]} V above VAUX")
    figures, steps = system_steps.evaluate(synthetic(ready_spikes=spikes))
    assert figures["ready_excursion_mv"] == pytest.approx(worst, abs=0.5)
    assert figures["steps_ok"] == 4, steps


def test_ready_glitch_inside_the_rails_is_not_an_excursion():
    print("checking a READY glitch to mid-rail")
    waves = synthetic()
    waves["ready"][12000] = 0.5
    figures, _ = system_steps.evaluate(waves)
    assert figures["ready_excursion_mv"] == pytest.approx(0.0, abs=1e-9)


def test_switch_drop_grows_to_the_release():
    print("checking a switch drop that grows from 5 mV to 60 mV at the release")
    figures, _ = system_steps.evaluate(synthetic(drop_growth=0.055))
    assert figures["vout_switch_drop_mv"] == pytest.approx(60.0, abs=1.0)


def test_switch_drop_of_a_plain_switch():
    print("checking a constant 5 mV switch drop")
    figures, _ = system_steps.evaluate(synthetic())
    assert figures["vout_switch_drop_mv"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("growth, spike", [(0.035, 0.075), (0.075, 0.035)])
def test_switch_drop_takes_the_worst_in_either_order(growth, spike):
    print(f"checking a drop of {growth} V at the release and {spike} V after the load step")
    figures, _ = system_steps.evaluate(synthetic(drop_growth=growth, drop_spike=(31e-3, spike)))
    assert figures["vout_switch_drop_mv"] == pytest.approx(80.0, abs=1.0)


def test_switch_drop_before_the_load_step_is_not_counted():
    print("checking a drop at 10 uA, before the load step")
    figures, _ = system_steps.evaluate(synthetic(drop_spike=(20e-3, 0.1)))
    assert figures["vout_switch_drop_mv"] == pytest.approx(5.0, abs=0.1)


def test_switch_drop_needs_a_release():
    print("checking a run that never releases")
    figures, steps = system_steps.evaluate(synthetic(release_at=0.0))
    assert "vout_switch_drop_mv" not in figures
    assert not steps["release"]


def test_power_up_glitch_is_not_an_edge():
    print("checking READY while the logic supply rises")
    waves = synthetic()
    rising = waves["time"] < 10e-6
    waves["vaux"] = np.where(rising, waves["time"] / 10e-6 * VBAT, waves["vaux"])
    waves["ready"] = np.where(waves["time"] < 4e-6, waves["vaux"], waves["ready"])
    figures, steps = system_steps.evaluate(waves)
    assert figures["steps_ok"] == 4, steps
    assert figures["connects"] == 2


def test_round_trip_through_a_file(tmp_path):
    print("checking the waveform file reader")
    path = tmp_path / "system.txt"
    write(path, synthetic())
    figures, _ = system_steps.evaluate(system_steps.read_waveforms(str(path)))
    assert figures["steps_ok"] == 4


def test_missing_file_fails(tmp_path):
    print("checking a missing waveform file")
    with pytest.raises(system_steps.WaveformError):
        system_steps.read_waveforms(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    print("checking a garbled waveform file")
    path = tmp_path / "system.txt"
    write(path, synthetic())
    text = path.read_text().splitlines()
    text[500] = "0.05 garbled"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(system_steps.WaveformError):
        system_steps.read_waveforms(str(path))


def test_wrong_columns_fail(tmp_path):
    print("checking a file with other columns")
    path = tmp_path / "system.txt"
    path.write_text("time v(vout)\n0 0\n1 1\n")
    with pytest.raises(system_steps.WaveformError):
        system_steps.read_waveforms(str(path))


def test_main_exits_nonzero_without_a_file(tmp_path, monkeypatch):
    print("checking the command's exit code without a waveform")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["system_steps.py"])
    assert system_steps.main() == 1
