* Production test path

.subckt test_path vaux vss test vout vpad nbias ipad ltop copy copy_sense

* Pull test down, I_B/2 from two series units
xm1 pull nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xm2 test nbias pull vss sg13_lv_nmos w=1u l=4u ng=1

* Buffer test
* 1u x 0.5u: test edges are microseconds long, so small gates suffice
xm3 test_n test vaux vaux sg13_lv_pmos w=1u l=0.5u ng=1
* 0.15u x 0.13u: off while test is low, and the shortest LV device leaks least
xm4 test_n test vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xm5 test_on test_n vaux vaux sg13_lv_pmos w=1u l=0.5u ng=1
xm6 test_on test_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* Sink 100 I_B into ipad
* 100 fingers of the nbias unit. The gate stays on nbias in both modes,
* because a switch there would leak into the reference.
xm7 copy nbias vss vss sg13_lv_nmos w=100u l=4u ng=100
* 8u x 0.5u: a VGS near 0.1 V at ff and 70 C holds the amplifier output near the fold level
xm8 switched cascode copy vss sg13_lv_nmos w=8u l=0.5u ng=4
* 10u x 0.5u: cuts ipad off while test is low, with its gate at vaux
xm9 ipad test_n switched vaux sg13_lv_pmos w=10u l=0.5u ng=2

* Supply the amplifier in test mode
* 2u x 0.5u: a header that carries under 2 I_B
xm10 head test_n vaux vaux sg13_lv_pmos w=2u l=0.5u ng=1

* Bias the amplifier tail from one nbias unit
xm11 mirror nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xm12 mirror mirror head vaux sg13_lv_pmos w=1u l=4u ng=1
* 2 fingers: a tail of about 2 I_B
xm13 tail mirror head vaux sg13_lv_pmos w=2u l=4u ng=2

* Hold the copy's drain at nbias
* The output device of the reference is a diode, so the copy matches it only
* at the same drain voltage. That voltage is under 4 V_T at ff and 70 C, where
* 1 mV of difference moves the copy by about 0.6 percent. The drain reaches
* the amplifier through the port pair copy and copy_sense, which the top level
* joins, so that a testbench can break this loop.
* 4u x 4u pair: PMOS inputs work at the 50 to 170 mV of nbias
xm14 fold nbias tail vaux sg13_lv_pmos w=4u l=4u ng=2
xm15 cascode copy_sense tail vaux sg13_lv_pmos w=4u l=4u ng=2
* 0.5u x 8u mirror: about 0.1 V on the fold diode at ff and 70 C, so that both halves stay
* saturated and match at the drain levels they see
xm16 fold fold vss vss sg13_lv_nmos w=0.5u l=8u ng=1
xm17 cascode fold vss vss sg13_lv_nmos w=0.5u l=8u ng=1
* 0.15u x 0.13u: the shortest LV device leaks least, and 1.5 nA from a longer one offset the
* amplifier by 10 mV at ff and 70 C
xm18 cascode test_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* 37 fF: the dominant pole of the cascode loop
xc1 cascode vss cap_cmim w=5u l=5u

* Route the ladders
* 1u x 0.5u gates: the ladders draw about 1 nA through them
xm19 ltop test_n vout vss sg13_lv_nmos w=1u l=0.5u ng=1
xm20 ltop test_on vout vaux sg13_lv_pmos w=1u l=0.5u ng=1
xm21 ltop test_on vpad vss sg13_lv_nmos w=1u l=0.5u ng=1
xm22 ltop test_n vpad vaux sg13_lv_pmos w=1u l=0.5u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_cascode cascode vss 4.1f
cwire_copy copy vss 12.4f
cwire_copy_sense copy_sense vss 1.7f
cwire_fold fold vss 3.2f
cwire_head head vss 2.7f
cwire_ipad ipad vss 1.7f
cwire_ltop ltop vss 3.0f
cwire_mirror mirror vss 3.2f
cwire_nbias nbias vss 13.7f
cwire_pull pull vss 2.0f
cwire_switched switched vss 2.6f
cwire_tail tail vss 3.1f
cwire_test test vss 2.5f
cwire_test_n test_n vss 5.7f
cwire_test_on test_on vss 3.0f
cwire_vaux vaux vss 2.5f
cwire_vout vout vss 2.0f
cwire_vpad vpad vss 2.0f

.ends test_path
