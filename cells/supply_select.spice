* Auxiliary supply selector

.subckt supply_select vout vbat vaux vss pbias nbias bias_ok

* Cross the passive pair
* It conducts only once the supplies differ by a threshold, which covers
* power-up. 1u is enough for the bias current of the macro.
xcrossout vaux vbat vout vaux sg13_lv_pmos w=1u l=0.13u ng=1
xcrossbat vaux vout vbat vaux sg13_lv_pmos w=1u l=0.13u ng=1

* Drive the second pair
* 2u: about 2 kohm on, enough to refill vaux within the load switch gate
* edges. The off device leaks vaux into the lower supply, a few nA at ff and
* 70 C, so it is no wider.
xdriveout vaux gate_out vout vaux sg13_lv_pmos w=2u l=0.13u ng=1
xdrivebat vaux gate_bat vbat vaux sg13_lv_pmos w=2u l=0.13u ng=1

* Hold vaux up
* 9.7 pF supplies the gate charge of the load switch until the driven pair
* catches up.
xhold vaux vss cap_cmim w=80u l=80u

* Compare at the gates of a common-gate pair
* Inputs at the supply rail leave no headroom for a differential pair, so each
* supply is the source of a PMOS and the vbat side sets the common gate.
xrefbat common common vbat vbat sg13_lv_pmos w=2u l=2u ng=1
xsenseout sense common vout vout sg13_lv_pmos w=2u l=2u ng=1

* Add hysteresis
* 0.6u against 2u: a 1.3 current ratio on either side, about 10 mV each way
xextrabat extra_bat common vbat vbat sg13_lv_pmos w=0.6u l=2u ng=1
xswitchbat common sense extra_bat vbat sg13_lv_pmos w=1u l=0.5u ng=1
xextraout extra_out common vout vout sg13_lv_pmos w=0.6u l=2u ng=1
xswitchout sense sense_n extra_out vout sg13_lv_pmos w=1u l=0.5u ng=1

* Sink each side, I_B/4 from four series units
xsinkbat1 sinkbat1 nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xsinkbat2 sinkbat2 nbias sinkbat1 vss sg13_lv_nmos w=1u l=4u ng=1
xsinkbat3 sinkbat3 nbias sinkbat2 vss sg13_lv_nmos w=1u l=4u ng=1
xsinkbat4 common nbias sinkbat3 vss sg13_lv_nmos w=1u l=4u ng=1
xsinkout1 sinkout1 nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
xsinkout2 sinkout2 nbias sinkout1 vss sg13_lv_nmos w=1u l=4u ng=1
xsinkout3 sinkout3 nbias sinkout2 vss sg13_lv_nmos w=1u l=4u ng=1
xsinkout4 sense nbias sinkout3 vss sg13_lv_nmos w=1u l=4u ng=1

* Square up the decision
* sense is high while vout is the higher supply. The long PMOS limits the
* crossover current on the slow sense edge.
xinv1p sense_n sense vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xinv1n sense_n sense vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xinv2p sense_buf sense_n vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xinv2n sense_buf sense_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Hand over make-before-break
* Each gate is released only once the other device is on, so vaux is never
* left on its capacitor alone. Both are held off while bias_ok is low.
* The PMOS are long and the NMOS minimum length, the lowest-leakage choice
* for each at ff and 70 C.
xgop1 gate_out bias_ok vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgop2 gate_out_mid sense_buf vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgop3 gate_out gate_bat gate_out_mid vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgon1 gate_out sense_buf gate_out_low vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xgon2 gate_out gate_bat gate_out_low vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xgon3 gate_out_low bias_ok vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xgbp1 gate_bat bias_ok vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgbp2 gate_bat_mid sense_n vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgbp3 gate_bat gate_out gate_bat_mid vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgbn1 gate_bat sense_n gate_bat_low vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xgbn2 gate_bat gate_out gate_bat_low vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xgbn3 gate_bat_low bias_ok vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_bias_ok bias_ok vss 3.0f
cwire_common common vss 4.5f
cwire_extra_bat extra_bat vss 2.0f
cwire_extra_out extra_out vss 2.0f
cwire_gate_bat gate_bat vss 4.5f
cwire_gate_bat_low gate_bat_low vss 2.5f
cwire_gate_bat_mid gate_bat_mid vss 2.0f
cwire_gate_out gate_out vss 4.5f
cwire_gate_out_low gate_out_low vss 2.5f
cwire_gate_out_mid gate_out_mid vss 2.0f
cwire_nbias nbias vss 5.0f
cwire_pbias pbias vss 1.0f
cwire_sense sense vss 4.0f
cwire_sense_buf sense_buf vss 3.0f
cwire_sense_n sense_n vss 4.5f
cwire_sinkbat1 sinkbat1 vss 2.0f
cwire_sinkbat2 sinkbat2 vss 2.0f
cwire_sinkbat3 sinkbat3 vss 2.0f
cwire_sinkout1 sinkout1 vss 2.0f
cwire_sinkout2 sinkout2 vss 2.0f
cwire_sinkout3 sinkout3 vss 2.0f
cwire_vaux vaux vss 6.5f
cwire_vbat vbat vss 3.5f
cwire_vout vout vss 3.5f

.ends supply_select
