#!/usr/bin/env python3
"""System testbench steps"""

import os
import sys

import numpy as np

COLUMNS = ("time", "v(vout)", "v(vload)", "v(ready)", "v(vin)", "v(vbat)",
           "v(light)", "v(enable)", "v(xdut.vaux)")

VOUT_MIN = 0.8075
VOUT_MAX = 1.0925
CONNECT_RATIO = (0.736, 0.864)
RELEASE_RATIO = (0.552, 0.648)
SETTLED_V = 5e-3
LOAD_REGULATION = 0.02
PATH_DROP_V = 30e-3
FALLBACK_DROP_V = 50e-3
DIP_V = 50e-3
AVERAGE_S = 3e-3
HANDOVER_S = 50e-6
LOGIC_VALID_V = 0.5


class WaveformError(Exception):
    pass


def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise WaveformError(f"unexpected columns {header}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"unreadable line: {error}") from error
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS):
        raise WaveformError(f"waveform has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError("waveform holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError("time does not increase")
    names = ("time", "vout", "vload", "ready", "vin", "vbat", "light", "enable", "vaux")
    return {name: data[:, index] for index, name in enumerate(names)}


def edges(time, signal, reference):
    """Times of rising and falling crossings of signal through reference/2, with hysteresis.

    Logic levels mean nothing while the reference supply is still rising, so samples with the
    reference below LOGIC_VALID_V are skipped.
    """
    valid = reference > LOGIC_VALID_V
    high = signal > 0.6 * reference
    low = signal < 0.4 * reference
    rises, falls = [], []
    started = np.nonzero(valid)[0]
    if len(started) == 0:
        raise WaveformError("the logic supply never comes up")
    state = bool(high[started[0]])
    for index in range(started[0] + 1, len(time)):
        if not valid[index]:
            continue
        if not state and high[index]:
            rises.append(crossing(time, signal - 0.5 * reference, index))
            state = True
        elif state and low[index]:
            falls.append(crossing(time, signal - 0.5 * reference, index))
            state = False
    return rises, falls


def crossing(time, difference, index):
    """Interpolated time where difference changes sign at or before index."""
    start = index
    while start > 0 and np.sign(difference[start - 1]) == np.sign(difference[index]):
        start -= 1
    if start == 0:
        return time[index]
    t0, t1 = time[start - 1], time[start]
    d0, d1 = difference[start - 1], difference[start]
    return t0 + (t1 - t0) * (-d0) / (d1 - d0)


def first_time(time, condition, after=0.0):
    selected = np.nonzero(condition & (time >= after))[0]
    if len(selected) == 0:
        raise WaveformError("the light and load profile lacks a phase")
    return time[selected[0]]


def window(waves, name, start, stop):
    mask = (waves["time"] >= start) & (waves["time"] <= stop)
    if not np.any(mask):
        raise WaveformError(f"no samples of {name} between {start} and {stop}")
    return waves[name][mask]


def value_at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def handover_dip(waves, when):
    """Drop of VLOAD during a handover below both its level before and its level after."""
    start, stop = when - HANDOVER_S, when + HANDOVER_S
    settled = min(value_at(waves, "vload", start), value_at(waves, "vload", stop))
    return float(settled - np.min(window(waves, "vload", start, stop)))


def ready_excursion(waves):
    """Largest excursion of READY below ground or above VAUX, zero while it stays within them."""
    below = float(np.max(-waves["ready"]))
    above = float(np.max(waves["ready"] - waves["vaux"]))
    return max(below, above, 0.0)


def switch_drop(waves, start, stop):
    """Largest VOUT minus VLOAD between start and stop."""
    drop = window(waves, "vout", start, stop) - window(waves, "vload", start, stop)
    return float(np.max(drop))


def evaluate(waves):
    """Figures and steps of one system run."""
    time = waves["time"]
    bright = waves["light"] >= 0.5
    loaded = waves["enable"] >= 0.5
    t_bright = first_time(time, bright)
    t_load = first_time(time, loaded)
    t_dark = first_time(time, ~bright, after=t_bright)
    t_bright_again = first_time(time, bright, after=t_dark)
    t_end = time[-1]
    if not t_bright < t_load < t_dark < t_bright_again < t_end - AVERAGE_S:
        raise WaveformError("phases out of order: bright, loaded, dark, bright again")

    figures = {}
    steps = dict.fromkeys(("regulate", "connect", "release", "fall_back"), False)
    rises, falls = edges(time, waves["ready"], waves["vaux"])

    # regulate
    bright_vout = window(waves, "vout", t_load - AVERAGE_S, t_load)
    loaded_vout = window(waves, "vout", t_dark - AVERAGE_S, t_dark)
    again_vout = window(waves, "vout", t_end - AVERAGE_S, t_end)
    regulated = float(np.mean(bright_vout))
    figures["vout_bright_v"] = regulated
    figures["vout_loaded_v"] = float(np.mean(loaded_vout))
    figures["vout_again_v"] = float(np.mean(again_vout))
    steps["regulate"] = (
        VOUT_MIN <= regulated <= VOUT_MAX
        and np.ptp(bright_vout) <= SETTLED_V
        and abs(figures["vout_loaded_v"] - regulated) <= LOAD_REGULATION * regulated
        and abs(figures["vout_again_v"] - regulated) <= LOAD_REGULATION * regulated)

    # connect
    first_rises = [t for t in rises if t < t_dark]
    again_rises = [t for t in rises if t >= t_bright_again]
    dips = []
    connect_ok = len(first_rises) == 1 and len(again_rises) == 1
    if first_rises:
        figures["connect_ratio"] = value_at(waves, "vout", first_rises[0]) / regulated
        connect_ok = connect_ok and CONNECT_RATIO[0] <= figures["connect_ratio"] <= CONNECT_RATIO[1]
        dips.append(handover_dip(waves, first_rises[0]))
    if again_rises:
        dips.append(handover_dip(waves, again_rises[0]))
    for when in (t_dark - 1e-3, t_end):
        connect_ok = connect_ok and abs(value_at(waves, "vout", when) - value_at(waves, "vload", when)) <= PATH_DROP_V
    figures["connects"] = len(rises)
    figures["ready_excursion_mv"] = 1e3 * ready_excursion(waves)

    # release
    dark_falls = [t for t in falls if t_dark <= t < t_bright_again]
    early_falls = [t for t in falls if t < t_dark]
    release_ok = len(dark_falls) == 1 and not early_falls
    if dark_falls:
        figures["release_ratio"] = value_at(waves, "vout", dark_falls[0]) / regulated
        release_ok = release_ok and RELEASE_RATIO[0] <= figures["release_ratio"] <= RELEASE_RATIO[1]
        dips.append(handover_dip(waves, dark_falls[0]))
    steps["release"] = release_ok

    # switch drop at 500 uA while the load is on VOUT, up to the release handover
    if first_rises and first_rises[0] < t_load and dark_falls:
        on_vout = not [t for t in falls if t_load <= t < dark_falls[0]]
        if on_vout:
            release = dark_falls[0] - HANDOVER_S
            figures["vout_switch_drop_mv"] = 1e3 * switch_drop(waves, t_load, release)

    # fall back
    fallback_ok = len(dark_falls) == 1
    if dark_falls:
        start = dark_falls[0] + 1e-3
        drop = window(waves, "vbat", start, t_bright_again) - window(waves, "vload", start, t_bright_again)
        figures["vbat_drop_mv"] = 1e3 * float(np.max(drop))
        ready_dark = [t for t in rises if dark_falls[0] < t < t_bright_again]
        fallback_ok = figures["vbat_drop_mv"] <= 1e3 * FALLBACK_DROP_V and not ready_dark
    steps["fall_back"] = fallback_ok

    if dips:
        figures["vload_dip_mv"] = 1e3 * max(max(dips), 0.0)
        worst_ok = max(dips) <= DIP_V
    else:
        worst_ok = False
    steps["connect"] = connect_ok and worst_ok
    steps["release"] = steps["release"] and worst_ok
    figures["steps_ok"] = sum(1 for ok in steps.values() if ok)
    return figures, steps


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "system.txt")
    print(f"reading {path}")
    try:
        figures, steps = evaluate(read_waveforms(path))
    except WaveformError as error:
        print(f"system steps: {error}")
        return 1
    for name, ok in steps.items():
        print(f"step {name}: {'done' if ok else 'missed'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
