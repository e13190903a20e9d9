* Feedback divider response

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

* VOUT driven at its regulated level
vdrive vout 0 dc 0.95 ac 1

* divider loaded by the amplifier and the clamp, as in the regulator
xdivider vout vfb 0 fb_divider
xamp vin vaux 0 vref vfb nbias irep gate error_amp
xpass vin gate vpass irep pass_stage
rpass vpass 0 10k
xclamp vout vfb vref nbias 0 ov_clamp

.control
save v(vout) v(vfb)
op
let ratio = v(vfb) / v(vout)
echo "ratio = $&ratio"

* phase at 40 krad/s
ac dec 50 1 1meg
let phase = 180 / pi * cph(v(vfb) / v(vout))
meas ac phase_40k find phase at=6366.2
let phase_deg = phase_40k
echo "phase_deg = $&phase_deg"
.endc
.end
