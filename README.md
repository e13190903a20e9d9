# kusolar

kusolar is a nanowatt power-management macro in IHP SG13G2 for a solar-powered environmental
sensor chip. A low-dropout regulator takes VIN from two series photovoltaic cells (1.1 to 1.8 V)
and holds VOUT at 0.95 V on an external 10 uF capacitor. A voltage monitor connects the sensor
front end (VLOAD) to VOUT once VOUT passes 0.8 of its regulated value, and hands it to a 1.0 V
backup cell (VBAT) when VOUT falls below 0.6 of it. Every block except the pass device runs in
subthreshold from one PTAT current reference with a unit bias of 3 nA. The reference and every
bias run from the higher of VOUT and VBAT, so the backup cell must be fitted and charged to
1.0 V for the macro to start. With the cell flat or absent, the macro does not start from VIN
alone. A TEST pin mirrors the bias a hundredfold onto a pad and routes a second pad into both
comparators, so that a production tester can read the bias and the thresholds.

```
 VIN ──┬── error_amp ──► gate driver ──► pass_stage (HV PMOS + replica) ──┬── VOUT ── 10 uF
       │    ▲    ▲   ▲                        │                           │
       │    │    │   └── I_load/2000 ◄────────┘         ov_clamp ◄── VFB ─┤
       │    │    └── VFB ◄── fb_divider (rhigh, MIM) ◄────────────────────┤
       │   VREF ◄── vref_gen ◄── ptat_ref ──► nbias, pbias, bias_ok       │
       │                            ▲                                     │
 VBAT ─┴─► supply_select ──► VAUX ──┴──► comparator x2 ◄── threshold_ladder ◄── VOUT or VPAD
                                              ▼
                                          sr_latch ──► load_switch ──► VLOAD
                                              └──────► READY
 TEST, VPAD, IPAD ──► test_path (100 x I_B into IPAD, VPAD onto the ladders)
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 7470c5a, with an
empty HOME (414 s on 8 cores, `SIGNOFF OPEN`, 44 of 55 specification items met, the planted
fault caught). They are schematic figures with estimated wire loads. tt is 1.2 V and 27 C,
ss_cold 1.1 V and 0 C, ff_hot 1.8 V and 70 C, with the backup cell at 1.0 V. Rows marked open
are in signoff/pending with their reasons.

| Row | Limit | tt | Worst of three corners | State |
|---|---|---|---|---|
| Quiescent power, load off | at most 160 nW | 82.6 nW | (tt only) | met |
| VOUT at 10 uA, 10 mismatch samples a corner | 0.8075 to 1.0925 V | 0.869 to 0.964 V | 1.039 V (ff_hot) over the other 29 samples of tt, ss_cold and ff_hot, and ff_hot sample 5 gives no value. Fails at ff and 0 C, where VREF is 0.401 V | open |
| Droop, 1 uA to 500 uA in 1 us, VIN 1.3 V | at most 50 mV | 14.0 mV | 18.3 mV (ff_hot) | met |
| Phase margin, 1 uA to 500 uA | at least 45 deg | 88.8 deg | 88.0 deg (ss_cold) | met |
| Phase margin of the whole macro, 30 to 200 uA, VIN 1.8 V and 0 C, smallest over every unity-gain crossing | at least 45 deg | 90.9 deg | 90.1 deg (ff_hot) | met |
| Start-up to 90 percent, VIN 1.3 V | at most 10 ms | 2.81 ms | 2.81 ms (tt) | met |
| Connect threshold over regulated VOUT, with mismatch | 0.736 to 0.864 | 0.786 to 0.832 | 0.760 (ff_hot) | met |
| Release threshold over regulated VOUT, with mismatch | 0.552 to 0.648 | 0.583 to 0.617 | 0.574 (ff_hot) | met |
| Test-pad current against 100 I_B | within 5 percent | -0.31 percent | -2.21 percent (ff_hot) | met |
| Test path loop phase margin | at least 45 deg | 75.7 deg | 75.7 deg (tt) | met |
| System function, steps done | 4 of 4 | 4 | 4 at every corner | met |
| Reference start-up to 90 percent | at most 1 ms | 0.010 ms | 0.012 ms (ss_cold) | met |
| Zero-current operating point over settled bias | 0.9 to 1.1 | no figure | no figure | open |
| Threshold ratios from pad readings | at most 1 percent | 0.39 percent | 2.41 percent (ss_cold) | open |
| Model against transistors | at most 10 mV | | | open, no model yet |
| Quiescent current at ff_hot (stretch) | at most 300 nA | | no figure | open |
| Line regulation, VIN 1.1 to 1.8 V (stretch) | at most 30 mV | 4.4 mV | 11.6 mV (ff_hot) | met |

The project's own rows from the design reviews (doc/design_review.rst) are in
signoff/kusolar.toml, and `make test` prints their figures with the rows above. Among them,
the load error at 500 uA is -3.51 percent at ss_cold against 2 percent, the pass gate stays
91 mV below VIN at zero load at ff_hot, dim light does not charge VOUT from 0.9 V at ff_hot,
and 10 of 30 mismatch samples limit-cycle at 10 uA by more than 1 mV. All of these are open
in signoff/pending. The regulator still drives the pass gate in current mode, not through the
source-follower buffer that the specification names, which is open as well.

![System testbench at tt](doc/system_tt.png)

The plot was drawn by benches/plot_system.py from the system testbench of the same CI run. It
shows the system testbench at tt: the cells in bright light, the sensor load raised from
10 uA to 500 uA, darkness at 70 nA of light, and bright light again.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.1 to 1.8 V | photovoltaic input |
| vbat | supply | 1.0 V | backup cell, which must be fitted and charged for the macro to start, because VIN alone does not start it |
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

Both commands first install the Python packages of requirements.txt, and `.ci/run` calls
`make test`.

The whole-macro testbenches start from the dark state (backup cell fitted, VIN at zero), which
is solved from the nodesets of benches/dark_start.inc. After you change a cell, rewrite that
table, or the unit tests will fail:

    make dark-start

Two longer studies run outside CI. `make crossings` runs the shortest testbench of each block
at the crossings of the specification's ranges (slow and hot, fast and cold, fast and hot at
VIN 1.1 V), and `make vout-spread` prints each device's share of the VOUT spread from
mismatch at 10 uA. Their last results are in doc/design_notes.rst.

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
