* Monitor set-reset latch

.subckt sr_latch vaux vss set reset bias_ok q qb

* Every PMOS is 0.5u x 1u and every NMOS 0.15u x 0.13u. A short LV NMOS has
* the highest threshold and leaks a tenth of a long one at ff and 70 C, and
* the latch needs only microsecond edges.

* Invert reset
xresetp reset_n reset vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xresetn reset_n reset vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Clear while reset is high or bias_ok is low
xclearp1 clear reset_n vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xclearp2 clear bias_ok vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xclearn1 clear reset_n clear_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xclearn2 clear_mid bias_ok vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Invert set
xsetp set_n set vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xsetn set_n set vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Pass set only while clear is low
xgatep1 gate_mid set_n vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgatep2 set_gated clear gate_mid vaux sg13_lv_pmos w=0.5u l=1u ng=1
xgaten1 set_gated set_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xgaten2 set_gated clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Drive q low on clear
xqp1 q_mid clear vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xqp2 q qb q_mid vaux sg13_lv_pmos w=0.5u l=1u ng=1
xqn1 q clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xqn2 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Drive qb low on the gated set
xqbp1 qb_mid set_gated vaux vaux sg13_lv_pmos w=0.5u l=1u ng=1
xqbp2 qb q qb_mid vaux sg13_lv_pmos w=0.5u l=1u ng=1
xqbn1 qb set_gated vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xqbn2 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_bias_ok bias_ok vss 2.0f
cwire_clear clear vss 4.5f
cwire_clear_mid clear_mid vss 2.0f
cwire_gate_mid gate_mid vss 2.0f
cwire_q q vss 3.5f
cwire_q_mid q_mid vss 2.0f
cwire_qb qb vss 3.5f
cwire_qb_mid qb_mid vss 2.0f
cwire_reset reset vss 2.0f
cwire_reset_n reset_n vss 3.0f
cwire_set set vss 2.0f
cwire_set_gated set_gated vss 3.5f
cwire_set_n set_n vss 3.0f
cwire_vaux vaux vss 4.5f

.ends sr_latch
