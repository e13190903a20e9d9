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
xref vaux 0 nbias pbias bias_ok ptat_ref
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

* List the LV devices on VIN's side
* ptat_ref, vref_gen and supply_select are not listed, because every terminal of theirs sits on
* VAUX, VOUT or VBAT, which stay below 1.1 V (vaux_max_v and vout_max_v below).
set lv_nmos = ( xamp.xrepdiode xamp.xfixtop xamp.xfixbot xamp.xrepcopy xamp.xcasclow
+ xamp.xsinkfix1 xamp.xsinkrep1 xamp.xsinkfix2 xamp.xsinkrep2 xamp.xbleed1 xamp.xbleed2
+ xamp.xbleed3 xamp.xbleed4 xamp.xbleed5 xamp.xbleed6 xamp.xbleed7 xamp.xbleed8 xamp.xlimit
+ xclamp.xtail1 xclamp.xtail2 xclamp.xtail3 xclamp.xtail4 xclamp.xinfb xclamp.xinref )
set lv_pmos = ( xamp.xinref xamp.xinfb xclamp.xmirdiode xclamp.xmirout xclamp.xshunt )

* Save the devices' own terminal voltages
* PSP reports vgs and vds from the terminal that acts as the source, so the gate-drain
* voltage is vgs - vds.
save v(vaux) v(vout)
foreach device $lv_nmos
  save @n.{$device}.nsg13_lv_nmos[vgs] @n.{$device}.nsg13_lv_nmos[vds]
end
foreach device $lv_pmos
  save @n.{$device}.nsg13_lv_pmos[vgs] @n.{$device}.nsg13_lv_pmos[vds]
end

tran 10u 8m
if $sim_status > 0
  echo "stress: transient or its operating point did not converge, no figures"
  quit
end
echo "stress: operating point converged"

* Take the largest terminal voltages
let lv_vgs_max_v = 0
let lv_vgd_max_v = 0
let lv_vds_max_v = 0
foreach device $lv_nmos
  let vgs = @n.{$device}.nsg13_lv_nmos[vgs]
  let vds = @n.{$device}.nsg13_lv_nmos[vds]
  let lv_vgs_max_v = max(lv_vgs_max_v, vecmax(abs(vgs)))
  let lv_vgd_max_v = max(lv_vgd_max_v, vecmax(abs(vgs - vds)))
  let lv_vds_max_v = max(lv_vds_max_v, vecmax(abs(vds)))
end
foreach device $lv_pmos
  let vgs = @n.{$device}.nsg13_lv_pmos[vgs]
  let vds = @n.{$device}.nsg13_lv_pmos[vds]
  let lv_vgs_max_v = max(lv_vgs_max_v, vecmax(abs(vgs)))
  let lv_vgd_max_v = max(lv_vgd_max_v, vecmax(abs(vgs - vds)))
  let lv_vds_max_v = max(lv_vds_max_v, vecmax(abs(vds)))
end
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
