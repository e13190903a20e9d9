* Regulator loop gain, broken at VFB

.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.include ../cells/supply_select.spice
.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 gmin=1e-15 abstol=1e-14

.param vdd=1.2 vbat=1.0 iload=1e-5

* Walk the bench through its states
* vscale drives the DC sweep. VIN rises from 0 to 1, the load goes from 1 uA to 10 uA from
* 1 to 2 and on to loadlevel from 2 to 3. Its DC value is the last state, and a transient
* holds it at zero with VIN off.
.func part(x) {min(max(x, 0), 1)}
.func blend(low, high, x) {low * (1 - part(x)) * (1 - part(x)) + high * part(x) * part(x)}
vscale scale 0 dc 3 pwl(0 0 1 0)

* Feed VIN and the backup cell
bsupply supply 0 v = {vdd} * part(v(scale))
rsupply supply vin 10
vbattery battery 0 dc {vbat} pwl(0 0 10u {vbat})
rbattery battery vbat 10

* Bias the regulator from the macro's own reference
* The monitor, latch, load switch and test path are left out.
xref vaux 0 nbias pbias bias_ok ptat_ref
xvref vaux 0 pbias vref vref_gen
xselect vout vbat vaux 0 pbias nbias bias_ok supply_select

* Build the regulator
xamp vin vaux 0 vref vfbamp nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfb vref nbias 0 ov_clamp

* Break the loop at VFB
* The amplifier input is a bare gate, so a series source reads the return ratio.
vinject vfbamp vfb dc 0 ac 1

* Load the output
* vcharge reads the current still charging the capacitor, which a true DC operating point
* holds at zero.
cout vout ncharge 10u
vcharge ncharge nesr 0
resr nesr 0 20m

* Hand the load over from 1 uA to the bench load
* The load holds 1 uA while VIN rises, because at zero load the pass leakage at ff and 70 C
* lifts VOUT past the selector's threshold. Each step blends in quadratically, so that the
* load never steps up from zero, where a few tenths of a microampere move the gate by 0.2 V.
* It fades out below 0.1 V so that no operating point has VOUT below ground.
vloadlevel loadlevel 0 {iload}
bload vout 0 i = blend(blend(1e-6, 1e-5, v(scale) - 1), v(loadlevel), v(scale) - 2)
+ * tanh(max(v(vout), 0) / 0.05)

.control
optran 1 1 1 0 0 0

* Tell the passes apart
* Each pass writes its last point as nodesets into a copy of this deck and sources it. The
* copy sets stage in a control section of its own, and every pass quits once its copy
* returns, so that no pass runs on into a later block.
if $?stage
  echo "loop: stage $stage"
else
  set stage = cold
end
strcmp cold "$stage" "cold"
strcmp cell_up "$stage" "cell_up"
strcmp swept "$stage" "swept"

* Bring up the cell and the reference with VIN off
* Newton fails from a cold start once the reference and the selector are in the loop, so the
* DC sweep starts from this state. bias_ok rises within 0.5 ms at ss and 0 C. Every
* net is saved for the nodesets, and only the last 0.1 ms is kept. The options hold in this
* pass only, because every source reloads the deck.
if $cold = 0
  echo "loop: cell up with VIN off, no operating point taken"
  option method=gear chgtol=1e-16 trtol=1
  save allv
  tran 10u 1m 0.9m 20u uic
  let last = length(time) - 1
  if time[last] < 0.999m
    echo "loop: cell-up transient stopped early, no figures"
    quit
  end
  if v(bias_ok)[last] < 0.5
    echo "loop: reference still off after the cell-up transient, no figures"
    quit
  end
  set filetype=binary
  write cell_up.raw
  shell python3 $ROOT/benches/settle_nodeset.py cell_up.raw run.sp cell_up.sp stage=cell_up
  source cell_up.sp
  quit
end

* Raise VIN, then the load to 10 uA and to the row load
if $cell_up = 0
  let row_load = @vloadlevel[dc]
  echo "loop: DC sweep of VIN and the load to $&row_load A"
  save allv
  * The regulator turns on regeneratively near VIN 0.5 V, and a step of 0.001 there
  * loses the solution, so the sweep steps by 0.0002 throughout.
  dc vscale 0 3 0.0002
  if $sim_status > 0
    echo "loop: DC sweep did not converge, no figures"
    quit
  end
  if length(v(vout)) < 15001
    echo "loop: DC sweep stopped early, no figures"
    quit
  end
  set filetype=binary
  write swept.raw
  * point 10000 is scale 2, the 10 uA state
  let vout_10u = v(vout)[10000]
  set vout_10u = "$&vout_10u"
  shell python3 $ROOT/benches/settle_nodeset.py swept.raw run.sp swept.sp stage=swept
  source swept.sp
  quit
end

* Solve the operating point at the row load from the last sweep point
* A failed operating point ends ngspice here, so no figure follows it.
if $swept = 0
  echo "loop: operating point at the row load"
  save v(vout) v(vfb) v(vfbamp) v(bias_ok) v(vaux) v(xselect.sense_n) v(loadlevel) i(vcharge)
  set strict_errorhandling
  op
  unset strict_errorhandling
  if $sim_status > 0
    echo "loop: operating point did not converge, no figures"
    quit
  end
  if v(bias_ok) < 0.5
    echo "loop: operating point converged with the reference off, no figures"
    quit
  end
  let sense_n = v(xselect.sense_n)
  let aux = v(vaux)
  if sense_n > 0.1 * aux & sense_n < 0.9 * aux
    echo "loop: selector undecided, no figures"
    quit
  end
  echo "loop: operating point converged"
  let load_error_pct = 100 * (v(vout) - $vout_10u) / $vout_10u
  echo "load_error_pct = $&load_error_pct"
  let charge_na = 1e9 * abs(i(vcharge))
  echo "charge_na = $&charge_na"
  let charging = charge_na gt 0.05e9 * v(loadlevel)
  set charging = "$&charging"

  * Measure the return ratio
  echo "loop: AC analysis"
  ac dec 20 1e-4 10meg
  let ret = -v(vfb) / v(vfbamp)
  let ret_db = db(ret)
  let ret_phase = 180 / pi * cph(ret)
  * fold the low-frequency phase into -180 to 180 degrees
  let ret_phase = ret_phase - 360 * floor((ret_phase[0] + 180) / 360)
  if ret_db[0] < 0
    echo "loop: return ratio below 0 dB at the lowest frequency, no crossover"
    quit
  end
  meas ac crossover when ret_db = 0 fall=1
  meas ac phase_at_ugf find ret_phase at=crossover
  let ugf_hz = crossover
  echo "ugf_hz = $&ugf_hz"

  * Print no margin where the output is still charging, or where the phase has risen above
  * zero, because that is a right-half-plane pole and 180 plus the phase would read as a
  * large margin
  if $charging > 0
    echo "loop: output still charging at the operating point, no phase margin"
  else
    if phase_at_ugf > 0
      echo "loop: phase above zero at the crossover, no phase margin"
    else
      let pm_deg = 180 + phase_at_ugf
      echo "pm_deg = $&pm_deg"
    end
  end
end
.endc
.end
