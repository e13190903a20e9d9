#!/usr/bin/env python3
"""Phase margin at every unity-gain crossing of a return ratio"""

import os
import sys

import numpy as np

COLUMNS = ("frequency", "ret", "ret")
MIN_POINTS = 20


class ReturnRatioError(Exception):
    pass


def read_return_ratio(path):
    """Frequency and complex return ratio from an ngspice wrdata table of one complex vector."""
    if not os.path.isfile(path):
        raise ReturnRatioError(f"no return ratio table {path}")
    with open(path) as handle:
        header = tuple(handle.readline().split())
        if header != COLUMNS:
            raise ReturnRatioError(f"unexpected columns {header}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ReturnRatioError(f"unreadable line: {error}") from error
    if data.shape[0] < MIN_POINTS or data.shape[1] != len(COLUMNS):
        raise ReturnRatioError(f"return ratio table has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ReturnRatioError("return ratio table holds a value that is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ReturnRatioError("frequency is not positive and increasing")
    return frequency, data[:, 1] + 1j * data[:, 2]


def crossings(frequency, ret):
    """Frequency and phase margin of every unity-gain crossing, in order of frequency.

    Gain in dB and phase are interpolated linearly in log frequency. The phase is unwrapped
    from the lowest frequency, where the loop must have gain and negative feedback. A crossing
    whose phase has risen above zero is read a whole turn lower, as a lag past -180 degrees,
    so that its margin is below zero and such a crossing never passes.
    """
    gain_db = 20 * np.log10(np.abs(ret))
    phase = np.degrees(np.unwrap(np.angle(ret)))
    if gain_db[0] <= 0:
        raise ReturnRatioError(f"gain {gain_db[0]:.3g} dB at the lowest frequency, no crossover")
    if abs(phase[0]) > 135:
        raise ReturnRatioError(f"phase {phase[0]:.4g} deg at the lowest frequency, "
                               "the loop does not feed back negatively there")
    phase -= 360 * np.round(phase[0] / 360)
    found = []
    above = gain_db > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = gain_db[index], gain_db[index + 1]
        share = low / (low - high)
        log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        phase_at = phase[index] + share * (phase[index + 1] - phase[index])
        while phase_at > 0:
            phase_at -= 360
        found.append((10 ** log_f, 180 + phase_at))
    if not found:
        raise ReturnRatioError("the return ratio never falls to 0 dB")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "return_ratio.txt")
    print(f"reading {path}")
    try:
        found = crossings(*read_return_ratio(path))
    except ReturnRatioError as error:
        print(f"loop margin: {error}")
        return 1
    for frequency, margin in found:
        print(f"loop margin: crossing at {frequency:.5g} Hz, {margin:.4g} deg")
    print(f"crossings = {len(found)}")
    print(f"ugf_hz = {found[0][0]:.6g}")
    print(f"last_ugf_hz = {found[-1][0]:.6g}")
    print(f"last_pm_deg = {found[-1][1]:.6g}")
    print(f"pm_deg = {min(margin for _, margin in found):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
