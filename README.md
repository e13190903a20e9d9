# kusolar

kusolar is a nanowatt power-management macro in IHP SG13G2 for a solar-powered environmental
sensor chip. A low-dropout regulator takes VIN from two series photovoltaic cells (1.1 to 1.8 V)
and holds VOUT at 0.95 V on an external 10 uF capacitor. A voltage monitor connects the sensor
front end (VLOAD) to VOUT once VOUT passes 0.8 of its regulated value, and hands it to a 1.0 V
backup cell (VBAT) when VOUT falls below 0.6 of it. Every block except the pass device runs in
subthreshold from one PTAT current reference with a unit bias of 3 nA. A TEST pin mirrors the
bias a hundredfold onto a pad and routes a second pad into both comparators, so that a
production tester can read the bias and the thresholds.

```
 VIN ──┬── error_amp ──► class-AB buffer ──► pass_stage (HV PMOS + replica) ──┬── VOUT ── 10 uF
       │    ▲    ▲   ▲                              │                         │
       │    │    │   └── adaptive bias (I_load/2000)◄┘        ov_clamp ◄─ VFB ─┤
       │    │    └── VFB ◄── fb_divider (rhigh, MIM) ◄────────────────────────┤
       │   VREF ◄── vref_gen ◄── ptat_ref ──► nbias, pbias, bias_ok           │
       │                            ▲                                          │
 VBAT ─┴─► supply_select ──► VAUX ──┴──► comparator x2 ◄── threshold_ladder ◄── VOUT or VPAD
                                              ▼
                                          sr_latch ──► load_switch ──► VLOAD
                                              └──────► READY
 TEST, VPAD, IPAD ──► test_path (100 x I_B into IPAD, VPAD onto the ladders)
```

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.1 to 1.8 V | photovoltaic input |
| vbat | supply | 1.0 V | backup cell |
| vout | output | 0.95 V | regulated output, 10 uF external |
| vload | output | VOUT or VBAT | switched supply of the sensor front end, at least 10 nF external |
| ready | output | VAUX logic | high while VLOAD is on VOUT |
| test | input | VAUX logic, weak pull-down | test mode |
| ipad | output | pad at 0.6 V | 100 times the unit bias, sunk in test mode |
| vpad | input | 0 to 1.1 V | forced monitor input in test mode, ignored otherwise |
| vss | ground | | |

The capacitance on VLOAD carries the sensor through the break-before-make gap of the load
switch. With less than 10 nF, a 500 uA sensor can lose more than 50 mV at a handover.

## Use

Run the system testbench at the typical corner and redraw its plot (doc/system_tt.png):

    make

Run the unit tests and `signoff run` on every configuration in signoff/, then print the open
items:

    make test

`.ci/run` installs the Python packages of requirements.txt and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | every testbench, run by signoff |
| IHP SG13G2 open PDK under `$PDK_ROOT` | devices, corners and mismatch models |
| Python 3 with numpy, scipy, matplotlib and pytest | post-processing, plots and unit tests (requirements.txt) |
| GNU make | the two commands above |

## Open items

signoff/pending lists every row of the specification that is not met yet, with its measured
figure, and every part that is not built yet. `make test` prints it after the sign-off run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level kusolar.spice |
| benches/ | the ngspice testbenches that signoff runs, and their post-processing |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests; tests/cases/ holds the cell model and light profile |
| doc/ | design review, design notes and plots |
