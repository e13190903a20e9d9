Design notes
============

Each entry is a failure met while the first cut of kusolar was designed, with its cause and its
fix. Unless an entry names another run, its figures come from ``signoff sim signoff/kusolar.toml
BENCH --corner tt`` on the schematic, or from a hand run of the named block deck at tt.

Reference and test path
-----------------------

VREF detector stalled
   The first VREF-valid detector drove bias_ok from an NMOS whose source sat on the detector
   resistor, so its own current fed back through that resistor and the switch-over stalled
   halfway. A PMOS now pulls the detector node up against a separate I_B/4 sink.

Inverter leaked 11 nA
   The detector's sense node only falls to about 0.13 V, and a long LV NMOS inverter gate at
   that level leaked 11 nA. The pull-up against a sink above also removed this path.

Start-up kick leaked into nbias
   A capacitor-only kick through a 1u x 1u NMOS leaked 0.87 nA into nbias at ff and 70 C. The
   core loop amplifies that leakage, and VREF rose by 18 percent. The kick device is now a
   0.15u x 10u PMOS controlled by a DC start-up node.

Zero-current state survived in the whole macro
   With the capacitor kick alone, an operating point of the whole macro landed at 32 pA of bias.
   A DC start-up (xm5 feeds nbias until a pbias copy lifts its gate) replaced it. The first cut
   then recorded a second state at 0.65 of the working bias, but that figure came from an
   operating point that ngspice reached through its transient fallback. With the core loop
   broken at nbias, the refloop testbench finds exactly one crossing at every corner (see
   Zero-current state below).

Start-up kick too strong
   A 117 nA kick stopped the whole-macro ramp in ngspice. A 54 fF timing capacitor limits the
   peak to 28 nA and keeps the reference's t90 near 10 us.

Slow bias_ok edge
   A slow bias_ok edge left the selector's driven pair half on from both supplies. Two
   inverters now buffer it, and 150 fF on bias_ok limits its slew so that the hysteresis loop
   does not close in nanoseconds, where ngspice stopped.

VREF loaded by the detector
   The bias_ok detector's sense gate sat on VREF and drew 92 pA at tt and 318 pA at ff and
   70 C, which pulled VREF down by 9.7 and 23 mV. The detector now reads its own copy of the
   VREF branch in ptat_ref (a pbias unit, an rhigh of the same segment and the diode of
   vref_gen), at the cost of one I_B from VAUX. With the copy alone, VREF read 0.485, 0.506 and
   0.517 V at tt, ss and 0 C, and ff and 70 C, against 0.475, 0.501 and 0.494 V before (vref
   testbench on the cells of 1aa29e7 with the copy added).

VREF centred over the corners
   VREF rises by about 0.9 mV/K at tt, which keeps ss at 0 C and ff at 70 C close together and
   leaves tt lowest. R is now 125 segments and R' 493, and VREF reads 0.4558, 0.4737 and
   0.4944 V at tt, ss and 0 C, and ff and 70 C, within 19.4 mV of 0.475 V (vref testbench on
   the merged cells). The single long pbias diode had moved VREF down by about 12 mV against
   the stacked one, which R' of 472 segments had centred. The slope puts ss at 70 C highest.

VOUT spread from mismatch
   ``make vout-spread`` moves each device of ptat_ref, vref_gen, error_amp, pass_stage,
   fb_divider and ov_clamp by one sigma of the PDK's mismatch, one at a time, and solves the
   whole macro's operating point at 10 uA from a settled state. A MOS device moves by its
   delvto and by a current factor that combines factuo, dw and dl, and an rhigh resistor by its
   rsh, w and l draws. On the cells of 1aa29e7 with the detector copy and a centred VREF, the
   sigma was 41.9 mV at tt (13.8 percent at 3 sigma). The reference core gave 62 percent of the
   variance, led by the pbias diode (28.4 mV, because its shift reaches both the core mirror and
   the VREF feed) and the nbias diode (14.1 mV). The VREF feed gave 23 percent (19.9 mV) and the
   amplifier's mirror load and fold sinks 14 percent.

   The pbias diode and its copy into nbias are now single 3u x 12u devices and the VREF feed a
   stack of three 3u x 4u devices, each of nine times the unit's area, the K = 8 device is two 16-finger devices in series
   (four times), and the VREF diode has two 0.15u fingers at 200u (four times). The nbias diode
   stays a single unit. As a stack of nine units it sat 1 mV above a single unit at the same
   current, because DIBL at the low VDS inside the stack differs, and the test-pad copy read
   6.2 percent high at ss and 0 C. The amplifier's input pair gives 1.6 mV and keeps its size.

   ======  =========  ========  =======  =============================================
   Corner  VOUT (V)   Sigma mV  3 sigma  Largest parts (sigma, mV)
   ======  =========  ========  =======  =============================================
   tt      0.9003     25.8      8.58 %   nbias diode 15.8, amplifier mirror load 12.4
   ss_cold 0.9352     26.4      8.46 %   nbias diode 15.7, amplifier mirror load 13.6
   ff_hot  0.9895     27.6      8.36 %   amplifier cascodes 17.0, nbias diode 11.5
   ======  =========  ========  =======  =============================================

   The figures are from ``make vout-spread`` on the merged cells (commit 4bc4b68, the single
   long pbias diode and R' of 493 segments). Thirty mismatch samples of the regulation
   testbench at tt at commit 26a174e read 0.857 to 0.942 V with a sigma of 24.2 mV
   (8.07 percent at 3 sigma). On the 30 samples of an earlier build, the shifts predicted from
   each sample's own draws matched the samples within 3.5 mV rms, and the low samples read up
   to 12 mV below the prediction. The 8 percent aim is not met yet. The next cuts are the
   nbias unit, which every sink copies, and the amplifier's mirrors and cascodes. A core with
   K = 32 as one 32-finger device settled with bias_ok low and VREF at 0.18 V and was dropped.

Regulator testbenches after the reference change
   With the reference enlarged for matching as three stacked pbias devices (commit 26a174e),
   the DC sweeps of loop at ss and 0 C and of zeroload at ss and 0 C and ff and 70 C failed,
   and testpad at tt failed its operating point. The testpad failure was the testbench's own
   reference, still wired with the VREF port that ptat_ref had lost. The DC sweeps ran again at
   ss and 0 C once the stacked pbias diode and copy became one 3u x 12u device of the same
   area, and at every corner once the first sweep stepped more finely (Regulator benches need a
   DC sweep). In the regulation run at that commit, ff and 70 C sample 1 stopped with
   "timestep too small" at vbat at 1.65 ms. Two such stops on an earlier build were samples
   whose VOUT passed the cell's 1.0 V, where the selector flips.

Test-pad copy not accurate enough
   At L = 4 um the LV NMOS current rises 40 percent from a VDS of 0.1 V to 0.6 V, and at ff and
   70 C nbias is only 49 mV, so a plain cascode could not hold the copy within 2 percent. A
   regulated cascode now forces the copy's drain equal to nbias.

Switch on the copy's gate injected current
   An NMOS switch on the 100-finger copy's gate injected 2 nA into nbias at ff and 70 C. The
   gate is now tied to nbias and the path is cut at the pad.

Regulator
---------

Mirror offset turned the loop positive
   An LV NMOS mirror under the diode-loaded output had a 26 percent offset from DIBL, which
   turned the loop into positive feedback at 1 uA. An HV NMOS mirror fixed it.

Five-transistor amplifier could not start
   With VOUT at 0 V the tail node followed VFB down and the output could not rise. The folded
   cascode, with its output branch fed from VIN, starts from any VFB.

Replica feedback destabilised heavy loads
   Replica feedback through the tail left the bias loop near neutral, and the phase margin fell
   to -49 and -69 degrees at 100 and 500 uA. A bleed of I_rep/8 on the output fixed it, and
   eight pull-down copies brought the load error at ss, 0 C and 500 uA from -2.5 to -1.4
   percent.

Operating points with VOUT below ground
   With the replica's common gate at VFB and an ideal load, operating points were found with VOUT
   below ground. The common gate moved to VREF, and the testbench loads fade out below 0.1 V.

Start-up inrush
   Start-up is regenerative through the replica, and the inrush reached 20 mA. The pull-down is
   now capped at 1.5 uA (a 500-unit sink), which caps the inrush near 3 mA.

Gate top gap at ff and 70 C
   At zero load the pass gate sits 69 mV below VIN at ff_hot, because the loop is still
   regulating: the pass device leaks 10.5 nA with its gate at VIN, less than the divider draws.
   A constant pull-up reached 17 mV but broke operating-point convergence and was taken out.
   The row buffer_top_gap stays open.

Dim-light charging
   In dropout the replica's drain sits 10 to 20 mV below VIN, so the replica reads 30 to 50
   percent of the gate diode's current and the amplifier's bias grows until the macro draws
   about 85 nA against the 55 nA available at 0.9 V. Three attempts did not close it: a
   replica-scaled pull-down limit, a dead zone that takes I_B off the replica current, and more
   pull-down copies. A fourth, which biases the common gate from a matched diode below VAUX,
   charged at every preset at tt and ss, 0 C but stopped the loop testbench's operating point
   from converging at ss, 0 C, so it was not adopted. The row dim_light_charging stays open.

Limit cycle of the replica bias loop
   The review of the first cut found that the regulator limit-cycled at tt, VIN 1.2 V and
   100 uA (VOUT 5 mV and the gate 351 mV peak to peak at 1.7 kHz), and from 20 uA up at 1.3 to
   1.8 V at every corner. The replica's share of 3 I_rep into the tail closed a bias loop of
   gain near one in weak and moderate inversion, and the loop testbench had read the resulting
   right-half-plane pole as a margin of more than 180 degrees. The share is now 1 I_rep. The
   settle testbench then reads under 0.11 mV peak to peak in all 18 cases of the row settling,
   and the loop testbench no longer prints a margin where the phase rises above zero. The cost
   is gain at full load: the load error at 500 uA is -3.6 percent at ss, 0 C (row
   loop_in_regulation, open). Doubling the output bleed to I_rep/4, to damp the limit cycles of
   some mismatch samples at 10 uA, left five of ten ss, 0 C samples of the regulation testbench
   without a dark-start operating point, so it was not kept.

Replica loop lifted over one through VREF
   At VIN 1.8 V and 0 C the whole macro's return ratio fell through 0 dB at 0.3 to 1 kHz and
   rose over it again at 2 to 8 kHz from 30 to 150 uA, with margins down to -174.7 degrees at
   tt (row macro_phase_margin, ``signoff run`` of commit 1f02253). The loop testbench had
   missed it, because it runs each corner at its own VIN, reads only the first crossing and
   leaves the comparators and the test path off VREF. A hand run of that tree at tt, 1.8 V,
   0 C and 50 uA, with the main loop open, VOUT held and the replica loop broken at the replica
   diode, read the replica loop's gain as 0.72 up to 300 Hz, rising to 1.04 at 3 to 10 kHz.
   Holding VREF removed the rise. The input pair's wells sat on the tail, whose voltage follows
   the replica share, so the reference gate's well capacitance kicked the high-impedance VREF
   and added a positive differential input in the middle band. The wells now sit on VAUX, and
   the same hand run reads a peak of 0.82. macro_phase_margin then reads 90.9, 90.9 and 90.1
   degrees at tt, ss_cold and ff_hot, with one crossing at every load (clean-clone CI run of
   commit 7470c5a). In a hand run of the droop testbench at tt, 1.8 V and 0 C with the step
   cut to 1 to 50 uA, the gate moves 18 uV peak to peak 11 ms after the step, against 6.3 mV
   and growing before. Three other cures were tried on trial trees at tt and not kept: 10 pF
   on VREF made READY rise in the preset run of refstart (row preset_safe), a bleed of I_rep/2
   cut the replica loop's gain to 0.34 but moved the load error at 500 uA to -3.09 percent
   (loop testbench), and 32 pull-down copies with the wells still on the tail raised the
   replica loop's gain to 1.69 in the middle band. The limit cycles of some mismatch samples
   at 10 uA remain (rows regulation_settled and monitor_settled).

Slow start at VIN 1.1 V
   With the smaller replica share the regulator starts slowly at ss, 0 C and VIN 1.1 V. The
   pull-down of the pass gate is limited by the tail current, which grows only with the replica
   current, and near dropout the replica leaves saturation with the pass device. Two of ten
   samples of vout_10ua were still at 0.51 and 0.57 V 8 ms after power-up, and two monitor
   samples never reached the connect level. At 1.3 V the start-up takes under 3 ms at every
   corner. Not fixed yet.

Source-follower buffer, attempt 1
   The first attempt at the buffer that the specification names, after its design review
   (doc/design_review.rst, D1 to D6), kept the amplifier output X at high impedance, drove the
   pass gate from an sg13_hv PMOS follower with its well on the gate and a pull-up of I_B plus
   2 I_rep, and pulled the gate below the follower's floor with a helper of 32 copies behind a
   21 I_B limiter. It is kept on branch issue7-buffer and is not in the macro. The follower's
   floor sits near 0.7 V at ss, 0 C, so the helper held the gate at every load there and at most
   loads at tt, and the follower acted only within about 0.1 V of VIN, as D1 predicted. With the
   tail scaled by the replica, more replica current moves X down, lowers the gate and raises
   the replica current again, a bias loop with a gain near one. The regulator then limit-cycled
   at about 20 kHz (8 to 72 mV at every tt case of the settling testbench), with X's pole at
   about 125 krad/s and 54 dB of gain at X at 100 uA. Filtering the replica share at 0.16 ms
   still oscillated, and at 1.5 ms it became a slow relaxation in which X saturates at VIN and
   the adaptive bias collapses. A fixed tail of 17 I_B stops that but costs about 300 nA. Other
   findings of the attempt: the divider's body capacitance makes VFB lag VOUT by about
   1 percent at 0.25 V/ms (a 1.3 to 1.6 pF feed-forward capacitor from VOUT to VFB cancels it
   at tt), VOUT reaches VREF through ov_clamp's gate-drain capacitance (about 1e-3 at 6 Hz),
   and a replica sense gate at VREF reads several times its share in dropout. The next attempt
   needs a fresh review of an amplifier bias that closes no positive loop through X and of a
   slew boost or clamp on X within the dim-light budget.

Source-follower buffer, attempt 2
   Three concepts for the second attempt were reviewed before design (doc/design_review.rst,
   second and third reviews of the gate buffer and the review of the revised gate driver). A
   deliberate replica current into X could not hold the gain against mismatch. A fixed-bias
   amplifier (tail 5 I_B, no replica share) with X loaded by R_X to a level V_M removes the bias
   loop through X, and it was built as a trial cell outside the macro. Its gate drivers were
   not built, because the reviews found that the sg13_hv follower's floor lies above the gate
   that the pass device needs at ss_cold and at tt from about 10 uA, so a helper carries most of
   the range, and that the driver left unlimited VIN paths in dim light and too little start-up
   current.

   The trial amplifier showed the concept's own fault. At 0.5 um width the 200 Mohm of R_X are
   67.6 mm of rhigh with about 6.4 pF to the substrate, where the plan took 40 fF for all of X.
   Its testbench put the pole at X at 1.78, 1.30 and 2.73 krad/s at tt, ss_cold and ff_hot,
   against 160 krad/s for amp_pole and below the crossover of about 20 krad/s at 500 uA. The
   resistor's time constant grows with the square of its value, so a shorter R_X loses the gain
   with the pole. The gain at X was 55.4, 52.5 and 62.9 (43 to 70 over ten mismatch samples a
   corner after the tail's copy was enlarged), the input offset 0.54 to 0.76 mV sigma, and the
   amplifier drew 39.8 nA from VIN at tt and 97 nA at ff_hot. Not fixed: X needs a gain element
   of femtofarad capacitance, or the gain must move off X, and either goes back to review. The
   trial cell is not kept in the project, and the macro still drives the gate in current mode.

Clamp on LV devices
   The clamp's pair and shunt were sg13_hv NMOS, although VOUT is the highest node they see.
   As LV NMOS the pair's tail rises to about 0.4 V, and an LV NMOS shunt driven from that level
   drew 1.7 to 5.5 uA idle (hand run of the clamp alone at tt, ss and 0 C, ff and 70 C). The
   pair now drives a PMOS shunt from the other side, so out idles near VOUT and the shunt leaks
   picoamperes. With it (commit 1ee0a61), zeroload gives a clamp margin of 90.7, 83.7 and 85.2 degrees and a
   zero-load error of 1.52, 1.24 and 3.46 percent at tt, ss_cold and ff_hot (2.28 percent at
   ff_hot before, as the weaker shunt lets VOUT sit higher), and quiescent power at tt is
   unchanged at 85.3 nW.

Monitor and switches
--------------------

Comparator output stalled
   The first comparator (PMOS pair, NMOS mirror) stalled at 0.44 to 0.57 V. A long LV NMOS runs
   at only 30 to 100 mV of VGS at a nanoampere, so the mirror was never saturated. The
   comparator now has an NMOS pair, a PMOS mirror and a PMOS gain stage with an I_B/2 sink.

Selector comparator without headroom
   An NMOS differential pair with its inputs at the supply rails had about 7 mV of headroom and
   let VAUX sag by 0.4 V. It is now a common-gate PMOS pair, each supply the source of one PMOS,
   with about 25 mV of hysteresis.

VAUX sag at the selector handover
   With break-before-make gating, both driven devices were briefly off and VAUX fell by 107 mV.
   Each gate is now released only once the other device is on, and the sag is 16 mV.

Switch drivers dipped VAUX
   Fast pull-ups took the switch gate charge from VAUX and dipped it by about 70 mV. The
   pull-ups are weak, VAUX holds 9.7 pF, and the gate-sense inverters trip near 0.56 V.

Connect threshold moved at ss and 0 C
   Gate-drain tunnelling in a 5u x 4u comparator input lifted the connect tap by 50 mV while the
   ladder carried only tens of picoamperes, and the shunt capacitors held that offset into the
   start-up. Input devices of 1u x 20u (same area) cut the offset to 12 mV.

Logic leakage at ff and 70 C
   A long LV NMOS leaks about ten times more than a minimum-length one. The logic now uses
   minimum-length NMOS and long PMOS, which took the latch from 22 nA to 1.9 nA.

READY pulsed at power-up
   Every switch gate starts at ground when the cell is fitted, so the gate sense reported the
   VOUT path on and READY followed VAUX to 0.48 V (refstart, safe_start = 0). READY is now also
   gated by bias_ok, and the same run gives 0.12 V at most.

VOUT switch collapsed near the release level
   With the wells of the T-switch on VAUX, the switch's gate drive near the release level is only
   VOUT and its threshold is raised by body effect. In the system testbench VLOAD fell to 28 mV
   while VOUT was still 0.57 V, so the sensor lost its supply before the release. Each half now
   has its well on its outer terminal, and each half is 240 um wide. VLOAD then stays 60 mV
   under VOUT at the release and 12 mV under it at 0.93 V, both at 500 uA (system testbench
   at tt, commit 5bd5cd5). The drop near the release level is still twice the 30 mV planned
   for 0.95 V, and the sensor sees 0.51 V just before the handover.

Transmission gates
   Both paths are transmission gates. Each VOUT-side half is a 950u x 0.35u PMOS (190
   fingers) with a 0.5u x 2u NMOS beside it, and the cell path keeps its 40u x 0.13u PMOS with
   a 0.5u x 2u NMOS. The NMOS gates are the outputs of the gate-sense inverters, so a path counts
   as off only once its NMOS gate has fallen too, and break-before-make covers both devices. The
   NMOS halves carry little: 0.028 and 0.033 percent of the on current at a 0.565 V release at
   tt, 0.034 and 0.052 percent at 0.55 V at ss, 0 C, and none at 0.95 V. At ff, 70 C the
   VOUT-side NMOS half takes 2.3 nA from VOUT at 0.5 V and 2.6 nA at 0.75 V, and the cell-side
   one adds 2.8 nA to the cell current. Below 0.5 um of width an LV NMOS leaks no less at ff,
   70 C (3.2 nA at 0.15u x 1u), so the halves are 0.5 um wide.

VOUT switch width against its leakage
   Length, not width, resolves the conflict between the drop and the fall-back leakage. An LV
   PMOS's on-to-off ratio per micron is 387 at 0.13 um and 3500 to 4200 from 0.35 um up. Halves
   of 950u x 0.35u drop 44 mV at 500 uA at ss, 0 C with VOUT at 0.55 V, below the lowest
   release of the mismatch samples there (about 0.56 V), and the load-side half leaks 173 nA
   into the grounded midpoint at ff, 70 C (device runs of the two halves alone). In the macro
   the drop down to the release reads 23.7, 27.0 and 15.9 mV at tt, ss, 0 C and ff, 70 C
   (row release_switch_drop), and the fall-back cell current at ff, 70 C 239 nA (173 nA from
   that half, 2.8 nA from the NMOS and 63 nA from the rest). Among the variants tried, 800u x
   0.18u dropped 46.6 mV and leaked 389 nA, and 1000u x 0.4u dropped 45.4 mV and leaked 161 nA.

darkleak understated the fall-back leakage
   With the 500 uA sensor on the cell, VLOAD sat 27 mV below VAUX, which about halved the
   leakage of the load-side half. At the sensor's 10 uA standby the first cut draws 424 nA from
   the cell at ff, 70 C, not 258 nA, so it would have missed the 300 nA stretch row. darkleak now
   loads VLOAD with the standby current.

A floating midpoint recharges VOUT
   Left floating in fall-back, the T-switch's midpoint rises to 0.87 to 0.89 V and the
   VOUT-side half then pushes 61.8 nA into VOUT at ff, 70 C (row dark_vout_current fails), while
   the cell current falls only from 239 to 212 nA. The midpoint stays grounded.

Wide switch gates dipped VAUX
   Pull-ups of 2u x 0.5u on the 3 pF gates of the wide halves dipped VAUX by 65 mV at tt and
   coupled the midpoint up to 0.78 V. With 0.5u x 1u pull-ups the dip is 14 to 19 mV and the
   release break 0.2 us.

READY left its rails
   The fast fall of ready_n coupled through the gate-drain capacitance of the 0.5u x 1u output
   PMOS onto READY, 60 to 122 mV beyond the rails in the system testbench. A 0.15u x 0.13u
   output PMOS and a slower ready_n fall (xreadyn2 at 0.15u x 2u) bring it to 1.8, 7.7 and
   0.5 mV at tt, ss, 0 C and ff, 70 C, with READY loading one minimum LV inverter as the
   sensor's logic input.

Whole macro
-----------

Handover dip counted the switch drop
   The system testbench first measured the handover dip as VLOAD below the lower of VOUT and
   VBAT, which at the release counted the 60 mV static drop of the VOUT switch (61.7 mV against
   the 50 mV of row handover_dip). The row is about the break-before-make gap, so the dip is now
   VLOAD's fall below both its level 50 us before and 50 us after the handover (5.6 mV at tt).
   The static drop is still checked as VOUT against VLOAD within 30 mV at 500 uA and 0.93 V,
   and its growth near the release level is written up under the VOUT switch above.

Solver stopped at every fast edge
   Whole-macro transients stopped with 'timestep too small' at the connect and release edges and
   during the start-up inrush, at any gmin. Testbenches of the whole macro set
   ``reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1`` with method=gear, which carried the system
   testbench through all 120 ms. The pass stage holds a 21 pF MIM capacitor from VIN to VOUT,
   and the testbenches put 5 nF on VIN for the cell or board capacitance, because a bare VIN node
   behind 10 ohm stalled the solver during the inrush.

Operating points of the whole macro
   See Testbenches below. Transient testbenches start from rest with ``uic`` and ramp the
   supplies, as a real power-up does, or from a preset made by a testbench source that lets go
   after a few milliseconds.

Testbenches
-----------

Each entry below was met while the testbenches were made trustworthy. Figures are from
``signoff sim signoff/kusolar.toml BENCH --corner C`` on the schematic with wire loads, unless
the entry names another run.

Whole-macro operating point did not converge
   From a cold start, Newton's first iterate is already NaN once the reference sits on the
   selector's soft VAUX. Gmin stepping, source stepping and DC sweeps of the supplies all fail
   at a fold: the bias_ok hysteresis near a cell voltage of 0.4 V, and the regulator lifting
   VAUX through the selector near 0.25 V. Nodesets on the top-level nets alone, or on those of
   any one cell, did not help, and neither did gshunt up to 1e-10 S. Newton converges in a few
   iterations from a nodeset on every net taken from a settled power-up. The testbenches that
   need an operating point now settle by a transient, write its last point, rerun themselves
   with a nodeset on every net (benches/settle_nodeset.py) and solve the operating point with
   the transient fallback switched off (``optran 1 1 1 0 0 0``). dcop shows it with VIN up at
   every corner and in the dark at tt and ff, 70 C.

Dark operating point at ss and 0 C
   In the dark at ss and 0 C, Newton reaches a fixed point that agrees with the settled
   transient to five digits but never passes ngspice's convergence test, and gmin and source
   stepping fail after it. A settle of 300 ms, a smaller pivtol, gshunt from 1e-18 to 1e-16 S
   and an abstol of 1e-12 A did not change that. Row dc_dark_operating_point stays open at
   that corner.

Zero load is no single DC state at ff and 70 C
   At zero load the pass leakage lifts VOUT to the cell's level, where the selector's
   hysteresis holds it undecided. dcop therefore loads VOUT with 10 uA while VIN is up. The
   crossing testbench covers the selector at that point in a transient.

A failed operating point voids every figure of its run
   ngspice prints an error when an operating point fails, and signoff then drops every figure
   of that run. refstart takes its zero-current operating points in a separate ngspice process,
   which reports through a small control file, so that the start-up rows keep their figures.
   A deck sets ``strict_errorhandling`` around each op, so that nothing after a failed op claims
   convergence. String tests in ngspice's ``if`` read the words as vector names, so the decks
   compare strings with ``strcmp``.

Zero-current state
   The zero-current check starts from a state in which a testbench resistor holds nbias at zero
   for 2 ms (pbias at VAUX, VREF at zero, VOUT at 0.94 V with VIN up) and is then released.
   From there Newton, gmin stepping and source stepping fail at every corner, with VIN up and in
   the dark, so rows reference_zero_state and dark_zero_state have no figure. The refloop
   testbench breaks the core loop at nbias with the start-up circuit in place and sweeps the
   forced current from zero to past twice the working value. It finds one crossing at every
   corner (3.09, 2.03 and 5.80 nA at tt, ss and 0 C, ff and 70 C), and below 0.9 of the working
   current the returned current always exceeds the forced one. The sweep covers ptat_ref with
   vref_gen. The whole macro with nbias forced to zero did not converge at its first point, so
   a crossing caused by loads elsewhere in the macro is not excluded by a run.

Test path loop without gain at ff and 70 C
   At ff and 70 C the test path's loop gain was 0.96 at 1 Hz, so it had no crossover and no
   phase margin. nbias sits at only 49 mV there, and the 200 um cascode device held its gate
   15 mV below its source, which left the amplifier's output at 35 mV with its mirror output
   in triode. A 1.5 nA leak of the amplifier's test-off pull-down and a fold diode at 43 mV
   offset it by a further 10 mV. The cascode device is now 8u x 0.5u, the mirror 0.5u x 8u and
   the pull-down 0.15u x 0.13u. testpad then gives (commit 074d989) 75.7, 77.2 and 76.2 degrees and a pad error
   of -0.31, -0.32 and -2.25 percent at tt, ss_cold and ff_hot (-0.35, -0.36 and 1.39 percent
   before).

Regulator benches lost their stand-ins
   On the macro's own reference and selector, the loop testbench reads VREF at 0.501 V at ss,
   0 C (0.474 V at tt), and the load error at 500 uA grows to -6.1 percent there, with the gate
   at its 0.378 V floor (row loop_in_regulation). The gate still regulates 120 mV below VIN at
   zero load at ff, 70 C (row buffer_top_gap). The phase margin stays between 88.6 and 113
   degrees. VREF followed 0.44 of the amplifier input at 1 kHz and 500 uA, which gave the
   phase lead above 100 uA, until the input pair's wells moved off the tail (Replica loop
   lifted over one through VREF).

Regulator benches need a DC sweep
   A direct operating point from the cell-up state fails at tt and at ff, 70 C. The regulator
   testbenches therefore settle the cell-up state by a 1 ms transient, sweep VIN and then the
   load in DC from its nodesets, and solve the final operating point from the sweep's last
   point. Where VOUT sits above VBAT at light load (ff, 70 C), a short transient first lowers
   the cell by 0.1 V so that the selector decides, and the sweep raises it back. A step of
   0.004 of the sweep worked at every corner on the first cut's reference. Once the reference
   was enlarged for matching, the sweeps of loop, amp_pole, buffer_range, divider_ac and
   zeroload lost the solution at tt, ss, 0 C and ff, 70 C where the regulator turns on
   regeneratively near VIN 0.5 V (the gate falls from 0.39 to 0.15 V within 5 mV of VIN at
   tt). A step of 0.001 still failed there and 0.0002 passed, so the first sweep of each of
   these testbenches now steps by 0.0002, which adds about 20 s to each run.
   reltol=1e-4, which the transients need, broke the sweep at ss, 0 C, so each pass sets its own
   options.

Charge check compared with the wrong number
   A line such as ``let charging = charge_na > 5`` in ngspice's control language redirects
   output to a file named 5 instead of comparing. The regulator testbenches compare with
   ``gt``.

Amplifier pole at ss and 0 C is read at low gain
   At 500 uA and ss, 0 C the gain from VFB to the gate is only 2.6 dB at low frequency, because
   the gate is at its floor and VOUT is 6 percent low, so the 1225 krad/s of row amp_pole there
   is the pole of a stage with almost no gain.

Zero-load settling
   The first cut's quiescent figure subtracted 2.2 uA of charge, because 30 ms is far too short
   for the loop at zero load. The pass gate's W/2000 pull-up carries only picoamperes there,
   and the loop settles with a time constant of 0.2 to 0.5 s. The quiescent testbench now runs
   1.6 s from rest and averages from 1.4 to 1.6 s, where the charge term is 2 percent of the
   figure at tt.

Dark testbench ran in the wrong state
   The first cut's darkleak fell back to the transient operating point and ran at VOUT 0.26 V
   instead of 0.57 V. An ``.ic`` on VOUT under ``uic`` leaves every other node at zero, and
   ngspice stopped at the first timepoint. A testbench source now presets VOUT and VIN through
   10 ohm and lets go at 2.1 ms.

Selector flip is a solver hazard
   While VOUT creeps towards VBAT plus 4 mV, the selector's sense node rises gradually and the
   cell current grows from 59 to 326 nA, then peaks at 5 to 8 uA at the flip while VAUX sags
   about 5 mV. ngspice's smallest step is 1e-11 of the largest, and the flip needs steps below
   1e-15 s, so the crossing testbench keeps its largest step at 20 us. The quiescent run at ff,
   70 C passes this flip with a 10 ms largest step and stopped with every other value tried.

Operating point results went to a file named after the wrong variable
   ngspice reads ``$zero_pass.cir`` as the variable ``zero_pass.cir``, so the child processes of
   refstart and dcop could never have written their result under the intended name, and a
   converged operating point would have been reported as none. Each child now writes a fixed
   file name, which the parent renames. Before, dcop solved both operating points in one
   process, where the failed dark one at ss, 0 C voided the VIN-up figure too. It now runs
   each in its own process.

Quiescent run stopped once the transmission gates were in
   From rest, with both supplies ramped under uic, the quiescent run stopped with "timestep
   too small" at vin at 2.7 ms at tt after the load switch became transmission gates. It now
   starts from the dark state with VOUT discharged, like the other whole-macro testbenches,
   and reads 85.2 nW at tt (59.1 nW before, from VIN 51.9 nA against 30.2 nA at a settled VOUT
   of 0.952 V; where the extra 21.6 nA from VIN goes was not traced). At ff, 70 C it still
   stops at 127 ms, while VOUT creeps towards the cell at zero load, so the stretch row
   quiescent_current_hot has no figure.

A stopped run printed zeros
   ``strict_errorhandling`` ends ngspice when an operating point fails, but not when a
   transient stops with "timestep too small". The regulation run of ff, 70 C sample 7 stopped
   at 1.9 ms and still printed ``vout_v = 0`` from its meas lines. signoff dropped the run's
   figures because of the error text, but the deck itself claimed a value. Every whole-macro
   testbench now checks the last time point before any meas and prints no figure from a run
   that stopped early.

Single samples lost since the transmission gates
   With the new load switch, ss, 0 C sample 7 of monitor no longer converges to its dark start
   (nor from nodesets of a 10 ms power-up), and ff, 70 C sample 7 of regulation stops with
   "timestep too small" at vbat at 1.9 ms. Both give no value, so vout_10ua, connect_ratio and
   release_ratio stay open for one sample each, although the other 29 samples of each meet
   them.

Power-up took a third of every whole-macro run
   Fitting the backup cell from rest costs about 10 s of CPU in each run, mostly at two
   events: the selector's devices on the cell side turning on near a cell voltage of 0.3 to
   0.45 V, and the bias_ok edge near 0.86 V. Looser step control does not help there. At
   trtol=7, with or without itl4=100 and at reltol up to 1e-3, the run stops with "timestep too
   small" at vbat near 0.3 to 0.45 V, and it passes only with xcrossbat and xdrivebat of
   supply_select removed. regulation, monitor, tester, settle, startup, droop and line
   therefore start from the dark state instead, the DC operating point with the cell fitted,
   VIN at zero and VOUT discharged. It is solved from the nodesets of benches/dark_start.inc,
   which ``make dark-start`` writes from a 4 ms power-up at each corner with nominal matching,
   and a unit test regenerates the table and fails when it no longer matches the cells. The
   table picks each value by the kit's oxide factor of the corner, because the tt nodesets
   failed for ss, 0 C sample 7 of monitor, which converges from the ss values. The operating
   point takes about 1 s. Each testbench prints the convergence and checks that bias_ok is
   high and the latch reset at time zero. Against the old power-up, VOUT at 10 uA moved by
   under 0.1 mV in every tt sample and the limit cycles of samples 2 and 10 were unchanged
   (regulation at tt).

Test-pad operating point from an unsettled VOUT
   From its 0.94 V preset, VOUT at zero load sinks back only through the divider. After the
   10 ms power-up it was still 41 mV above its regulated 0.898 V at tt, and once the input
   pair's wells moved to VAUX the operating point failed there. The preset is now 0.85 V, below
   the regulated value at every corner, so the regulator charges VOUT to its settled state
   within the power-up. testpad then gives the same figures as before at every corner
   (-0.31, -0.32 and -2.21 percent, and 75.7, 77.2 and 76.1 degrees at tt, ss_cold and
   ff_hot).

Monitor run stopped where VOUT crosses the cell
   With the input pair's wells on VAUX, monitor at ff, 70 C sample 4 stopped with "timestep
   too small" at vbat at 9.86 ms, where VOUT rises through the cell's 1.0 V. The same run
   passed with the largest step at 25, 20 or 15 us. The step is now 20 us, as in the crossing
   testbench, and every monitor run of the ``signoff run`` of this change completed.

Start-up at 1.1 V and the tester's connect level moved with the dark start
   From the settled dark state VOUT reaches 90 percent 10.08 ms after VIN ramps to 1.1 V at
   ss, 0 C (row startup_low_supply, 9.95 ms from the old power-up, in which VIN rose before
   the reference had settled there). The regulator also charges VOUT faster there, about
   86 mV/ms through the connect level, and the threshold ladder's tap leads VOUT by about
   1.5 percent at that slope (tap over VOUT 0.639 rising, against 0.636 at 19 ms). The
   normal connect level then reads 0.795 of regulated VOUT against 0.812 from the slow pad
   sweep, an error of 2.24 percent in row tester_ratios at ss, 0 C. Both rows stay open for
   the regulator and monitor rework.

Crossings of the ranges
-----------------------

``make crossings`` runs the shortest testbench of each block, with two mismatch samples, at ss
and 70 C, ff and 0 C, and ff and 70 C with VIN 1.1 V (only the testbenches that take VIN run at
the last). On the merged cells (commit aef99d6 with the crossing target's VIN fix) 41 rows
were met there. The rows below were not.

==========================  ====================  ==========================================
Crossing                    Row                   Figure
==========================  ====================  ==========================================
ss, 70 C                    vref_range            0.524 V against at most 0.5225 V
ss, 70 C                    phase_margin,         no value: the loop and divider_ac DC sweeps
                            loop_in_regulation,   lose the solution
                            divider_phase,
                            gate_reach
ss, 70 C                    monitor_settled       1.82 mV in one of two samples
ff, 0 C                     vref_range            0.401 V against at least 0.4275 V
ff, 0 C                     monitor_settled       4.97 mV in one of two samples
ff, 70 C, VIN 1.1 V         loop_in_regulation    -2.04 % at 500 uA against 2 %
ff, 70 C, VIN 1.1 V         zero_load,            no value: the zeroload DC sweep loses the
                            clamp_loop_margin     solution
==========================  ====================  ==========================================

VREF rises by 0.93 mV/K at tt, because its diode sits near its zero-TC point and the PTAT term
adds its own slope, so the crossings of slow with hot and fast with cold leave the range. A
stacked pair of weak-inversion diodes (two 2u x 20u) with R' of 510 segments turns the slope
to about -0.5 mV/K and narrows the span over the four extremes to 86 mV, all inside the range
(hand run of ptat_ref and vref_gen alone). It puts VREF at 0.523 V at ss_cold, though, where
VOUT's mismatch samples would then cross the limit of vout_10ua, so it was not built. signoff
sim takes the rhigh and MIM corners from each corner of the locked limits, so no testbench
runs resistors and capacitors against the transistors. The same hand run with them swapped
gives VREF of 0.504 and 0.565 V at ss and 0 or 70 C and 0.374 and 0.472 V at ff and 0 or 70 C.

Wire loads
----------

Every net of every leaf cell carries a plain capacitor to ground, named ``cwire_`` and the net,
written by tools/wire_load.py. The estimate is 1 fF for the contacts and vias of a net, 0.5 fF
for each device terminal on it (gate, drain or source, and each end of a resistor or MIM
capacitor) and 0.1 fF for each finger of a multi-finger device on it. Bulk and resistor body
terminals carry no wire. The pass device's gate, for example, gets 32 fF and nbias in ptat_ref
6.8 fF. A cell's ports get their share inside the cell, so a top-level net sums the shares of
the cells it joins. A drawn block drops these capacitors with its schematic. A unit test fails
when a cell's section no longer matches its devices.

Run time
--------

One whole ``signoff run signoff/kusolar.toml`` in the work tree on 8 cores, with wire loads and
the dark start, took 425 s of wall time and 3130 s of user CPU time (52 CPU-minutes), so the
60 CPU-minute aim is met. The first cut took 92. Each testbench's share, from the start and
end times of its run folders in that run, in CPU-minutes with the mean per run:

=============  =====  ===========  ==========
Testbench      Runs   CPU-minutes  Per run, s
=============  =====  ===========  ==========
monitor        33     17.9         33
regulation     30     8.2          16
settle         18     3.9          13
refstart       3      3.6          72
system         3      2.7          54
dimlight       9      2.5          17
tester         3      2.0          41
dcop           3      1.9          37
crossing       3      1.8          36
startup        6      1.5          15
loop           12     1.4          7
testpad        3      1.1          22
quiescent      2      1.0          31
the other 8    24     2.3
=============  =====  ===========  ==========

The clean-clone run of ``.ci/run`` on commit 7470c5a took 414 s of wall time and 50
CPU-minutes on 8 cores, of which the spec check took 391 s. There macro_loop, added with that
change, took 5.4 CPU-minutes in 15 runs (22 s each), and monitor, with its step held to
20 us, 11.0 in 33.

The monitor's three runs with the slow discharge take about 75 s each, because their step is
held to 10 us. Before the dark start the same testbenches took 80 CPU-minutes. The two
reference ramps of refstart now hold their step to 5 us instead of 1 us, which did not move
t90 at tt.

Whole-macro transients still stop now and then with "timestep too small" at vbat, at the
selector's flip or a latch edge (seen in single samples of regulation, monitor, startup at
1.1 V and ff, 70 C, and line at ff, 70 C). Such a run gives no figure, and its rows stay open.
