#!/usr/bin/env python3
"""Dark start state of the whole macro"""

import os
import subprocess
import sys
import tomllib

import settle_nodeset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "kusolar.toml")
LIBRARIES = ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
             "cornerHBT.lib", "cornerDIO.lib"]
# Corner, temperature and library sections, as the project's corners
CORNERS = [
    ("tt", 27, ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]),
    ("ss_cold", 0, ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]),
    ("ff_hot", 70, ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"]),
]
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
END_TIME = 4e-3
HEADER = """\
* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

"""


def library_cells():
    """The leaf cells in the order of the sign-off configuration's library."""
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def power_up_deck(kit, temperature, sections):
    """The power-up that the table is taken from, as the regulation testbench starts."""
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    lines = ["* Dark start power-up"]
    lines += [f".lib {os.path.join(models, name)} {section}"
              for name, section in zip(LIBRARIES, sections)]
    lines += [f".temp {temperature}", ".param vbat=1.0"]
    lines += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}" for cell in library_cells()]
    lines += [f".include {os.path.join(ROOT, 'cells', 'kusolar.spice')}"]
    lines += [
        "vbattery battery 0 pwl(0 0 1m {vbat})",
        "rbattery battery vbat 10",
        "rsupply 0 vin 10",
        "cvin vin 0 5n",
        "cout vout nesr 10u",
        "resr nesr 0 20m",
        "bload vout 0 i = 10u * tanh(max(v(vout), 0) / 0.05)",
        "cload vload 0 10n",
        "rtest test 0 1k",
        "rpad vpad 0 1k",
        "ripad ipad 0 1meg",
        "xdut vin vbat vout vload ready test ipad vpad 0 kusolar",
        ".options num_threads=1 gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14"
        " chgtol=1e-16 trtol=1",
        ".control",
        "save allv",
        f"tran 30u {END_TIME:g} uic",
        "set filetype=binary",
        "write power_up.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def checked_state(corner, nets):
    """The macro's own nets of one corner, checked for the dark start state."""
    inside = {name: value for name, value in nets.items() if name.startswith("xdut.")}
    if not inside:
        raise settle_nodeset.RawError(f"the power-up at {corner} holds no net of the macro")
    expected = [("xdut.bias_ok", 0.9, None), ("xdut.vaux", 0.95, None), ("xdut.q", None, 0.1)]
    for name, low, high in expected:
        if name not in inside:
            raise settle_nodeset.RawError(f"the power-up at {corner} holds no net {name}")
        value = inside[name]
        if (low is not None and value < low) or (high is not None and value > high):
            raise settle_nodeset.RawError(
                f"{name} ends at {value:.4g} V at {corner}, not in the dark start state")
    return inside


def start_table(states):
    """Nodeset lines that pick each net's value by corner, from tt, ss_cold and ff_hot states."""
    tt, ss, ff = (checked_state(corner, states[corner]) for corner in ("tt", "ss_cold", "ff_hot"))
    if not sorted(tt) == sorted(ss) == sorted(ff):
        raise settle_nodeset.RawError("the corners' power-ups hold different nets")
    body = [f".nodeset v({name})={{dark_start_corner == 1 ? {ss[name]:.9g}"
            f" : (dark_start_corner == 2 ? {ff[name]:.9g} : {tt[name]:.9g})}}"
            for name in sorted(tt)]
    return HEADER + "\n".join(body) + "\n"


def run_power_ups(folder, kit):
    """Run the three power-ups side by side, one ngspice process each."""
    osdi = os.path.join(kit, "libs.tech", "ngspice", "osdi")
    runs = {}
    for corner, temperature, sections in CORNERS:
        run_folder = os.path.join(folder, corner)
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, ".spiceinit"), "w") as handle:
            handle.writelines(f"osdi {os.path.join(osdi, name + '.osdi')}\n" for name in OSDI)
        with open(os.path.join(run_folder, "power_up.sp"), "w") as handle:
            handle.write(power_up_deck(kit, temperature, sections))
        for stale in ("power_up.log", "power_up.raw"):
            if os.path.exists(os.path.join(run_folder, stale)):
                os.remove(os.path.join(run_folder, stale))
        print(f"dark_start: power-up to {END_TIME * 1e3:g} ms at {corner} in {run_folder}")
        runs[corner] = subprocess.Popen(["ngspice", "-b", "-o", "power_up.log", "power_up.sp"],
                                        cwd=run_folder, stdout=subprocess.DEVNULL)
    states = {}
    for corner, process in runs.items():
        code = process.wait()
        run_folder = os.path.join(folder, corner)
        log = os.path.join(run_folder, "power_up.log")
        try:
            with open(log, errors="replace") as handle:
                text = handle.read().lower()
        except OSError:
            text = "error: no log"
        failed = [word for word in ("error", "aborted", "too small") if word in text]
        if code != 0 or failed:
            raise settle_nodeset.RawError(f"ngspice failed at {corner}, see {log}")
        point = settle_nodeset.read_last_point(os.path.join(run_folder, "power_up.raw"))
        states[corner] = settle_nodeset.node_voltages(point)
    return states


def main(argv):
    if len(argv) != 3:
        print("usage: dark_start.py RUN_FOLDER TABLE", file=sys.stderr)
        return 2
    folder, table = os.path.abspath(argv[1]), argv[2]
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("dark_start: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        text = start_table(run_power_ups(folder, os.path.join(kit_root, "ihp-sg13g2")))
    except settle_nodeset.RawError as error:
        print(f"dark_start: {error}", file=sys.stderr)
        return 1
    with open(table, "w") as handle:
        handle.write(text)
    print(f"dark_start: {text.count('.nodeset')} nodesets written to {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
