* Error amplifier and gate driver

.subckt error_amp vin vaux vss vref vfb nbias irep gate

* replica sense
* common gate at vref holds irep near 2 vref, the regulated VOUT, so the replica sees the pass
* device's own VDS and goes off with it in dropout
* 5u x 0.45u: |VGS| near 0.5 V from 1 nA to 300 nA keeps irep under VIN at ss, 1.1 V, 500 uA
xsense nrep vref irep irep sg13_hv_pmos w=5u l=0.45u ng=1
* 1u x 4u: the nbias unit, so every copy below counts in I_rep
xrepdiode nrep nrep vss vss sg13_lv_nmos w=1u l=4u ng=1
* about 1 pF on the replica diode
* slows the regenerative start of the bias, which the transient solver otherwise fails to follow
xrepcap nrep vss cap_cmim w=26u l=26u

* fixed bias into VIN, two series units
xfixtop fixmid nbias fixlow vss sg13_lv_nmos w=1u l=4u ng=1
xfixbot fixlow nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
* HV cascode, gate at vaux: the drain reaches VIN
xfixcasc pbias_in vaux fixmid vss sg13_hv_nmos w=1u l=1u ng=1

* replica share into VIN, one I_rep
* A share of 3 I_rep made the bias loop through the tail regenerative in weak and moderate
* inversion, and the regulator limit-cycled from 20 uA up at 1.2 V and above.
xrepcopy repmid nrep vss vss sg13_lv_nmos w=1u l=4u ng=1
xrepcasc pbias_in vaux repmid vss sg13_hv_nmos w=1u l=1u ng=1

* VIN-side diode, tail source and cascode bias source
* 2u x 1u unit: subthreshold at the fixed part, saturated at 1 uA with 0.2 V of headroom
xpdiode pbias_in pbias_in vin vin sg13_hv_pmos w=2u l=1u ng=1
xtail tail pbias_in vin vin sg13_hv_pmos w=4u l=1u ng=2
xcascsrc casc pbias_in vin vin sg13_hv_pmos w=2u l=1u ng=1

* cascode bias, one HV and one LV diode
* places the fold nodes one LV VGS above ground, matching the sinks below them
xcascdiode casc casc cascmid vss sg13_hv_nmos w=2u l=1u ng=1
xcasclow cascmid cascmid vss vss sg13_lv_nmos w=2u l=4u ng=2

* Form the input pair
* Keep the wells on vaux. A well on the tail, whose voltage follows the replica share, would
* kick the high-impedance VREF through the reference gate and lift the replica loop's gain
* over one near 3 kHz at VIN 1.8 V and 0 C.
* 8u x 2u: moderate inversion at the 500 nA tail of full load keeps the tail node under 0.9 V
xinref fold1 vref tail vaux sg13_lv_pmos w=8u l=2u ng=4
xinfb fold2 vfb tail vaux sg13_lv_pmos w=8u l=2u ng=4

* fold sinks, 2 I_B fixed plus 6 I_rep each
xsinkfix1 fold1 nbias vss vss sg13_lv_nmos w=2u l=4u ng=2
xsinkrep1 fold1 nrep vss vss sg13_lv_nmos w=6u l=4u ng=6
xsinkfix2 fold2 nbias vss vss sg13_lv_nmos w=2u l=4u ng=2
xsinkrep2 fold2 nrep vss vss sg13_lv_nmos w=6u l=4u ng=6

* cascodes into the VIN branch
* HV: upper and out reach VIN when their branch is off
xcasc1 upper casc fold1 vss sg13_hv_nmos w=2u l=1u ng=1
xcasc2 out casc fold2 vss sg13_hv_nmos w=2u l=1u ng=1

* mirror load from VIN
* 4u x 2u: low DIBL, since the diode and out sit up to 1.3 V apart
xmirdiode upper upper vin vin sg13_hv_pmos w=4u l=2u ng=2
xmirout out upper vin vin sg13_hv_pmos w=4u l=2u ng=2

* output diode, gain I_in / I_out near 40 dB
* HV device: its copies below must be off at zero load, where out sits near 0 V
xoutdiode out out vss vss sg13_hv_nmos w=1u l=1u ng=1

* output bleed, I_rep/8 from eight series units
* cancels the replica's positive feedback through the tail, which otherwise leaves the bias loop
* near neutral and the gain far above 40 dB at heavy load
xbleed1 out nrep bleed1 vss sg13_lv_nmos w=1u l=4u ng=1
xbleed2 bleed1 nrep bleed2 vss sg13_lv_nmos w=1u l=4u ng=1
xbleed3 bleed2 nrep bleed3 vss sg13_lv_nmos w=1u l=4u ng=1
xbleed4 bleed3 nrep bleed4 vss sg13_lv_nmos w=1u l=4u ng=1
xbleed5 bleed4 nrep bleed5 vss sg13_lv_nmos w=1u l=4u ng=1
xbleed6 bleed5 nrep bleed6 vss sg13_lv_nmos w=1u l=4u ng=1
xbleed7 bleed6 nrep bleed7 vss sg13_lv_nmos w=1u l=4u ng=1
xbleed8 bleed7 nrep vss vss sg13_lv_nmos w=1u l=4u ng=1

* gate pull-down, eight copies of the output diode
xpulldown gate out limit vss sg13_hv_nmos w=8u l=1u ng=8

* pull-down limit, 500 nbias units (1.5 uA)
* caps the start-up inrush near 3 mA, because the replica feedback through the bias is regenerative
* while VOUT is far below regulation
xlimit limit nbias vss vss sg13_lv_nmos w=500u l=4u ng=50

* gate pull-up, diode of W/2000 of the pass device
* the pass device mirrors it, and the gate node stays low impedance at every load
xpullup gate gate vin vin sg13_hv_pmos w=1.5u l=0.45u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_bleed1 bleed1 vss 2.0f
cwire_bleed2 bleed2 vss 2.0f
cwire_bleed3 bleed3 vss 2.0f
cwire_bleed4 bleed4 vss 2.0f
cwire_bleed5 bleed5 vss 2.0f
cwire_bleed6 bleed6 vss 2.0f
cwire_bleed7 bleed7 vss 2.0f
cwire_casc casc vss 3.5f
cwire_cascmid cascmid vss 2.9f
cwire_fixlow fixlow vss 2.0f
cwire_fixmid fixmid vss 2.0f
cwire_fold1 fold1 vss 4.2f
cwire_fold2 fold2 vss 4.2f
cwire_gate gate vss 3.3f
cwire_irep irep vss 1.5f
cwire_limit limit vss 7.8f
cwire_nbias nbias vss 8.9f
cwire_nrep nrep vss 9.7f
cwire_out out vss 5.0f
cwire_pbias_in pbias_in vss 4.2f
cwire_repmid repmid vss 2.0f
cwire_tail tail vss 3.5f
cwire_upper upper vss 3.6f
cwire_vaux vaux vss 2.0f
cwire_vfb vfb vss 1.9f
cwire_vin vin vss 4.6f
cwire_vref vref vss 2.4f

.ends error_amp
