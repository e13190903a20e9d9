* Load step droop

.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 method=gear abstol=1e-14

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
iload vout 0 pwl(0 1u 0.5m 1u 0.501m 500u)

* start just below regulation
.ic v(vout)=0.94

.control
save v(vout)
tran 5u 2.5m

* drop from the settled level before the step to the lowest point after it
meas tran vout_before avg v(vout) from=0.4m to=0.5m
meas tran vout_low min v(vout) from=0.5m to=2.5m
let finish = time[length(time) - 1]
if finish ge 2.499e-3
  let droop_mv = 1e3 * (vout_before - vout_low)
  echo "droop_mv = $&droop_mv"
end
.endc
.end
