Design review
=============

The plan of kusolar was reviewed before any circuit was drawn. Each finding below is a case that
fails on the plan as first written, worked by hand at its worst corner. The fix is built into the
circuits from the start, and every finding names the testbench or run that shows it handled. Rows
of the project's own configuration (signoff/kusolar.toml) carry the plan's numbers as limits. A
finding whose run is not yet made or not yet met is listed in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A single LV PMOS follower cannot move the pass gate from 0.25 V (500 uA at ss, 0 C,
       VIN 1.1 V) to within 10 mV of VIN (no load at ff, 70 C, VIN 1.8 V), because its own
       \|VGS\| shifts by 0.3 V between the two ends.
     - high
     - Planned as a class-AB buffer. Built as a current-mode driver instead (see C2): the pass
       gate is an HV PMOS diode of W/2000 from VIN, pulled down by copies of the amplifier's
       output diode, so no follower's VGS limits the range.
     - buffer_range testbench (row buffer_top_gap); loop testbench at all four loads (row
       loop_in_regulation).
   * - R2
     - A stack of MOS diodes makes VREF follow two thresholds, so VOUT spans about 0.6 to
       1.25 V over the corners.
     - high
     - One LV diode near its zero-TC point plus a PTAT drop on an rhigh matched to the
       reference's resistor.
     - vref testbench (row vref_range) at the three corners; vout_10ua with mismatch samples.
       The ss-hot and ff-cold crossings are run with the corners.
   * - R3
     - With a fixed bias the amplifier's output pole stays near 8 krad/s, against a 40 krad/s
       crossover at 500 uA.
     - high
     - The replica current scales the tail, the fold and the output branches together, so the
       gain stays a current ratio and the pole follows the load.
     - amp_pole testbench (row amp_pole) at 500 uA; loop testbench at 500 uA.
   * - R4
     - The 95 Mohm divider's body capacitance (about 3 pF) puts a distributed pole near the
       500 uA crossover.
     - high
     - Equal MIM capacitors across both halves of the divider, allowing for the amplifier's
       input capacitance.
     - divider_ac testbench (row divider_phase); loop testbench at 500 uA.
   * - R5
     - A long ladder at 30 pA lags a 500 uA discharge at ss and 0 C by 25 to 56 mV.
     - medium
     - Two short ladders (8 and 6 devices), each shunted by MIM capacitors in its tap ratio
       (see S3).
     - monitor testbench with the 500 uA discharge against a slow one (row release_lag), at
       ss_cold with the corners.
   * - R6
     - Leakage of the VOUT-side switch lifts VOUT at ff and 70 C in the dark and recharges it
       through the connect level, so the load cycles all night.
     - high
     - T-switch on the VOUT side with its midpoint grounded while off.
     - darkleak testbench at ff_hot (row dark_no_reconnect); fall-back step of the system
       testbench.
   * - R7
     - A sink that tracks the pass leakage at all times takes the whole dim-light margin at
       ff and 70 C.
     - medium
     - ov_clamp conducts only once VFB is about 3 percent above VREF.
     - zeroload testbench (row zero_load) at every corner; dim-light recharge at ff_hot as a
       make target outside CI.
   * - R8
     - The latch and the driven selector pair are undefined until the bias is up, so the load
       can start on a discharged VOUT.
     - medium
     - A power-on reset from bias_ok holds the latch reset and the driven pair off.
     - refstart testbench with latch and drivers started in the wrong state (row
       safe_start).
   * - R9
     - LV devices see 1.65 to 1.8 V at VIN 1.8 V.
     - medium
     - HV devices on every node that can reach VIN, HV cascodes on LV drains into the VIN
       domain.
     - stress testbench at ff_hot over the regulator's LV devices (rows lv_gate_stress,
       lv_gate_drain_stress and lv_drain_stress). Every other LV device sits on VAUX, which
       never exceeds 1.1 V.
   * - R10
     - About 100 runs of 2 minutes each, with 0.4 s power-up waits, do not fit a 30 minute
       CI run.
     - medium
     - A window and CPU budget for each testbench, .ic starts, the monitor's release driven
       by a 500 uA load.
     - The run time of ``signoff run`` in CI, recorded in doc/design_notes.rst (Run time).

Second review
-------------

These cases were found by reading the plan. Each held for the plan as written and was designed
out before the first cut was simulated; the row named last checks the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - In dim light (70 nA) with VOUT below its target, a replica whose drain feeds a mirror
       saturates at the amplifier's gate floor and draws 100 to 250 nA, so the amplifier
       alone takes more than the harvest and VOUT stalls near 0.8 V.
     - high
     - The replica's drain is held near VOUT by a common-gate device at VREF. In dropout it
       still sits 10 to 20 mV below VIN, so the fix is incomplete.
     - dimlight testbench at VOUT preset to 0.5, 0.75 and 0.9 V (row dim_light_charging, open).
   * - S2
     - A PMOS follower adds its own \|VGS\| to the folded cascode's 0.2 V floor, so the pass
       gate stops near 0.4 V at ss, 0 C, VIN 1.1 V and 500 uA and VOUT sags.
     - high
     - No follower at all: the current-mode driver of C2 pulls the gate down directly.
     - loop testbench prints the load error at each load (row loop_in_regulation).
   * - S3
     - A ladder time constant of 2 ms delays the release by about 17 percent during a 500 uA
       discharge at ss and 0 C.
     - high
     - Each ladder section is shunted by a MIM capacitor in the tap ratio, so the tap follows
       a ramp without more ladder current.
     - monitor testbench (row release_lag).
   * - S4
     - During the break-before-make gap, 500 uA empties a 100 pF VLOAD in about 0.1 us and the
       sensor resets, although READY and VOUT look right.
     - high
     - The port table asks for at least 10 nF on VLOAD, and the system testbench carries it.
     - system testbench prints the largest VLOAD dip at each handover (row handover_dip).
   * - S5
     - A backup cell fitted in the dark while VOUT holds 0.4 V raises bias_ok before VREF has
       charged, so both taps sit above VREF and the latch sets onto a 0.4 V VOUT.
     - medium
     - bias_ok rises only once VREF is valid, so the latch stays reset until the release
       comparator can be trusted.
     - refstart testbench with VOUT preset to 0.4 V (row preset_safe).

Changes during the first cut
----------------------------

The first cut departs from the plan in six places. The changes were reviewed as the plan was,
with only the requirements and a description of the changes at hand, and the concrete cases
were simulated on the blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Comparators with an NMOS input pair and a PMOS mirror replace the PMOS pair, because a
       long LV NMOS mirror stayed unsaturated at a nanoampere. No case failed: the thresholds
       read 0.800 and 0.600 of 2 VREF at tt, ss at 0 C and ff at 70 C, and the tail sink keeps
       0.29 V of headroom at ss, 0 C and VAUX 0.95 V.
     - none
     - None needed.
     - monitor testbench (rows connect_ratio, release_ratio) with mismatch samples.
   * - C2
     - The current-mode gate driver limit-cycled at tt, VIN 1.2 V and 100 uA: VOUT swung 5 mV
       and the gate 351 mV at 1.7 kHz, and likewise from 20 uA up at 1.3 to 1.8 V at every
       corner. The replica's share of the tail current closed a bias loop of gain near one in
       weak and moderate inversion. Its loop gain also has a right-half-plane pole, which a
       phase margin read as 180 degrees plus the phase reports as more than 180 degrees.
     - high
     - The replica's share into the tail is cut from 3 to 1 I_rep. The loop testbench prints
       no phase margin where the phase rises above zero at the crossover.
     - settle testbench at 20, 100 and 500 uA and VIN 1.3 and 1.8 V at every corner (row
       settling); loop testbench (row phase_margin).
   * - C3
     - A 21 pF MIM capacitor from VIN to VOUT couples 2.7 uV into VOUT on the 10 us VIN ramp.
       No case failed.
     - none
     - None needed.
     - startup testbench.
   * - C4
     - The bias_ok detector's sense gate draws 92 pA from VREF at tt and 318 pA at ff and 70 C,
       which lowers VREF by 9.7 and 23 mV and VOUT by about 19 and 46 mV. No row fails, but the
       term is unmatched and grows tenfold from ss at 0 C to ff at 70 C.
     - low
     - The detector reads its own copy of the VREF branch (a pbias unit, the rhigh and the
       diode of vref_gen), so VREF carries no detector current.
     - vref testbench (row vref_range); regulation testbench (row vout_10ua).
   * - C5
     - The selector's hysteresis measures 9 to 17 mV, against the 20 mV planned. Both driven
       devices are on together for 80 ns at a handover, never neither, and VAUX stays above
       0.99 V. No case failed.
     - low
     - None needed for the first cut.
     - system testbench (rows function_typical, function).
   * - C6
     - The test-pad copy's gate is tied to nbias and a regulated cascode holds its drain at
       nbias. No case failed: the pad current is within 1.2 percent of 100 I_B at five corner
       crossings, and the pad leaks 14 pA at most with TEST low.
     - none
     - None needed.
     - testpad testbench (row testpad_current).

Review of the testbenches
-------------------------

The first cut's testbenches were reviewed by reading their decks and logs and by running them at
single corners. Each finding below is a case in which a figure, met or not, could not be
trusted. The fix changes the testbench, never the circuit, and the rows it feeds are judged at
every corner. Figures are from ``signoff sim signoff/kusolar.toml BENCH --corner C`` on the
schematic with wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - monitor, testpad, refstart, tester and darkleak took their operating point from ngspice's
       transient fallback. At ss, 0 C the reference carried 14.8 nA in it against 2.0 nA
       settled, and darkleak ran at VOUT 0.26 V instead of 0.57 V.
     - high
     - No testbench takes a transient fallback (``optran 1 1 1 0 0 0``). An operating point
       is solved by Newton from a nodeset on every net of a settled transient
       (benches/settle_nodeset.py). Transients start from rest or from a released preset.
     - dcop (rows dc_operating_point, met at every corner, and dc_dark_operating_point, open
       at ss, 0 C); testpad; darkleak; no run log holds "Transient op started".
   * - T2
     - The zero-current check was seeded from the working state, so Newton returned it whatever
       else exists.
     - high
     - Started from a state settled with nbias held at zero (pbias at VAUX, VREF at zero), in a
       separate ngspice process. The core loop is also broken at nbias and swept in DC.
     - refstart (rows reference_zero_state, dark_zero_state, both without a figure because the
       operating point does not converge); refloop (rows reference_crossings and
       reference_no_deficit, one crossing at every corner).
   * - T3
     - loop, amp_pole, divider_ac, buffer_range, zeroload, stress and dimlight used an ideal
       0.475 V VREF and an ideal 3 nA bias.
     - high
     - Rebuilt on ptat_ref, vref_gen and supply_select placed as in the macro, loop broken at
       VFB. dimlight runs on the whole macro with the load on the cell. Each linearisation
       point prints the current still charging the output capacitor and gives no figure above
       5 percent of the load.
     - Rows phase_margin, amp_pole, divider_phase, loop_in_regulation, buffer_top_gap,
       zero_load, the stress rows, vaux_stress and dim_light_charging.
   * - T4
     - The test path's copy loop and the overvoltage clamp's loop had no stability row.
     - medium
     - The test path brings its loop node out as a port pair, broken in testpad and read by
       double injection. zeroload breaks the clamp's input while it sinks 100 nA.
     - Rows testpad_loop_margin (open at ff, 70 C, where the loop gain is 0.96) and
       clamp_loop_margin.
   * - T5
     - Quiescent power subtracted 2223 nA still charging the 10 uF, and at ff, 70 C the run
       stopped at 111 ms.
     - high
     - 1.6 s from rest, averaged over the last 0.2 s, with the charge term printed and no
       figure above 5 percent.
     - Rows quiescent_power and quiescent_current_hot.
   * - T6
     - The backup cell's current in the fall-back state had no row, and VOUT near VBAT was
       not tested.
     - medium
     - darkleak prints the macro's own draw from the cell. A crossing testbench moves VOUT
       through VBAT at every corner in both directions.
     - Rows fallback_cell_current, crossing_vaux_gap, crossing_switches_up and
       crossing_switches_down.
   * - T7
     - At ss, 0 C and VIN 1.1 V the regulation and monitor windows read the start-up.
     - medium
     - Measured once VOUT has settled, with the drift printed, and start-up at 1.1 V is a row.
     - Rows vout_10ua, connect_ratio, release_ratio, regulation_settled, monitor_settled and
       startup_low_supply.
   * - T8
     - dark_no_reconnect watched READY for 40 ms, in which VOUT moves by about a millivolt.
     - medium
     - The net current into VOUT in the dark at ff, 70 C is a row of its own.
     - Row dark_vout_current.
   * - T9
     - READY leaves its rails at the connect and release edges, and VLOAD falls far below VOUT
       before the release.
     - low
     - Both are printed by the system testbench.
     - Rows ready_rails and release_switch_drop.
   * - T10
     - The schematics had no wire capacitance.
     - medium
     - A plain capacitor on every net of every leaf cell, written by tools/wire_load.py.
     - Every row; unit test of the wire-load sections.
   * - T11
     - The spec check took 92 CPU-minutes, about 46 minutes on 2 cores.
     - medium
     - The whole-macro testbenches start from the DC operating point of the dark state
       (benches/dark_start.inc, written by ``make dark-start``), and the reference ramps hold
       their step to 5 us. No corner or sample is dropped.
     - One whole ``signoff run``: 52 CPU-minutes, with each testbench's share in
       doc/design_notes.rst (Run time); unit test of the dark start table.
   * - T12
     - The README's first command needs numpy and matplotlib, which only .ci/run installed.
     - low
     - ``make`` and ``make test`` install requirements.txt first.
     - .ci/run, which calls ``make test`` alone.

Review of the gate buffer and the transmission gates
----------------------------------------------------

The rework replaces the first cut's current-mode gate driver with a source-follower buffer and
the PMOS-only load switches with transmission gates, as the specification names them. The
change was reviewed before any design work by one reviewer who had no part in it and was given
only the requirements and the change. The reviewer worked cases by hand with device figures
from single-device runs on the kit. Those runs reproduce the first cut's gate at 0.382 V
(0.378 V measured) and 1.590 V (1.589 V measured). Every figure that combines them is a hand
estimate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - An sg13_hv PMOS follower cannot reach the gate that the pass device needs at low VIN. At
       ss, 0 C and VIN 1.1 V the gate must sit at 0.623, 0.542, 0.457 and 0.382 V for 1, 10,
       100 and 500 uA, while the follower stops at 0.70 to 0.78 V (0.621 V even at 100 um).
       It also falls short at ss, 1.3 V from 100 uA and at tt, 500 uA.
     - high
     - The class-AB pull-down below the follower's floor is designed as the low-gate mode, with
       its gain and poles budgeted across the handover.
     - Loop gain at ss, 0 C, VIN 1.1 and 1.3 V and at tt at 1, 10, 100 and 500 uA (loop);
       droop at ss, 0 C, 1.3 V; regulation with mismatch at ss, 0 C.
   * - D2
     - A shunt mirrored from an LV diode onto an HV NMOS carries 1e-5 to 5e-3 of the intended
       current, so the super-source-follower shunt does nothing.
     - medium
     - The follower's drain goes to ground, and the follower pulls down class AB by itself.
     - Gate within 10 mV of VIN at ff, 70 C, 1.8 V, zero load (buffer_top_gap on the whole
       macro); droop.
   * - D3
     - PMOS halves of 280 um drop about 140 mV at 500 uA at a 0.60 V release at ss, 0 C. 50 mV
       needs about 470 um per half at 0.60 V and about 1000 um at 0.55 V.
     - medium
     - Halves sized at the lowest ss, 0 C mismatch release, with the trade-off against D4
       recorded.
     - Row release_switch_drop (system).
   * - D4
     - With the midpoint grounded, the load-side half leaks about 1.46 nA/um from the cell at
       ff, 70 C, so halves above about 270 um break the 300 nA fall-back budget.
     - medium
     - The grounded midpoint is compared with a floating or biased one in fall-back, and the
       choice is made by the rows.
     - Rows fallback_cell_current, dark_vout_current and dark_no_reconnect (darkleak).
   * - D5
     - The NMOS halves carry 1.6 to 9.5 uA per 100 um at the release at ss, 0 C but leak 1.1 to
       1.5 nA/um at ff, 70 C, partly into VOUT, which takes the dim-light harvest. An added
       inverter can delay an NMOS turn-off past the other path's turn-on.
     - medium
     - The reviewer proposed dropping the NMOS halves. They stay, because the specification
       names transmission gates, at the smallest width with their gates in the same
       break-before-make chain.
     - Row dim_light_charging; switch-driver transient of the system testbench.
   * - D6
     - The amplifier's output branch carries about 1.38 uA at 500 uA, not 250 nA, and a mirror
       load at L = 0.5 um gives only 28 to 30 dB at X.
     - low
     - Mirror load at L = 1 um, budget redone.
     - Gain at X from AC at 500 uA, ff, 70 C (amp_pole).

The reviewer also found sound: the top end (the follower carries 0.23 nA at VSG 0.09 V at ff,
70 C, and the gate can come within 10 mV of VIN), follower-mode stability, removing the W/2000
gate diode at a VIN-first power-up, LV devices in ov_clamp, device stress, quiescent power near
78 nW, and READY's output PMOS at L = 0.13 um, whose gate-drain capacitance falls from 2.9 to
0.40 fF.
