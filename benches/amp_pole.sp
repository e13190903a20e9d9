* Amplifier and gate driver pole

.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 abstol=1e-14

.param vdd=1.2 vbat=1.0 iload=1e-5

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
xamp vin vaux 0 vref vfbamp nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfb vref nbias 0 ov_clamp

* loop closed, AC injected in series at VFB
vinject vfbamp vfb dc 0 ac 1

* output capacitor and load
cout vout nesr 10u
resr nesr 0 20m
* load fades out below 0.1 V so that no operating point has VOUT below ground
* loadlevel holds the load current in volts
vloadlevel loadlevel 0 {iload}
bload vout 0 i = v(loadlevel) * tanh(max(v(vout), 0) / 0.05)

.control
* settle by a 20 ms transient when Newton alone fails
optran 1 1 1 10u 20m 0

save v(gate) v(vfbamp)

* amplifier and gate driver alone, from the amplifier input to the pass gate
ac dec 20 0.1 100meg
let gain = mag(v(gate) / v(vfbamp))
let gain_db = db(gain)
meas ac gain_low find gain_db at=1
let corner_db = gain_low - 3
meas ac pole_hz when gain_db = corner_db fall=1
let pole_krad = 2 * pi * pole_hz / 1e3
echo "pole_krad = $&pole_krad"
.endc
.end
