* Line regulation

.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 abstol=1e-14

* supplies
vsupply supply 0 {vdd}
rsupply supply vin 10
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

* output capacitor and load
cout vout nesr 10u
resr nesr 0 20m
iload vout 0 10u

.control
save v(vout)

* sweep VIN over the whole supply range at 10 uA
dc vsupply 1.1 1.8 0.02
meas dc vout_high max v(vout)
meas dc vout_low min v(vout)
let dvout_mv = 1e3 * (vout_high - vout_low)
echo "dvout_mv = $&dvout_mv"
.endc
.end
