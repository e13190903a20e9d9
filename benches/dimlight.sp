* Dim-light charging at 70 nA

.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.include ../tests/cases/pv_string.spice
.options num_threads=1 method=gear abstol=1e-14

.param vpreset=0.75

* harvester at 70 nA, sensed through a zero-volt source
vlight light 0 70e-6
xpv harvest 0 light pv_string
vsense harvest vin 0

* backup cell
vbattery battery 0 {vbat}
rbattery battery vaux 10

* reference and bias stand-ins
vref vref 0 0.475
ibias vaux nbias 3n
xbias nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1

* regulator
xamp vin vaux 0 vref vfb nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfb vref nbias 0 ov_clamp

* output capacitor, load off
cout vout nesr 10u
resr nesr 0 20m

* VOUT preset
.ic v(vout)={vpreset}

.control
save v(vout) i(vsense)
tran 50u 20m

* VOUT rise over the window and the mean current taken from the cell
meas tran vout_start find v(vout) at=0
meas tran vout_end find v(vout) at=20m
meas tran iin avg i(vsense) from=0 to=20m
let finish = time[length(time) - 1]
if finish ge 19.999e-3
  let charge_mv = 1e3 * (vout_end - vout_start)
  let iin_na = 1e9 * iin
  echo "charge_mv = $&charge_mv"
  echo "iin_na = $&iin_na"
end
.endc
.end
