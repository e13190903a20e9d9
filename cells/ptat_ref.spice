* PTAT bias reference

.subckt ptat_ref vaux vss nbias pbias bias_ok

* Form the core pair
* 1u x 4u: the nbias unit that every sink in the macro copies. A stack of units
* here would read 1 mV apart from a single copy, because DIBL at the low VDS of
* the stack differs, and the test-pad copy would be 6 percent high at ss, 0 C.
xm1 nbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
* K = 8 puts about 67 mV across xr1, two in series at four times the area
xm2 pbias nbias ptat_1 vss sg13_lv_nmos w=16u l=4u ng=16
xm2b ptat_1 nbias ptat vss sg13_lv_nmos w=16u l=4u ng=16

* Mirror the core
* 3u x 12u: nine pbias units of area, for matching. A stack of three 3u x 4u units
* stopped Newton at the first point of the regulator testbenches' DC sweeps.
xm3 pbias pbias vaux vaux sg13_lv_pmos w=3u l=12u ng=3
xm4 nbias pbias vaux vaux sg13_lv_pmos w=3u l=12u ng=3

* Set I_B
* 125 segments of 50u: 20.5 Mohm, I_B = 3.0 nA at tt
xr1 ptat vss vss rhigh w=0.5u l=50u b=124

* Start the core
* start sits low while the core is off, so xm5 feeds nbias from vaux. Once the
* core runs, the pbias copy xm6 lifts start to vaux and turns xm5 off. The
* only static current is the leakage of xm7, a few pA at tt.
* 0.15u x 10u: a strong kick that leaks little into nbias once off
xm5 nbias start vaux vaux sg13_lv_pmos w=0.15u l=10u ng=1
xm6 start pbias vaux vaux sg13_lv_pmos w=1u l=4u ng=1
* 0.15u x 40u with its gate grounded: a pull-down of leakage size only
xm7 start vss vss vss sg13_lv_nmos w=0.15u l=40u ng=1
* 54 fF: keeps the kick on for some microseconds. The macro hangs several
* picofarads of gates on nbias, which the core alone charges only in a
* millisecond at ss and 0 C.
xc1 start vss cap_cmim w=6u l=6u

* Copy the VREF branch
* The detector reads its own copy of vref_gen, because the sense gate below draws 0.1 to
* 0.3 nA, which would pull VREF down by 10 to 23 mV.
* 1u x 4u: one pbias unit, I_B. A single unit is enough, because the detector needs only
* to follow VREF, not to match it.
xm22 vref_copy pbias vaux vaux sg13_lv_pmos w=1u l=4u ng=1
* 493 segments of 50u: the R' of vref_gen
xr4 vref_copy diode_copy vss rhigh w=0.5u l=50u b=492
* 0.3u x 200u in two fingers: the VREF diode of vref_gen
xm23 diode_copy diode_copy vss vss sg13_lv_nmos w=0.3u l=200u ng=2

* Sense the VREF copy, I_B/2 from two series units
xm8 sense_mid pbias vaux vaux sg13_lv_pmos w=1u l=4u ng=1
xm9 sense pbias sense_mid vaux sg13_lv_pmos w=1u l=4u ng=1
* The sense device and its resistor copy the VREF diode and R', so the
* threshold, I_B times 31.6 Mohm (about 95 mV) below VREF, follows VREF over
* process and temperature.
* 0.15u x 200u: one finger of the VREF diode, at I_B/2 and so at its current density
xm10 sense vref_copy valid vss sg13_lv_nmos w=0.15u l=200u ng=1
* 601 segments of 50u in all: 98.6 Mohm, same width and segment as xr1
xr2 valid hyst vss rhigh w=0.5u l=50u b=49
xr3 hyst vss vss rhigh w=0.5u l=50u b=550
* Short 50 segments while bias_ok is high. The threshold then drops by 10 to
* 15 mV, so bias_ok switches once and cleanly as VREF creeps up.
xm11 valid bias_ok hyst vss sg13_lv_nmos w=0.5u l=1u ng=1
* 37 fF: holds sense at vaux during the ramp, before the mirror conducts
xc2 vaux sense cap_cmim w=5u l=5u

* Detect the sense level
* 0.5u x 1u: pulls up against I_B/4 once sense falls
xm12 detect sense vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
* I_B/4 from four series units
xm13 detect_1 nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xm14 detect_2 nbias detect_1 vss sg13_lv_nmos w=1u l=4u ng=1
xm15 detect_3 nbias detect_2 vss sg13_lv_nmos w=1u l=4u ng=1
xm16 detect nbias detect_3 vss sg13_lv_nmos w=1u l=4u ng=1
* 37 fF: holds detect low during the ramp, before the sinks conduct
xc3 detect vss cap_cmim w=5u l=5u

* Buffer bias_ok
* Two inverters give bias_ok one clean edge, because a slow crossing would
* leave the selector's driven pair half on from both supplies. The first
* inverter is starved to I_B on its pull-down, so the slow rise of detect
* draws no crossbar current from vaux.
xm17 detect_n detect vaux vaux sg13_lv_pmos w=1u l=0.5u ng=1
xm18 detect_n detect starve vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xm19 starve nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xm20 bias_ok detect_n vaux vaux sg13_lv_pmos w=1u l=0.5u ng=1
* 0.15u x 0.13u: off while bias_ok is high, and the shortest LV device leaks least
xm21 bias_ok detect_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* 150 fF: limits the bias_ok slew to some volts per microsecond. Without it
* the hysteresis loop closes in nanoseconds, and ngspice stops at that edge in
* the whole macro.
xc4 bias_ok vss cap_cmim w=10u l=10u

* Estimate the wire loads (written by tools/wire_load.py)
cwire_bias_ok bias_ok vss 3.0f
cwire_detect detect vss 3.5f
cwire_detect_1 detect_1 vss 2.0f
cwire_detect_2 detect_2 vss 2.0f
cwire_detect_3 detect_3 vss 2.0f
cwire_detect_n detect_n vss 3.0f
cwire_diode_copy diode_copy vss 2.9f
cwire_hyst hyst vss 2.5f
cwire_nbias nbias vss 10.0f
cwire_pbias pbias vss 7.5f
cwire_ptat ptat vss 3.6f
cwire_ptat_1 ptat_1 vss 5.2f
cwire_sense sense vss 3.0f
cwire_sense_mid sense_mid vss 2.0f
cwire_start start vss 3.0f
cwire_starve starve vss 2.0f
cwire_valid valid vss 2.5f
cwire_vaux vaux vss 6.6f
cwire_vref_copy vref_copy vss 2.5f

.ends ptat_ref
