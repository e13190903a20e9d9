* Regulator loop gain, broken at VFB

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

* loop break, series injection at VFB
* a large-inductor break cannot settle in the transient operating point that the slow corner needs,
* and the amplifier input is a bare gate, so the series source reads the same return ratio
vinject vfbamp vfb dc 0 ac 1

* output capacitor and load
cout vout nesr 10u
resr nesr 0 20m
* load fades out below 0.1 V so that no operating point has VOUT below ground
* loadlevel holds the load current in volts so that control lines can alter it
vloadlevel loadlevel 0 {iload}
bload vout 0 i = v(loadlevel) * tanh(max(v(vout), 0) / 0.05)

.control
* settle by a 20 ms transient when Newton alone fails
optran 1 1 1 10u 20m 0

save v(vout) v(vfb) v(vfbamp)

* measure the return ratio at the row load
op
let vout_load = v(vout)
set vout_load = $&vout_load
ac dec 20 1e-4 10meg
let ret = -v(vfb) / v(vfbamp)
let ret_db = db(ret)
let ret_phase = 180 / pi * cph(ret)
* fold the low-frequency phase into -180 to 180 degrees
let ret_phase = ret_phase - 360 * floor((ret_phase[0] + 180) / 360)
meas ac crossover when ret_db = 0 fall=1
meas ac phase_at_ugf find ret_phase at=crossover
let ugf_hz = crossover
echo "ugf_hz = $&ugf_hz"

* print no margin where the phase has risen above zero, because that is a
* right-half-plane pole and 180 plus the phase would read as a large margin
if phase_at_ugf > 0
  echo "loop: phase above zero at the crossover, no phase margin"
else
  let pm_deg = 180 + phase_at_ugf
  echo "pm_deg = $&pm_deg"
end

* measure VOUT again at 10 uA
alter vloadlevel dc = 1e-5
op
let load_error_pct = 100 * ($vout_load - v(vout)) / v(vout)

echo "load_error_pct = $&load_error_pct"
.endc
.end
