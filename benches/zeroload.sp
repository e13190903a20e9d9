* Zero-load regulation

.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 abstol=1e-14

.param vdd=1.2 vbat=1.0

* supplies, scaled together by vscale for a stepped power-up in DC
vscale scale 0 1
bsupply supply 0 v = {vdd} * v(scale)
rsupply supply vin 10
bbattery battery 0 v = {vbat} * v(scale)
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
* load fades out below 0.1 V so that no operating point has VOUT below ground
* loadlevel holds the load current in volts so that the DC sweep can step it
vloadlevel loadlevel 0 0
bload vout 0 i = v(loadlevel) * tanh(max(v(vout), 0) / 0.05)

.control
save v(vout)

* power up in DC steps at zero load, then step the load up to 10 uA at full supply
dc vloadlevel 0 1e-5 5e-7 vscale 0.05 1 0.05
let last = length(v(vout)) - 1
let vout_ref = v(vout)[last]
let vout_zero = v(vout)[last - 20]
let error_pct = 100 * (vout_zero - vout_ref) / vout_ref
echo "error_pct = $&error_pct"
.endc
.end
