* Monitor threshold ladders

.subckt threshold_ladder top tap_connect tap_release vss

* Stack the connect ladder, tap five up
* 6u x 1u: about 0.5 nA at 119 mV a device at tt, and 6 um2 each for matching.
* Every well is tied to its own source so that all eight devices see the same bias.
xc8 c7 c7 top top sg13_lv_pmos w=6u l=1u ng=1
xc7 c6 c6 c7 c7 sg13_lv_pmos w=6u l=1u ng=1
xc6 tap_connect tap_connect c6 c6 sg13_lv_pmos w=6u l=1u ng=1
xc5 c4 c4 tap_connect tap_connect sg13_lv_pmos w=6u l=1u ng=1
xc4 c3 c3 c4 c4 sg13_lv_pmos w=6u l=1u ng=1
xc3 c2 c2 c3 c3 sg13_lv_pmos w=6u l=1u ng=1
xc2 c1 c1 c2 c2 sg13_lv_pmos w=6u l=1u ng=1
xc1 vss vss c1 c1 sg13_lv_pmos w=6u l=1u ng=1

* Shunt the connect ladder, 5:3 in capacitance
* 2.43 pF above against 1.41 pF below plus the comparator input, so the
* capacitive divider also gives 5/8 and the tap follows a fast VOUT edge.
xcca top tap_connect cap_cmim w=40u l=40u
xccb tap_connect vss cap_cmim w=30u l=31u

* Stack the release ladder, tap five up
* 1.6u x 1u: about 0.5 nA at 158 mV a device at tt
xr6 tap_release tap_release top top sg13_lv_pmos w=1.6u l=1u ng=1
xr5 r4 r4 tap_release tap_release sg13_lv_pmos w=1.6u l=1u ng=1
xr4 r3 r3 r4 r4 sg13_lv_pmos w=1.6u l=1u ng=1
xr3 r2 r2 r3 r3 sg13_lv_pmos w=1.6u l=1u ng=1
xr2 r1 r1 r2 r2 sg13_lv_pmos w=1.6u l=1u ng=1
xr1 vss vss r1 r1 sg13_lv_pmos w=1.6u l=1u ng=1

* Shunt the release ladder, 5:1 in capacitance
* 3.03 pF above against 0.57 pF below plus the comparator input, which is
* about 0.09 pF and must be counted to hold 5/6 on a 50 mV/ms ramp.
xcra top tap_release cap_cmim w=40u l=50u
xcrb tap_release vss cap_cmim w=17u l=22u

* Estimate the wire loads (written by tools/wire_load.py)
cwire_c1 c1 vss 2.5f
cwire_c2 c2 vss 2.5f
cwire_c3 c3 vss 2.5f
cwire_c4 c4 vss 2.5f
cwire_c6 c6 vss 2.5f
cwire_c7 c7 vss 2.5f
cwire_r1 r1 vss 2.5f
cwire_r2 r2 vss 2.5f
cwire_r3 r3 vss 2.5f
cwire_r4 r4 vss 2.5f
cwire_tap_connect tap_connect vss 3.5f
cwire_tap_release tap_release vss 3.5f
cwire_top top vss 3.0f

.ends threshold_ladder
