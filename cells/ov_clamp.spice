* Overvoltage clamp

.subckt ov_clamp vout vfb vref nbias vss

* Set the tail, I_B/4 from four series units
xtail1 tail nbias mid1 vss sg13_lv_nmos w=1u l=4u ng=1
xtail2 mid1 nbias mid2 vss sg13_lv_nmos w=1u l=4u ng=1
xtail3 mid2 nbias mid3 vss sg13_lv_nmos w=1u l=4u ng=1
xtail4 mid3 nbias vss vss sg13_lv_nmos w=1u l=4u ng=1

* Compare VFB with VREF
* widths 2:3 place the trip about 15 mV (3 percent) above vref
* 2u x 2u LV: VOUT is their highest node, so no device here needs the HV class
xinfb out vfb tail vss sg13_lv_nmos w=2u l=2u ng=2
xinref sense vref tail vss sg13_lv_nmos w=3u l=2u ng=3

* Load the pair
* 1u x 4u: subthreshold at I_B/8, same unit as pbias
xmirdiode sense sense vout vout sg13_lv_pmos w=1u l=4u ng=1
xmirout out sense vout vout sg13_lv_pmos w=1u l=4u ng=1

* Shunt VOUT
* A PMOS, because out idles near VOUT and the shunt then leaks picoamperes. An LV NMOS
* here would see the tail level of about 0.4 V on its gate and draw microamperes.
* 1u x 1u: about 1 uA with VFB 30 mV above VREF at tt, ten times the 100 nA of the clamp row
xshunt vss out vout vout sg13_lv_pmos w=1u l=1u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_mid1 mid1 vss 2.0f
cwire_mid2 mid2 vss 2.0f
cwire_mid3 mid3 vss 2.0f
cwire_nbias nbias vss 3.0f
cwire_out out vss 2.7f
cwire_sense sense vss 3.3f
cwire_tail tail vss 3.0f
cwire_vfb vfb vss 1.7f
cwire_vout vout vss 2.5f
cwire_vref vref vss 1.8f

.ends ov_clamp
