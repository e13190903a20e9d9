* Amplifier and gate driver pole

.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.include ../cells/supply_select.spice
.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 gmin=1e-15 abstol=1e-14

.param vdd=1.2 vbat=1.0 iload=1e-5 celldrop=0

* Feed VIN and the backup cell
* vscale drives the DC sweeps. VIN rises over its first half and the load moves over its
* second. celldrop lowers the cell while the selector is seeded on VOUT.
vscale scale 0 1
bsupply supply 0 v = {vdd} * min(2 * v(scale), 1)
rsupply supply vin 10
vbattery battery 0 {vbat - celldrop}
rbattery battery vbat 10

* Bias the regulator from the macro's own reference
* The monitor, latch, load switch and test path are left out.
xref vaux 0 vref nbias pbias bias_ok ptat_ref
xvref vaux 0 pbias vref vref_gen
xselect vout vbat vaux 0 pbias nbias bias_ok supply_select

* Build the regulator
xamp vin vaux 0 vref vfbamp nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfb vref nbias 0 ov_clamp

* Drive the amplifier input in series at VFB, loop closed
vinject vfbamp vfb dc 0 ac 1

* Load the output
* vcharge reads the current still charging the capacitor, which a true DC operating point
* holds at zero.
cout vout ncharge 10u
vcharge ncharge nesr 0
resr nesr 0 20m

* Hand the load over from 1 uA to the bench load
* The load holds 1 uA while VIN rises, because at zero load the pass leakage at ff and 70 C
* lifts VOUT past the selector's threshold. It then blends quadratically into loadlevel, so
* that it never steps up from zero, where a few tenths of a microampere move the gate by
* 0.2 V. It fades out below 0.1 V so that no operating point has VOUT below ground.
.func share(x) {max(2 * x - 1, 0)}
vloadlevel loadlevel 0 {iload}
bload vout 0 i = (1e-6 * (1 - share(v(scale))) * (1 - share(v(scale))) +
+ v(loadlevel) * share(v(scale)) * share(v(scale))) * tanh(max(v(vout), 0) / 0.05)

* Seed the operating points
* Newton fails from a cold start once the reference and the selector are in the loop. Every
* node therefore gets a nodeset, first near the state with VIN off and the cell up, then from
* the last point of each DC sweep. The list in .control has the same order, and its first
* nine entries are the selector's decision nodes.
.param guess1=0 guess2={vbat} guess3=0 guess4={vbat} guess5={vbat} guess6=0 guess7=0
+ guess8={vbat} guess9=0 guess10={vbat} guess11=0 guess12=0 guess13=0.08 guess14={vbat - 0.23}
+ guess15={vbat} guess16={vbat} guess17=0 guess18=0 guess19=0 guess20=0 guess21=0.48 guess22=0
+ guess23=0 guess24=0 guess25=0 guess26=0 guess27=0 guess28=0 guess29=0 guess30=0 guess31=0
+ guess32=0 guess33=0 guess34=0 guess35=0 guess36=0 guess37=0 guess38=0 guess39=0 guess40=0
+ guess41=0 guess42=0 guess43=0 guess44=0 guess45=0 guess46=0 guess47=0 guess48=0 guess49=0
+ guess50=0 guess51=0 guess52=0 guess53=0 guess54={vbat} guess55=0 guess56=0 guess57=0 guess58=0
+ guess59=0.17 guess60=0.075 guess61=0.23 guess62={vbat} guess63={vbat} guess64=0 guess65=0.17
+ guess66={vbat - 0.14} guess67={vbat - 0.14} guess68=0 guess69=0 guess70=0 guess71=0 guess72=0
+ guess73=0 guess74=0 guess75=0.21
.nodeset v(xselect.sense)={guess1} v(xselect.sense_n)={guess2} v(xselect.sense_buf)={guess3}
+ v(xselect.gate_out)={guess4} v(xselect.gate_out_mid)={guess5} v(xselect.gate_out_low)={guess6}
+ v(xselect.gate_bat)={guess7} v(xselect.gate_bat_mid)={guess8} v(xselect.gate_bat_low)={guess9}
+ v(bias_ok)={guess10} v(gate)={guess11} v(irep)={guess12} v(nbias)={guess13} v(pbias)={guess14}
+ v(vaux)={guess15} v(vbat)={guess16} v(vfb)={guess17} v(vfbamp)={guess18} v(vin)={guess19}
+ v(vout)={guess20} v(vref)={guess21} v(xamp.bleed1)={guess22} v(xamp.bleed2)={guess23}
+ v(xamp.bleed3)={guess24} v(xamp.bleed4)={guess25} v(xamp.bleed5)={guess26}
+ v(xamp.bleed6)={guess27} v(xamp.bleed7)={guess28} v(xamp.casc)={guess29}
+ v(xamp.cascmid)={guess30} v(xamp.fixlow)={guess31} v(xamp.fixmid)={guess32}
+ v(xamp.fold1)={guess33} v(xamp.fold2)={guess34} v(xamp.limit)={guess35} v(xamp.nrep)={guess36}
+ v(xamp.out)={guess37} v(xamp.pbias_in)={guess38} v(xamp.repmid)={guess39}
+ v(xamp.tail)={guess40} v(xamp.upper)={guess41} v(xclamp.mid1)={guess42}
+ v(xclamp.mid2)={guess43} v(xclamp.mid3)={guess44} v(xclamp.out)={guess45}
+ v(xclamp.sense)={guess46} v(xclamp.tail)={guess47} v(xdivider.nbot1)={guess48}
+ v(xdivider.nbot2)={guess49} v(xdivider.nbot3)={guess50} v(xdivider.ntop1)={guess51}
+ v(xdivider.ntop2)={guess52} v(xdivider.ntop3)={guess53} v(xref.detect)={guess54}
+ v(xref.detect_1)={guess55} v(xref.detect_2)={guess56} v(xref.detect_3)={guess57}
+ v(xref.detect_n)={guess58} v(xref.hyst)={guess59} v(xref.ptat)={guess60}
+ v(xref.sense)={guess61} v(xref.sense_mid)={guess62} v(xref.start)={guess63}
+ v(xref.starve)={guess64} v(xref.valid)={guess65} v(xselect.common)={guess66}
+ v(xselect.extra_bat)={guess67} v(xselect.extra_out)={guess68} v(xselect.sinkbat1)={guess69}
+ v(xselect.sinkbat2)={guess70} v(xselect.sinkbat3)={guess71} v(xselect.sinkout1)={guess72}
+ v(xselect.sinkout2)={guess73} v(xselect.sinkout3)={guess74} v(xvref.diode)={guess75}

.control
optran 1 1 1 0 0 0
set nodes = ( xselect.sense xselect.sense_n xselect.sense_buf xselect.gate_out
+ xselect.gate_out_mid xselect.gate_out_low xselect.gate_bat xselect.gate_bat_mid
+ xselect.gate_bat_low bias_ok gate irep nbias pbias vaux vbat vfb vfbamp vin vout vref
+ xamp.bleed1 xamp.bleed2 xamp.bleed3 xamp.bleed4 xamp.bleed5 xamp.bleed6 xamp.bleed7 xamp.casc
+ xamp.cascmid xamp.fixlow xamp.fixmid xamp.fold1 xamp.fold2 xamp.limit xamp.nrep xamp.out
+ xamp.pbias_in xamp.repmid xamp.tail xamp.upper xclamp.mid1 xclamp.mid2 xclamp.mid3 xclamp.out
+ xclamp.sense xclamp.tail xdivider.nbot1 xdivider.nbot2 xdivider.nbot3 xdivider.ntop1
+ xdivider.ntop2 xdivider.ntop3 xref.detect xref.detect_1 xref.detect_2 xref.detect_3
+ xref.detect_n xref.hyst xref.ptat xref.sense xref.sense_mid xref.start xref.starve xref.valid
+ xselect.common xselect.extra_bat xselect.extra_out xselect.sinkbat1 xselect.sinkbat2
+ xselect.sinkbat3 xselect.sinkout1 xselect.sinkout2 xselect.sinkout3 xvref.diode )
let points = 501

* Raise VIN from zero at 1 uA
echo "amp_pole: DC sweep of VIN at 1 uA"
save $nodes
dc vscale 0 0.5 0.001
if $sim_status > 0
  echo "amp_pole: DC sweep of VIN did not converge, no figures"
  quit
end
let last = length(v(vout)) - 1
if last < points - 1
  echo "amp_pole: DC sweep of VIN stopped early, no figures"
  quit
end
let index = 1
foreach node $nodes
  let value = v($node)[last]
  alterparam guess$&index = $&value
  let index = index + 1
end

* Raise the load to the row load
echo "amp_pole: DC sweep to the row load"
reset
save $nodes
dc vscale 0.5 1 0.001
if $sim_status > 0
  echo "amp_pole: DC sweep to the row load did not converge, no figures"
  quit
end
let last = length(v(vout)) - 1
if last < points - 1
  echo "amp_pole: DC sweep to the row load stopped early, no figures"
  quit
end
let index = 1
foreach node $nodes
  let value = v($node)[last]
  alterparam guess$&index = $&value
  let index = index + 1
end

* Solve the operating point at the row load
echo "amp_pole: operating point at the row load"
reset
save v(gate) v(vfbamp) v(bias_ok) v(vaux) v(xselect.sense_n) v(loadlevel) i(vcharge)
op
if $sim_status > 0
  echo "amp_pole: operating point did not converge, no figures"
  quit
end
if v(bias_ok) < 0.5
  echo "amp_pole: operating point converged with the reference off, no figures"
  quit
end
let sense_n = v(xselect.sense_n)
let aux = v(vaux)
if sense_n > 0.1 * aux & sense_n < 0.9 * aux
  echo "amp_pole: selector undecided, no figures"
  quit
end
echo "amp_pole: operating point converged"
let charge_na = 1e9 * abs(i(vcharge))
echo "charge_na = $&charge_na"
let charging = charge_na > 0.05e9 * v(loadlevel)
set charging = "$&charging"

* Measure from the amplifier input to the pass gate
echo "amp_pole: AC analysis"
ac dec 20 0.1 100meg
let gain_db = db(v(gate) / v(vfbamp))
meas ac gain_low find gain_db at=1
let corner_db = gain_low - 3
meas ac pole_hz when gain_db = corner_db fall=1
if $charging > 0
  echo "amp_pole: output still charging at the operating point, no pole"
else
  let pole_krad = 2 * pi * pole_hz / 1e3
  echo "pole_krad = $&pole_krad"
end
.endc
.end
