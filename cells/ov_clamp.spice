* Overvoltage clamp

.subckt ov_clamp vout vfb vref nbias vss

* tail, I_B/4 from four series units
xtail1 tail nbias mid1 vss sg13_lv_nmos w=1u l=4u ng=1
xtail2 mid1 nbias mid2 vss sg13_lv_nmos w=1u l=4u ng=1
xtail3 mid2 nbias mid3 vss sg13_lv_nmos w=1u l=4u ng=1
xtail4 mid3 nbias vss vss sg13_lv_nmos w=1u l=4u ng=1

* comparator pair
* widths 2:3 place the trip about 15 mV (3 percent) above vref
* HV devices keep the tail near ground so the off level of out stays below the shunt threshold
xinfb sense vfb tail vss sg13_hv_nmos w=2u l=1u ng=2
xinref out vref tail vss sg13_hv_nmos w=3u l=1u ng=3

* mirror load
* 1u x 4u: subthreshold at I_B/8, same unit as pbias
xmirdiode sense sense vout vout sg13_lv_pmos w=1u l=4u ng=1
xmirout out sense vout vout sg13_lv_pmos w=1u l=4u ng=1

* shunt
* 4u x 1u HV: picoamperes with out at the tail level, microamperes once out rises to VOUT
xshunt vout out vss vss sg13_hv_nmos w=4u l=1u ng=4

* Estimate the wire loads (written by tools/wire_load.py)
cwire_mid1 mid1 vss 2.0f
cwire_mid2 mid2 vss 2.0f
cwire_mid3 mid3 vss 2.0f
cwire_nbias nbias vss 3.0f
cwire_out out vss 3.2f
cwire_sense sense vss 3.2f
cwire_tail tail vss 3.0f
cwire_vfb vfb vss 1.7f
cwire_vout vout vss 2.9f
cwire_vref vref vss 1.8f

.ends ov_clamp
