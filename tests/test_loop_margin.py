"""Phase margin at every unity-gain crossing"""

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import loop_margin  # noqa: E402

HEADER = " frequency       ret             ret            \n"


def write_table(path, frequency, ret, header=HEADER):
    rows = "".join(f" {f:.8e} {value.real:.8e} {value.imag:.8e} \n"
                   for f, value in zip(frequency, ret))
    path.write_text(header + rows)
    return path


def grid(low=1e-2, high=1e7, per_decade=50):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(decades * per_decade) + 1)


def from_table(frequency, gain_db, phase_deg, points=200):
    """A return ratio whose gain in dB and phase are straight lines in log frequency between
    the given corners, so that the crossings and their phases are known exactly."""
    fine = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), points)
    gain = np.interp(np.log10(fine), np.log10(frequency), gain_db)
    phase = np.interp(np.log10(fine), np.log10(frequency), phase_deg)
    return fine, 10 ** (gain / 20) * np.exp(1j * np.radians(phase))


def test_integrator_has_90_degrees_at_its_unity_gain_frequency(tmp_path):
    print("loop margin: integrator crossing at 1 kHz")
    frequency = grid()
    ret = 1e3 / (1j * frequency)
    found = loop_margin.crossings(*loop_margin.read_return_ratio(write_table(tmp_path / "r.txt", frequency, ret)))
    assert len(found) == 1
    assert found[0][0] == pytest.approx(1e3, rel=1e-3)
    assert found[0][1] == pytest.approx(90, abs=0.1)


def test_second_pole_at_the_crossover_gives_45_degrees():
    print("loop margin: second pole at the crossover")
    frequency = grid()
    crossover = 2e3
    ret = np.sqrt(2) * crossover / (1j * frequency * (1 + 1j * frequency / crossover))
    found = loop_margin.crossings(frequency, ret)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(crossover, rel=2e-2)
    assert found[0][1] == pytest.approx(45, abs=0.5)


@pytest.mark.parametrize("order", ["worst last", "worst first"])
def test_every_crossing_is_read_and_the_smallest_margin_kept(order):
    print(f"loop margin: three crossings, {order}")
    corners = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    gain = np.array([40.0, 20.0, -10.0, 10.0, -20.0])
    if order == "worst last":
        phase = np.array([-90.0, -100.0, -130.0, -200.0, -250.0])
        expected = [60.0, 15.0, 180 - 200 - 50 / 3]
    else:
        phase = np.array([-90.0, -150.0, -210.0, -120.0, -100.0])
        expected = [180 - 150 - 40, 180 - 165, 180 - 120 + 20 / 3]
    found = loop_margin.crossings(*from_table(corners, gain, phase, points=401))
    assert [f for f, _ in found] == pytest.approx(
        [10 ** (1 + 2 / 3), 10 ** 2.5, 10 ** (3 + 1 / 3)], rel=2e-2)
    assert [margin for _, margin in found] == pytest.approx(expected, abs=0.5)
    assert min(margin for _, margin in found) == pytest.approx(min(expected), abs=0.5)


def test_a_phase_that_has_risen_above_zero_is_read_as_a_lag_past_180():
    print("loop margin: phase risen to +175 degrees at the crossing")
    corners = np.array([1.0, 100.0, 1e3, 1e4])
    gain = np.array([40.0, 10.0, 10.0, -10.0])
    phase = np.array([-80.0, 0.0, 150.0, 200.0])
    found = loop_margin.crossings(*from_table(corners, gain, phase, points=301))
    assert len(found) == 1
    assert found[0][1] == pytest.approx(-5.0, abs=0.5)


def test_loop_without_gain_or_with_positive_feedback_at_the_lowest_frequency_fails():
    frequency = grid()
    with pytest.raises(loop_margin.ReturnRatioError, match="no crossover"):
        loop_margin.crossings(frequency, 0.5 / (1 + 1j * frequency))
    with pytest.raises(loop_margin.ReturnRatioError, match="negatively"):
        loop_margin.crossings(frequency, -1e3 / (1 + 1j * frequency))
    with pytest.raises(loop_margin.ReturnRatioError, match="never falls"):
        loop_margin.crossings(frequency, 10 * np.ones_like(frequency, dtype=complex))


@pytest.mark.parametrize("fault", ["missing", "header", "nan", "order", "short", "text"])
def test_a_missing_or_garbled_table_fails(tmp_path, fault):
    frequency = grid()
    ret = 1e3 / (1j * frequency)
    path = tmp_path / "r.txt"
    if fault == "header":
        write_table(path, frequency, ret, header=" frequency ret\n")
    elif fault == "nan":
        ret[10] = np.nan
        write_table(path, frequency, ret)
    elif fault == "order":
        write_table(path, frequency[::-1], ret[::-1])
    elif fault == "short":
        write_table(path, frequency[:5], ret[:5])
    elif fault == "text":
        write_table(path, frequency, ret)
        path.write_text(path.read_text() + " 1e8 garbled 0\n")
    with pytest.raises(loop_margin.ReturnRatioError):
        loop_margin.read_return_ratio(str(path))


def test_script_prints_the_figures_and_fails_without_a_table(tmp_path):
    frequency = grid()
    write_table(tmp_path / "return_ratio.txt", frequency, 1e3 / (1j * frequency))
    script = os.path.join(BENCHES, "loop_margin.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, script], env=environment, capture_output=True,
                          text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert figures["crossings"] == "1"
    assert float(figures["pm_deg"]) == pytest.approx(90, abs=0.1)
    assert float(figures["ugf_hz"]) == pytest.approx(1e3, rel=1e-3)
    (tmp_path / "return_ratio.txt").unlink()
    failed = subprocess.run([sys.executable, script], env=environment, capture_output=True,
                            text=True)
    assert failed.returncode != 0
    assert "pm_deg" not in failed.stdout
