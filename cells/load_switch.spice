* Load switch and drivers

.subckt load_switch vaux vss vout vbat vload q qb bias_ok ready

* Switch from the backup cell
* PMOS 40u at l = 0.13u: about 70 ohm, 35 mV at 500 uA. It is no wider because
* while it is off it leaks from vbat into vout, about 20 nA at ff and 70 C. The
* NMOS has its source near vbat and carries almost nothing, so it is as small as
* the NMOS halves of the vout switch.
xbat vload gate_bat vbat vaux sg13_lv_pmos w=40u l=0.13u ng=8
xbatn vbat bat_on vload vss sg13_lv_nmos w=0.5u l=2u ng=1

* Switch from vout, two transmission-gate halves in series
* Each PMOS has its well on its outer terminal, which is the highest node of
* that half whenever it is off. At l = 0.35u an LV PMOS leaks a ninth of a
* 0.13u one per micron at ff and 70 C and carries as much at 0.55 V of gate
* drive at ss and 0 C. 950u each: 44 mV at 500 uA with vout at 0.55 V at ss and
* 0 C, and the load-side half leaks about 170 nA from the cell at ff and 70 C
* while the middle is grounded.
xout1 middle gate_out vout vout sg13_lv_pmos w=950u l=0.35u ng=190
xout2 vload gate_out middle vload sg13_lv_pmos w=950u l=0.35u ng=190

* Add the NMOS halves
* Their gate drive is at most vaux - vout, about 0.45 V at the release. Per unit
* of on current there, a long LV NMOS leaks about 40 times as much as the PMOS
* halves at ff and 70 C, so the NMOS halves are sized by leakage. Below 0.5u
* their leakage no longer falls with width, so they are 0.5u x 2u, about 2.5 nA
* each. The vout-side one drains vout in the dark and the load-side one draws
* from the cell.
xout1n vout out_on middle vss sg13_lv_nmos w=0.5u l=2u ng=1
xout2n middle out_on vload vss sg13_lv_nmos w=0.5u l=2u ng=1

* Ground the middle while off
* Leakage from the cell side goes to ground here instead of lifting vout in the dark.
xground middle out_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Drive the vout switch once the cell switch is off
* The pull-ups are weak (0.5u x 1u), so the 3 pF switch gate takes about 200 ns
* to pass the sense level and the selector can refill vaux meanwhile. The
* pull-downs turn the switch on within tens of ns.
xgop1 gate_out q vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgop2 gate_out bat_off vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
* 2u x 0.13u: twice the cell side's, for the 3 pF gate of the wide halves
xgon1 gate_out q gate_out_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xgon2 gate_out_mid bat_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Drive the cell switch once the vout switch is off
xgbp1 gate_bat qb vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgbp2 gate_bat out_off vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgbn1 gate_bat qb gate_bat_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xgbn2 gate_bat_mid out_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Sense the gates and drive the NMOS halves
* The first inverters have a stacked weak pull-down and trip at 0.51 to 0.63 V,
* so a PMOS counts as off only once its gate is above the midpoint. Their outputs
* drive the NMOS halves, so the second inverters report a path off only once its
* NMOS gate has fallen below about half of vaux, which leaves it no gate drive.
xsbp1 bat_on gate_bat vaux vaux sg13_lv_pmos w=0.6u l=0.13u ng=1
xsbn1 bat_on gate_bat bat_stack vss sg13_lv_nmos w=0.15u l=2u ng=1
xsbn1b bat_stack gate_bat vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xsbp2 bat_off bat_on vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xsbn2 bat_off bat_on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xsop1 out_on gate_out vaux vaux sg13_lv_pmos w=0.6u l=0.13u ng=1
xson1 out_on gate_out out_stack vss sg13_lv_nmos w=0.15u l=2u ng=1
xson1b out_stack gate_out vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xsop2 out_off out_on vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xson2 out_off out_on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Report the vout path once the bias is valid
* Logic here and above has long PMOS and minimum-length NMOS, the
* lowest-leakage choice for each at ff and 70 C. bias_ok gates ready because
* at power-up every switch gate starts at ground, so the gate sense alone
* would show the vout path on while vaux is still rising.
xreadyp1 ready_n out_on vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xreadyp2 ready_n bias_ok vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xreadyn1 ready_n out_on ready_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xreadyn2 ready_mid bias_ok vss vss sg13_lv_nmos w=0.15u l=2u ng=1

* Drive ready
* The output PMOS is short and the ready_n fall is slowed by the long xreadyn2,
* because a 1u-long PMOS coupled the fast ready_n edge through its gate-drain
* capacitance and pushed ready 60 to 120 mV past its rails. The short PMOS adds
* under 1 nA of leakage at ff and 70 C.
xreadyp ready ready_n vaux vaux sg13_lv_pmos w=0.15u l=0.13u ng=1
xreadyn ready ready_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_bat_off bat_off vss 3.0f
cwire_bat_on bat_on vss 3.5f
cwire_bat_stack bat_stack vss 2.0f
cwire_bias_ok bias_ok vss 2.0f
cwire_gate_bat gate_bat vss 5.3f
cwire_gate_bat_mid gate_bat_mid vss 2.0f
cwire_gate_out gate_out vss 43.0f
cwire_gate_out_mid gate_out_mid vss 2.0f
cwire_middle middle vss 41.5f
cwire_out_off out_off vss 3.5f
cwire_out_on out_on vss 5.0f
cwire_out_stack out_stack vss 2.0f
cwire_q q vss 2.0f
cwire_qb qb vss 2.0f
cwire_ready ready vss 2.0f
cwire_ready_mid ready_mid vss 2.0f
cwire_ready_n ready_n vss 3.5f
cwire_vaux vaux vss 6.5f
cwire_vbat vbat vss 2.8f
cwire_vload vload vss 22.8f
cwire_vout vout vss 21.0f

.ends load_switch
