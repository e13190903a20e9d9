* Monitor comparator

.subckt comparator vaux vss inp inm pbias nbias out

* Sink the tail, one nbias unit
xtail tail nbias vss vss sg13_lv_nmos w=1u l=4u ng=1

* Compare on an NMOS pair
* NMOS rather than PMOS inputs, because a long LV NMOS runs at only 30 mV of
* VGS at a nanoampere, which leaves an NMOS mirror unsaturated.
* 1u x 20u: 20 um2 a side for the offset budget, and narrow because gate-drain
* tunneling scales with width. At ss and 0 C the ladder carries only tens of
* pA, and a wider pair lifts the tap by 50 mV at VOUT = 0, which the shunt
* capacitors then carry into the connect threshold during start-up.
xinp first inp tail vss sg13_lv_nmos w=1u l=20u ng=1
xinm mirror inm tail vss sg13_lv_nmos w=1u l=20u ng=1

* Mirror into the first stage
* 4u x 5u: its offset reaches the input one to one in subthreshold
xmirror mirror mirror vaux vaux sg13_lv_pmos w=4u l=5u ng=1
xload first mirror vaux vaux sg13_lv_pmos w=4u l=5u ng=1

* Swing the output, I_B/2 from two series units
* The gain device has the mirror's w/l at a quarter of its area. Its mismatch
* is divided by the first-stage gain, and the smaller gate speeds up the first
* stage, whose delay sets the error on a fast VOUT edge.
xgain out first vaux vaux sg13_lv_pmos w=1u l=1.25u ng=1
xsink2 out nbias stack vss sg13_lv_nmos w=1u l=4u ng=1
xsink1 stack nbias vss vss sg13_lv_nmos w=1u l=4u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_first first vss 2.5f
cwire_inm inm vss 1.5f
cwire_inp inp vss 1.5f
cwire_mirror mirror vss 3.0f
cwire_nbias nbias vss 2.5f
cwire_out out vss 2.0f
cwire_pbias pbias vss 1.0f
cwire_stack stack vss 2.0f
cwire_tail tail vss 2.5f
cwire_vaux vaux vss 2.5f

.ends comparator
