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
   * - T13
     - loop read only the first 0 dB crossing, at each corner's own VIN. At 1.8 V and 0 C the
       macro recrossed 0 dB from 30 to 150 uA.
     - high
     - macro_loop reads every crossing of the macro.
     - Row macro_phase_margin.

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

Second review of the gate buffer
--------------------------------

The first buffer attempt limit-cycled (doc/design_notes.rst, Source-follower buffer, attempt 1).
A second concept kept the amplifier's tail and sinks scaled by the replica and held the gain at
X with a deliberate replica current k I_rep sourced into X, so that the replica loop through X
would be negative in every mismatch sample. One reviewer with no part in it, given only the
requirements and the concept, worked the cases below with device figures from single-device
runs on the kit (mirror mismatch of 6.1 to 7.3 percent per 2u x 2u device in subthreshold,
pass gate 2.9 to 3.9 pF). The concept was dropped before any design work, so no testbench
covers these findings. The third concept answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - No.
     - Failing case
     - Severity
     - Answer in the third concept
   * - E1
     - 40 dB at X needs k near 0.01, while a negative loop at three sigma of mismatch needs k
       above 0.3. At k of 1.1 the gain at X is about 0 dB and the load error 7 percent.
     - high
     - No replica-scaled current reaches X.
   * - E2
     - The local loop encloses the pass gate, whose 3 to 4 pF is about 100 times C_X, so its
       crossover lies far above the gate pole with about 6 to 12 degrees of margin.
     - high
     - As E1.
   * - E3
     - A helper sensing VIN - X fights the follower at ff, 70 C and light load, or leaves a
       dead zone at ss, 0 C, VIN 1.1 V and 500 uA. No single size serves both.
     - high
     - The helper senses X against ground and hands over at a fixed X.
   * - E4
     - Slew at X on a fixed tail of about 10 nA costs about 62 mV of droop against 50 mV.
     - high
     - Fixed tail of 5 I_B, fully steered by a droop of tens of millivolts.
   * - E5
     - The gate rises only on its pull-up, so a load release or the end of start-up overshoots.
     - medium
     - Judged by the droop and start-up rows on the whole macro.
   * - E6
     - In dropout the replica current is set by the offset of its drain hold, and every replica
       share multiplies it beyond the 70 nA harvest.
     - high
     - Only the follower's pull-up carries a replica share, behind a limiter.
   * - E7
     - With the gate at VIN the pass still leaks about 11 nA at ff, 70 C.
     - medium
     - The clamp takes it (zero_load, buffer_top_gap).
   * - E8
     - Nodes one subthreshold VSG below VIN exceed the LV rating, not only nodes at VIN.
     - medium
     - The stress testbench prints every LV device's largest VGS, VGD and VDS (rows
       lv_gate_stress, lv_gate_drain_stress, lv_drain_stress).
   * - E9
     - A VOUT-to-VFB capacitor sized at tt leaves a pole-zero pair at the other corners.
     - low
     - Judged by divider_phase and phase_margin at every corner.

Third review of the gate buffer
-------------------------------

The third concept fixes the amplifier's bias (tail 5 I_B, no replica share), so no bias loop
runs through X, and holds the gain at X near 40 with a resistor R_X of about 200 Mohm to a level
V_M that tracks VIN. Its first gate driver was an sg13_hv PMOS follower with a replica-scaled
pull-up and a helper sensed against ground. One reviewer with no part in it, given only the
requirements and the concept, ran single-device and small-loop decks on the kit (the amplifier
as a tanh current source, the divider and V_M as ideal sources). The amplifier was accepted
and the driver rejected, so the rows named below judge only what was later built. The revised driver was reviewed again before it was built
(doc/design_review.rst, Review of the revised gate driver).

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 42

   * - No.
     - Failing case
     - Severity
     - Answer or test
   * - E1
     - In helper mode the gate node is a current-source node, so the loop has two integrators:
       3 degrees at ss, 0 C, 1.1 V, 1 uA and 13 degrees at tt, 1.2 V, 10 uA.
     - high
     - The revised driver puts a W/250 diode on the gate. Row phase_margin (loop) at every load.
   * - E2
     - The follower's floor (1.07, 0.88 and 0.62 V at ss_cold, tt and ff_hot) lies above the
       gate that the pass needs, so the helper carries most of the range.
     - high
     - The revised helper is a main mode with a gain near one. Rows phase_margin and
       loop_in_regulation.
   * - E3
     - A stack of two PMOS diodes for V_M needs more than VIN at ss, 0 C, 1.1 V, which shifts
       VOUT by 2.7 percent.
     - medium
     - V_M from one PMOS and one ground-referenced NMOS diode. Row line_regulation.
   * - E4
     - The follower-mode load error is 1.59 percent at ff, 70 C, not 0.8 percent.
     - medium
     - Row loop_in_regulation at every corner.
   * - E5
     - In dim light the replica branch and its share draw about 118 nA at ff, 70 C against the
       70 nA harvest.
     - high
     - The revised driver has no replica share and a dropout guard. Row dim_light_charging.
   * - E6
     - The helper's sink must exceed the pull-up at every corner, or the gate stays at 0.50 V in
       dropout.
     - medium
     - Sizes stated in the cell. Row loop_in_regulation at ss_cold, 500 uA.
   * - E7
     - An LV diode mirrored onto HV copies carries 1e-5 to 4e-4 of the intended current.
     - medium
     - The helper's diode and copies are sg13_hv of one W/L.
   * - E8
     - The gate comes within 10 mV of VIN at zero load only if X reaches about VIN - 0.2 V.
     - low
     - Row buffer_top_gap.
   * - E9
     - The amplifier's offset comes mostly from the fold sinks and mirror (5.3 mV sigma at VFB,
       3.4 percent of VOUT at three sigma).
     - low
     - Sinks and mirror sized for about 2 percent current sigma. Row vout_10ua with mismatch.
   * - E10
     - Droop passes with margin (7.5 to 24.5 mV in the reviewer's runs), because the 10 uF
       dominates.
     - low
     - Row droop at every corner.

Review of the revised gate driver
---------------------------------

The revised driver put an sg13_hv PMOS diode of W/250 of the pass device on the gate, so the
gate node always has a conductance in proportion to the load, and added a helper in the log
domain (an HV PMOS on X from VIN into an HV NMOS mirror onto the gate), a limiter, and a
dropout guard that cuts the limiter when VFB stays low. A reviewer with no part in it, given
only the requirements and the change, ran device sweeps and a linearised loop on the kit. The
fixed-bias amplifier and the gate diode were found sound. The driver was not built, so no
testbench covers these findings yet. Rows phase_margin, startup, dim_light_charging,
loop_in_regulation and buffer_top_gap will judge the next concept.

.. list-table::
   :header-rows: 1
   :widths: 5 50 8 37

   * - No.
     - Failing case
     - Severity
     - Consequence
   * - F1
     - R_X of 200 Mohm in rhigh carries about 6.4 pF of its own, so the pole at X lies below the
       500 uA crossover: 14.5 to 25 degrees with one resistor, 43 to 45 degrees with 20
       segments, against 81 to 86 degrees with an ideal R_X.
     - high
     - The gain at X needs a load of femtofarads, which no resistor of that value gives.
   * - F2
     - The 3 uA limiter allows only 0.72 mA of pass current, against 0.86 mA at start-up, and a
       guard on low VFB trips in every start-up: 11.3 ms at ss_cold without it, about 0.2 s with
       it.
     - high
     - The guard must sense true dropout (VIN - VOUT).
   * - F3
     - In dim light the guard cuts only the helper's copies. The helper's input branch and the
       diode and follower path still draw about 1 uA at ff, 70 C.
     - high
     - Every path from VIN needs a limit in dropout.
   * - F4
     - Two bare diodes for V_M carry an undefined current, from 0.23 nA at ss, 1.1 V to 365 nA
       at ff, 1.8 V.
     - medium
     - V_M needs a defined PTAT current.
   * - F5
     - The gain from X to the gate is 0.5 to 0.64 in follower mode, which puts the load error at
       2.01 percent at ff, 70 C.
     - medium
     - The window for the gain at X is about 42 to 51.
   * - F6
     - The follower is the main mode at no corner. At ss_cold, 1.1 V the helper carries every
       load, at tt the hand-over falls near 10 uA, and at ff_hot the helper sinks about 100 nA
       where 6.7 nA is needed.
     - medium
     - As D1 and E2 found: the sg13_hv follower's floor lies above the gate that the pass
       device needs at low VIN.
   * - F7
     - At zero load X stays 0.15 to 0.2 V below VIN, where the follower and helper together
       sink 1.4 to 3.3 nA against the 3 nA pull-up at ff, 70 C.
     - medium
     - buffer_top_gap would miss.
   * - F8
     - The classes of the limiter, the guard and the LV pair's well were not stated.
     - low
     - Netlist check.
