* LV device stress at VIN 1.8 V

.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.include ../cells/supply_select.spice
.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1

* Raise VIN first, then the backup cell from 2 ms
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 10
cvin vin 0 5n
vbattery battery 0 pwl(0 0 2m 0 2.1m {vbat})
rbattery battery vbat 10

* Bias the regulator from the macro's own reference
* The monitor, latch, load switch and test path are left out.
xref vaux 0 vref nbias pbias bias_ok ptat_ref
xvref vaux 0 pbias vref vref_gen
xselect vout vbat vaux 0 pbias nbias bias_ok supply_select

* Build the regulator
xamp vin vaux 0 vref vfb nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfb vref nbias 0 ov_clamp

* Load the output with its capacitor only
cout vout nesr 10u
resr nesr 0 20m

.control
optran 1 1 1 0 0 0
save v(vaux) v(nbias) v(vfb) v(vout) v(vref) v(xamp.bleed1) v(xamp.bleed2) v(xamp.bleed3) v(xamp.bleed4) v(xamp.bleed5) v(xamp.bleed6) v(xamp.bleed7) v(xamp.cascmid) v(xamp.fixlow) v(xamp.fixmid) v(xamp.fold1) v(xamp.fold2) v(xamp.limit) v(xamp.nrep) v(xamp.out) v(xamp.repmid) v(xamp.tail) v(xclamp.mid1) v(xclamp.mid2) v(xclamp.mid3) v(xclamp.out) v(xclamp.sense) v(xclamp.tail)
tran 10u 8m
if $sim_status > 0
  echo "stress: transient or its operating point did not converge, no figures"
  quit
end
echo "stress: operating point converged"

* Take the largest terminal voltages of every LV device on VIN's side
* ptat_ref, vref_gen and supply_select are not listed, because every terminal of theirs sits on
* VAUX, VOUT or VBAT, which stay below 1.1 V (vaux_max_v and vout_max_v below).
let vgs = vector(26)
let vgd = vector(26)
let vds = vector(26)
* xamp.xrepdiode
let vgs[0] = vecmax(abs(v(xamp.nrep)))
let vgd[0] = vecmax(abs(v(xamp.nrep) - v(xamp.nrep)))
let vds[0] = vecmax(abs(v(xamp.nrep)))
* xamp.xfixtop
let vgs[1] = vecmax(abs(v(nbias) - v(xamp.fixlow)))
let vgd[1] = vecmax(abs(v(nbias) - v(xamp.fixmid)))
let vds[1] = vecmax(abs(v(xamp.fixmid) - v(xamp.fixlow)))
* xamp.xfixbot
let vgs[2] = vecmax(abs(v(nbias)))
let vgd[2] = vecmax(abs(v(nbias) - v(xamp.fixlow)))
let vds[2] = vecmax(abs(v(xamp.fixlow)))
* xamp.xrepcopy
let vgs[3] = vecmax(abs(v(xamp.nrep)))
let vgd[3] = vecmax(abs(v(xamp.nrep) - v(xamp.repmid)))
let vds[3] = vecmax(abs(v(xamp.repmid)))
* xamp.xcasclow
let vgs[4] = vecmax(abs(v(xamp.cascmid)))
let vgd[4] = vecmax(abs(v(xamp.cascmid) - v(xamp.cascmid)))
let vds[4] = vecmax(abs(v(xamp.cascmid)))
* xamp.xinref
let vgs[5] = vecmax(abs(v(vref) - v(xamp.tail)))
let vgd[5] = vecmax(abs(v(vref) - v(xamp.fold1)))
let vds[5] = vecmax(abs(v(xamp.fold1) - v(xamp.tail)))
* xamp.xinfb
let vgs[6] = vecmax(abs(v(vfb) - v(xamp.tail)))
let vgd[6] = vecmax(abs(v(vfb) - v(xamp.fold2)))
let vds[6] = vecmax(abs(v(xamp.fold2) - v(xamp.tail)))
* xamp.xsinkfix1
let vgs[7] = vecmax(abs(v(nbias)))
let vgd[7] = vecmax(abs(v(nbias) - v(xamp.fold1)))
let vds[7] = vecmax(abs(v(xamp.fold1)))
* xamp.xsinkrep1
let vgs[8] = vecmax(abs(v(xamp.nrep)))
let vgd[8] = vecmax(abs(v(xamp.nrep) - v(xamp.fold1)))
let vds[8] = vecmax(abs(v(xamp.fold1)))
* xamp.xsinkfix2
let vgs[9] = vecmax(abs(v(nbias)))
let vgd[9] = vecmax(abs(v(nbias) - v(xamp.fold2)))
let vds[9] = vecmax(abs(v(xamp.fold2)))
* xamp.xsinkrep2
let vgs[10] = vecmax(abs(v(xamp.nrep)))
let vgd[10] = vecmax(abs(v(xamp.nrep) - v(xamp.fold2)))
let vds[10] = vecmax(abs(v(xamp.fold2)))
* xamp.xbleed1
let vgs[11] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed1)))
let vgd[11] = vecmax(abs(v(xamp.nrep) - v(xamp.out)))
let vds[11] = vecmax(abs(v(xamp.out) - v(xamp.bleed1)))
* xamp.xbleed2
let vgs[12] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed2)))
let vgd[12] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed1)))
let vds[12] = vecmax(abs(v(xamp.bleed1) - v(xamp.bleed2)))
* xamp.xbleed3
let vgs[13] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed3)))
let vgd[13] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed2)))
let vds[13] = vecmax(abs(v(xamp.bleed2) - v(xamp.bleed3)))
* xamp.xbleed4
let vgs[14] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed4)))
let vgd[14] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed3)))
let vds[14] = vecmax(abs(v(xamp.bleed3) - v(xamp.bleed4)))
* xamp.xbleed5
let vgs[15] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed5)))
let vgd[15] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed4)))
let vds[15] = vecmax(abs(v(xamp.bleed4) - v(xamp.bleed5)))
* xamp.xbleed6
let vgs[16] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed6)))
let vgd[16] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed5)))
let vds[16] = vecmax(abs(v(xamp.bleed5) - v(xamp.bleed6)))
* xamp.xbleed7
let vgs[17] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed7)))
let vgd[17] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed6)))
let vds[17] = vecmax(abs(v(xamp.bleed6) - v(xamp.bleed7)))
* xamp.xbleed8
let vgs[18] = vecmax(abs(v(xamp.nrep)))
let vgd[18] = vecmax(abs(v(xamp.nrep) - v(xamp.bleed7)))
let vds[18] = vecmax(abs(v(xamp.bleed7)))
* xamp.xlimit
let vgs[19] = vecmax(abs(v(nbias)))
let vgd[19] = vecmax(abs(v(nbias) - v(xamp.limit)))
let vds[19] = vecmax(abs(v(xamp.limit)))
* xclamp.xtail1
let vgs[20] = vecmax(abs(v(nbias) - v(xclamp.mid1)))
let vgd[20] = vecmax(abs(v(nbias) - v(xclamp.tail)))
let vds[20] = vecmax(abs(v(xclamp.tail) - v(xclamp.mid1)))
* xclamp.xtail2
let vgs[21] = vecmax(abs(v(nbias) - v(xclamp.mid2)))
let vgd[21] = vecmax(abs(v(nbias) - v(xclamp.mid1)))
let vds[21] = vecmax(abs(v(xclamp.mid1) - v(xclamp.mid2)))
* xclamp.xtail3
let vgs[22] = vecmax(abs(v(nbias) - v(xclamp.mid3)))
let vgd[22] = vecmax(abs(v(nbias) - v(xclamp.mid2)))
let vds[22] = vecmax(abs(v(xclamp.mid2) - v(xclamp.mid3)))
* xclamp.xtail4
let vgs[23] = vecmax(abs(v(nbias)))
let vgd[23] = vecmax(abs(v(nbias) - v(xclamp.mid3)))
let vds[23] = vecmax(abs(v(xclamp.mid3)))
* xclamp.xmirdiode
let vgs[24] = vecmax(abs(v(xclamp.sense) - v(vout)))
let vgd[24] = vecmax(abs(v(xclamp.sense) - v(xclamp.sense)))
let vds[24] = vecmax(abs(v(xclamp.sense) - v(vout)))
* xclamp.xmirout
let vgs[25] = vecmax(abs(v(xclamp.sense) - v(vout)))
let vgd[25] = vecmax(abs(v(xclamp.sense) - v(xclamp.out)))
let vds[25] = vecmax(abs(v(xclamp.out) - v(vout)))
let lv_vgs_max_v = vecmax(vgs)
let lv_vgd_max_v = vecmax(vgd)
let lv_vds_max_v = vecmax(vds)
let finish = time[length(time) - 1]
let vaux_max_v = vecmax(v(vaux))
let vout_max_v = vecmax(v(vout))
if finish ge 7.999e-3
  echo "vaux_max_v = $&vaux_max_v"
  echo "vout_max_v = $&vout_max_v"
  echo "lv_vgs_max_v = $&lv_vgs_max_v"
  echo "lv_vgd_max_v = $&lv_vgd_max_v"
  echo "lv_vds_max_v = $&lv_vds_max_v"
end
.endc
.end
