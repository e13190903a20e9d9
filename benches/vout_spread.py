#!/usr/bin/env python3
"""VOUT spread from device mismatch"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

import dark_start
import settle_nodeset

ROOT = dark_start.ROOT
LIMITS = os.path.join(ROOT, "signoff", "kusolar.limits.toml")
TOP = os.path.join(ROOT, "cells", "kusolar.spice")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MISMATCH_FILES = {"lv": "sg13g2_moslv_mismatch.lib", "hv": "sg13g2_moshv_mismatch.lib"}
LOAD = 10e-6
# Cells whose devices are perturbed. The monitor, latch, switch and test path carry no DC
# current into the regulation path.
DEFAULT_CELLS = ["ptat_ref", "vref_gen", "error_amp", "pass_stage", "fb_divider", "ov_clamp"]
# Groups of the printout, as cell and device-name patterns, first match wins
GROUPS = [
    ("reference core", "ptat_ref", r"xm[1-4][bc]?|xr1"),
    ("VREF feed (pbias unit)", "vref_gen", r"xm1[bc]?"),
    ("VREF diode and resistor", "vref_gen", r"xm2|xr1"),
    ("amplifier pair", "error_amp", r"xinref|xinfb"),
    ("replica and fold mirrors", "error_amp|pass_stage", r".*"),
    ("divider", "fb_divider", r".*"),
    ("reference, other", "ptat_ref", r".*"),
    ("clamp", "ov_clamp", r".*"),
]
# rhigh mismatch parts, each a separate draw in the kit's model
RESISTOR_PARTS = ("nsmm_rsh", "nsmm_w", "nsmm_l")

BENCH = """\
* Light the cells with the backup cell fitted
vbattery battery 0 dc {{vbat}} {battery}
rbattery battery vbat 10
vsupply supply 0 dc {{vdd}} {supply}
rsupply supply vin 10
cvin vin 0 5n

* Load VOUT with 10 uA
cout vout nesr 10u
resr nesr 0 20m
bload vout 0 i = {load:g} * tanh(max(v(vout), 0) / 0.05)
cload vload 0 10n

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar
.options num_threads=1 gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
"""


class SpreadError(Exception):
    pass


def size(word, key):
    """A size in metres from a word such as w=0.5u."""
    value = word.split("=", 1)[1].lower()
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}.get(value[-1], 1.0)
    number = value[:-1] if value[-1] in "unm" else value
    try:
        return float(number) * scale
    except ValueError as error:
        raise SpreadError(f"unreadable {key} in {word!r}") from error


def cell_devices(cell):
    """MOS and rhigh devices of a leaf cell as (name, model, w, l)."""
    path = os.path.join(ROOT, "cells", cell + ".spice")
    devices = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = next((word for word in words if word in MOS + ("rhigh",)), None)
            if model is None:
                continue
            sizes = {word.split("=")[0]: size(word, word.split("=")[0])
                     for word in words if word.startswith(("w=", "l="))}
            if "w" not in sizes or "l" not in sizes:
                raise SpreadError(f"{cell}: {words[0]} has no w or l")
            devices.append((words[0].lower(), model, sizes["w"], sizes["l"]))
    if not devices:
        raise SpreadError(f"{cell} holds no device")
    return devices


def top_instances():
    """Instance names of each leaf cell in the top level."""
    instances = {}
    with open(TOP) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower().startswith("x"):
                instances.setdefault(words[-1], []).append(words[0].lower())
    return instances


def kit_mismatch(kit):
    """The kit's one-sigma mismatch parameters, by name."""
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    values = {}
    for name in MISMATCH_FILES.values():
        with open(os.path.join(models, name)) as handle:
            for line in handle:
                match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    return values


def mos_sigmas(model, width, length, mismatch):
    """One-sigma threshold shift (V) and current factor (relative) of one device.

    The kit draws delvto and factuo over the gate area, and w and l as absolute
    deviations. The w and l draws enter the current factor as W/L.
    """
    prefix = "sg13g2_" + model.removeprefix("sg13_")
    area = width * length * 1e12
    try:
        threshold = mismatch[prefix + "_delvto_mm"] / math.sqrt(area)
        factor = math.hypot(mismatch[prefix + "_factuo_mm"] / math.sqrt(area),
                            mismatch[prefix + "_dw_mm"] / width,
                            mismatch[prefix + "_dl_mm"] / length)
    except KeyError as error:
        raise SpreadError(f"the kit gives no mismatch parameter {error}") from error
    return threshold, factor


def perturbations(cells, mismatch):
    """Each perturbation as (label, cell, device, alter lines, undo lines, retry lines).

    The retry lines move the device by minus one sigma instead.
    """
    instances = top_instances()
    steps = []
    for cell in cells:
        if cell not in instances:
            raise SpreadError(f"{cell} is not instantiated in the top level")
        for instance in instances[cell]:
            for name, model, width, length in cell_devices(cell):
                label = f"{instance}.{name}"
                if model == "rhigh":
                    path = f"@n.xdut.{label}.nr1"
                    for part in RESISTOR_PARTS:
                        others = [p for p in RESISTOR_PARTS if p != part]
                        alter = [f"alter {path}[sw_mman]=1", f"alter {path}[{part}]=1"]
                        alter += [f"alter {path}[{other}]=0" for other in others]
                        undo = [f"alter {path}[sw_mman]=0"]
                        undo += [f"alter {path}[{p}]=1" for p in RESISTOR_PARTS]
                        retry = [f"alter {path}[{part}]=-1"]
                        steps.append((f"{label} {part.removeprefix('nsmm_')}", cell, name,
                                      alter, undo, retry))
                    continue
                path = f"@n.xdut.{label}.n{model}"
                threshold, factor = mos_sigmas(model, width, length, mismatch)
                steps.append((f"{label} vt", cell, name,
                              [f"alter {path}[delvto]={threshold:.6g}"],
                              [f"alter {path}[delvto]=0"],
                              [f"alter {path}[delvto]={-threshold:.6g}"]))
                steps.append((f"{label} beta", cell, name,
                              [f"alter {path}[factuo]={1 + factor:.8g}"],
                              [f"alter {path}[factuo]=1"],
                              [f"alter {path}[factuo]={1 - factor:.8g}"]))
    return steps


def header(kit, corner):
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    lines = [f".lib {os.path.join(models, name)} {section}"
             for name, section in zip(dark_start.LIBRARIES, corner["sections"])]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']} vbat={corner['vbat']}"]
    lines += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}"
              for cell in dark_start.library_cells()]
    lines += [f".include {TOP}"]
    return lines


def settle_deck(kit, corner, settled):
    """Power-up from the dark start at 10 uA, keeping the last 0.1 ms."""
    lines = ["* VOUT spread: settling"] + header(kit, corner)
    lines += [BENCH.format(battery="", supply="pwl(0 0 0.1m {vdd})", load=LOAD)]
    lines += [f".include {os.path.join(ROOT, 'benches', 'dark_start.inc')}"]
    lines += [
        ".control",
        "optran 1 1 1 0 0 0",
        "save allv",
        f"tran 50u {settled:g} {settled - 1e-4:g} 50u",
        "set filetype=binary",
        "write settle.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def shift_deck(kit, corner, steps):
    """Operating points with one device moved by one sigma at a time."""
    lines = ["* VOUT spread: one operating point per perturbation"] + header(kit, corner)
    lines += [BENCH.format(battery="", supply="", load=LOAD)]
    lines += [".control", "optran 1 1 1 0 0 0", "save v(vout)"]
    lines += ["op", "if $sim_status = 0", "  let nominal = v(vout)",
              "  set nominal_text = \"$&nominal\"", "  echo \"nominal = $nominal_text\"",
              "else", "  echo \"vout_spread: no nominal operating point\"", "  quit", "end",
              "destroy all"]
    for label, _, _, alter, undo, retry in steps:
        lines += alter
        lines += ["op", "if $sim_status = 0", "  let shift = v(vout) - $nominal_text",
                  f"  echo \"shift {label} = $&shift\"", "else"]
        # Retry once at minus one sigma, which counts the same in the variance
        lines += ["  " + line for line in retry]
        lines += ["  op", "  if $sim_status = 0", "    let shift = $nominal_text - v(vout)",
                  f"    echo \"shift {label} = $&shift\"", "  else",
                  f"    echo \"failed {label}\"", "  end", "end", "destroy all"]
        lines += undo
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, text, kit):
    osdi = os.path.join(kit, "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.writelines(f"osdi {os.path.join(osdi, name + '.osdi')}\n"
                          for name in dark_start.OSDI)
    with open(os.path.join(folder, deck_name), "w") as handle:
        handle.write(text)
    log = deck_name.replace(".sp", ".log")
    return subprocess.Popen(["ngspice", "-b", "-o", log, deck_name], cwd=folder,
                            stdout=subprocess.DEVNULL)


def read_shifts(log):
    """Nominal VOUT and each perturbation's shift from a shift-deck log."""
    nominal = None
    shifts = {}
    failed = []
    with open(log, errors="replace") as handle:
        for line in handle:
            match = re.match(r"nominal = ([-+0-9.eE]+)\s*$", line)
            if match:
                nominal = float(match.group(1))
            match = re.match(r"shift (\S+ \S+) = ([-+0-9.eE]+)\s*$", line)
            if match:
                shifts[match.group(1)] = float(match.group(2))
            match = re.match(r"failed (\S+ \S+)\s*$", line)
            if match:
                failed.append(match.group(1))
    if nominal is None:
        raise SpreadError(f"no nominal operating point in {log}")
    return nominal, shifts, failed


def group_of(cell, name):
    for group, cells, devices in GROUPS:
        if re.fullmatch(cells, cell) and re.fullmatch(devices, name):
            return group
    return "other"


def summary(corner_name, nominal, shifts, steps, failed):
    """Printed table of the contributions of one corner, largest first."""
    by_group = {}
    by_device = {}
    for label, cell, name, _, _, _ in steps:
        if label not in shifts:
            continue
        variance = shifts[label] ** 2
        group = group_of(cell, name)
        by_group[group] = by_group.get(group, 0.0) + variance
        device = label.split()[0]
        by_device[device] = by_device.get(device, 0.0) + variance
    total = math.sqrt(sum(by_group.values()))
    lines = [f"vout_spread {corner_name}: nominal VOUT {nominal:.4f} V, sigma {1e3 * total:.2f} mV,"
             f" 3 sigma {300 * total / nominal:.2f} % of VOUT"]
    lines.append(f"{'group':<28} {'sigma mV':>9} {'share %':>8}")
    for group, variance in sorted(by_group.items(), key=lambda item: -item[1]):
        share = 100 * variance / total ** 2 if total else 0.0
        lines.append(f"{group:<28} {1e3 * math.sqrt(variance):9.2f} {share:8.1f}")
    lines.append(f"{'largest devices':<28} {'sigma mV':>9} {'share %':>8}")
    for device, variance in sorted(by_device.items(), key=lambda item: -item[1])[:12]:
        share = 100 * variance / total ** 2 if total else 0.0
        lines.append(f"{device:<28} {1e3 * math.sqrt(variance):9.2f} {share:8.1f}")
    for label in failed:
        lines.append(f"vout_spread {corner_name}: no operating point with {label} moved")
    return "\n".join(lines)


def corners_of(names):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    table = {entry["name"]: entry for entry in limits["corner"]}
    sections = {name: (temp, libs) for name, temp, libs in dark_start.CORNERS}
    corners = []
    for name in names:
        if name not in table or name not in sections:
            raise SpreadError(f"unknown corner {name}")
        temp, libs = sections[name]
        if temp != table[name]["temp"]:
            raise SpreadError(f"{name}: dark_start's temperature differs from the limits file")
        corners.append({"name": name, "temp": temp, "sections": libs,
                        "vdd": table[name]["vdd"],
                        "vbat": table[name].get("params", {}).get("vbat", 1.0)})
    return corners


def run_corner(folder, kit, corner, steps):
    """Settle, then run the perturbations, for one corner. Returns the log of the shifts."""
    os.makedirs(folder, exist_ok=True)
    settled = 48.5e-3 if corner["vdd"] < 1.15 else 18.5e-3
    print(f"vout_spread: settling at {corner['name']} for {settled * 1e3:g} ms in {folder}",
          flush=True)
    code = run_ngspice(folder, "settle.sp", settle_deck(kit, corner, settled), kit).wait()
    with open(os.path.join(folder, "settle.log"), errors="replace") as handle:
        text = handle.read().lower()
    if code != 0 or "too small" in text or "error" in text:
        raise SpreadError(f"settling failed at {corner['name']}, see {folder}/settle.log")
    nets = settle_nodeset.node_voltages(
        settle_nodeset.read_last_point(os.path.join(folder, "settle.raw")))
    print(f"vout_spread: VOUT settled at {nets['vout']:.4f} V at {corner['name']};"
          f" {len(steps)} operating points follow", flush=True)
    deck = settle_nodeset.settled_deck(shift_deck(kit, corner, steps), nets)
    code = run_ngspice(folder, "shift.sp", deck, kit).wait()
    if code != 0:
        raise SpreadError(f"ngspice failed at {corner['name']}, see {folder}/shift.log")
    return os.path.join(folder, "shift.log")


def main(argv):
    parser = argparse.ArgumentParser(description="VOUT spread from device mismatch at 10 uA")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt,ss_cold,ff_hot")
    parser.add_argument("--cells", default=",".join(DEFAULT_CELLS))
    args = parser.parse_args(argv)
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("vout_spread: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = os.path.join(kit_root, "ihp-sg13g2")
    status = 0
    try:
        steps = perturbations(args.cells.split(","), kit_mismatch(kit))
        for corner in corners_of(args.corner.split(",")):
            folder = os.path.join(os.path.abspath(args.folder), corner["name"])
            try:
                log = run_corner(folder, kit, corner, steps)
                nominal, shifts, failed = read_shifts(log)
            except (SpreadError, settle_nodeset.RawError, OSError) as error:
                print(f"vout_spread: {error}", file=sys.stderr)
                status = 1
                continue
            print(summary(corner["name"], nominal, shifts, steps, failed), flush=True)
            if failed:
                status = 1
    except (SpreadError, OSError) as error:
        print(f"vout_spread: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
