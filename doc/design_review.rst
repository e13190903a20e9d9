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
     - Class-AB buffer with a separate pull-down follower and an HV PMOS pull-up from VIN.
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
     - stress testbench at ff_hot (rows lv_gate_stress and lv_drain_stress).
   * - R10
     - About 100 runs of 2 minutes each, with 0.4 s power-up waits, do not fit a 30 minute
       CI run.
     - medium
     - A window and CPU budget for each testbench, .ic starts, the monitor's release driven
       by a 500 uA load.
     - The run time of ``signoff run`` in CI, bench by bench, in doc/design_notes.rst.

Second review
-------------

These cases were found by reading the plan and were each checked by the shortest simulation
that shows them.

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
     - The replica's drain is held at VOUT, so it tracks the pass device in dropout.
     - dimlight testbench at VOUT preset to 0.5, 0.75 and 0.9 V (row dim_light_charging).
   * - S2
     - A PMOS follower adds its own \|VGS\| to the folded cascode's 0.2 V floor, so the pass
       gate stops near 0.4 V at ss, 0 C, VIN 1.1 V and 500 uA and VOUT sags.
     - high
     - The pull-down follower shifts down instead of up.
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
