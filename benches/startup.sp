* Start-up from VIN at zero

.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14

* supplies, VIN ramps in 10 us
vsupply supply 0 pwl(0 0 10u {vdd})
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

* output capacitor, load off
cout vout nesr 10u
resr nesr 0 20m

.control
save v(vout)
tran 20u 12m

* time to 90 percent of the final value
meas tran vout_final avg v(vout) from=11m to=12m
let vout_90 = 0.9 * vout_final
meas tran t90 when v(vout)=vout_90 rise=1
let finish = time[length(time) - 1]
if finish ge 11.999e-3
  let t90_ms = 1e3 * t90
  echo "t90_ms = $&t90_ms"
end
.endc
.end
