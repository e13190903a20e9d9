* Zero-load regulation and clamp loop

.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.include ../cells/supply_select.spice
.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 gmin=1e-15 abstol=1e-14

.param vdd=1.2 vbat=1.0 iload=0 inject=1e-7

* Walk the bench through its states
* vscale drives the DC sweeps. VIN rises from 0 to 1, the load goes from 1 uA to 10 uA from
* 1 to 2 and on to loadlevel from 2 to 3, the cell returns from any drop from 3 to 4, and the
* injection rises from 4 to 5. Its DC value is the last state, and a transient holds it at
* zero with VIN off.
.func part(x) {min(max(x, 0), 1)}
.func blend(low, high, x) {low * (1 - part(x)) * (1 - part(x)) + high * part(x) * part(x)}
vscale scale 0 dc 5 pwl(0 0 1 0)

* Feed VIN and the backup cell
* vdrop lowers the cell while the selector is seeded on VOUT.
bsupply supply 0 v = {vdd} * part(v(scale))
rsupply supply vin 10
vbattery battery 0 dc {vbat} pwl(0 0 10u {vbat})
vdrop drop 0 dc 0 pwl(0 0 1 0)
bdrop battery cell v = v(drop) * (1 - part(v(scale) - 3))
rbattery cell vbat 10

* Bias the regulator from the macro's own reference
* The monitor, latch, load switch and test path are left out.
xref vaux 0 nbias pbias bias_ok ptat_ref
xvref vaux 0 pbias vref vref_gen
xselect vout vbat vaux 0 pbias nbias bias_ok supply_select

* Build the regulator
xamp vin vaux 0 vref vfb nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfbclamp vref nbias 0 ov_clamp

* Break the clamp loop at its VFB input
* The amplifier keeps the divider's VFB. The clamp input is a bare gate, so a series source
* reads the return ratio.
vclampbreak vfbclamp vfb dc 0 ac 1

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

* Inject current into VOUT
binject 0 vout i = {inject} * part(v(scale) - 4)

.control
optran 1 1 1 0 0 0

* Tell the passes apart
* Each pass writes its last point as nodesets into a copy of this deck and sources it. The
* copy sets stage in a control section of its own, and every pass quits once its copy
* returns, so that no pass runs on into a later block.
if $?stage
  echo "zeroload: stage $stage"
else
  set stage = cold
end
strcmp cold "$stage" "cold"
strcmp cell_up "$stage" "cell_up"
strcmp flip "$stage" "flip"
strcmp loaded "$stage" "loaded"
strcmp injected "$stage" "injected"

* Bring up the cell and the reference with VIN off
* Newton fails from a cold start once the reference and the selector are in the loop, so the
* DC sweeps start from this state. bias_ok rises within 0.5 ms at ss and 0 C. Every
* net is saved for the nodesets, and only the last 0.1 ms is kept. The options hold in this
* pass only, because every source reloads the deck.
if $cold = 0
  echo "zeroload: cell up with VIN off, no operating point taken"
  option method=gear chgtol=1e-16 trtol=1
  save allv
  tran 10u 1m 0.9m 20u uic
  let last = length(time) - 1
  if time[last] < 0.999m
    echo "zeroload: cell-up transient stopped early, no figures"
    quit
  end
  if v(bias_ok)[last] < 0.5
    echo "zeroload: reference still off after the cell-up transient, no figures"
    quit
  end
  set filetype=binary
  write cell_up.raw
  shell python3 $ROOT/benches/settle_nodeset.py cell_up.raw run.sp cell_up.sp stage=cell_up
  source cell_up.sp
  quit
end

* Raise VIN at 1 uA, then the load to 10 uA
if $cell_up = 0
  echo "zeroload: DC sweep of VIN and the load to 10 uA"
  save allv
  * The regulator turns on regeneratively near VIN 0.5 V, and a step of 0.001 there
  * loses the solution, so the sweep steps by 0.0002 throughout.
  dc vscale 0 2 0.0002
  if $sim_status > 0
    echo "zeroload: DC sweep to 10 uA did not converge, no figures"
    quit
  end
  if length(v(vout)) < 10001
    echo "zeroload: DC sweep to 10 uA stopped early, no figures"
    quit
  end
  set filetype=binary
  write loaded.raw
  * point 5000 is the 1 uA state and point 10000 the 10 uA state
  let sense_n = v(xselect.sense_n)[10000]
  let aux = v(vaux)[10000]
  if sense_n > 0.1 * aux & sense_n < 0.9 * aux
    echo "zeroload: selector undecided, no figures"
    quit
  end
  let vout_10u = v(vout)[10000]
  set vout_10u = "$&vout_10u"
  let cell_high = v(vout)[5000] gt v(vbat)[5000]
  set cell_high = "$&cell_high"

  * Decide how the load comes off
  * The selector's hysteresis is a fold that no DC sweep crosses, and at light load at ff and
  * 70 C the pass leakage lifts VOUT past the selector's threshold. Where VOUT is the higher
  * supply at 1 uA, the selector is therefore first moved onto VOUT in a transient with the
  * cell 0.1 V low, where no other solution is near, and the sweep raises the cell back.
  if $cell_high > 0
    shell python3 $ROOT/benches/settle_nodeset.py loaded.raw run.sp flip.sp stage=flip
    source flip.sp
  else
    shell python3 $ROOT/benches/settle_nodeset.py loaded.raw run.sp loaded.sp stage=loaded
    source loaded.sp
  end
  quit
end

* Move the selector onto VOUT at 10 uA
* The transient's operating point takes the DC values, so each source is held at the 10 uA
* state first. Without reltol=1e-4 the step stalls at VIN as the cell falls.
if $flip = 0
  echo "zeroload: selector moved onto VOUT with the cell 0.1 V low"
  let cell = @vbattery[dc]
  alter vscale dc = 2
  alter @vscale[pwl] = [ 0 2 1 2 ]
  alter @vbattery[pwl] = [ 0 $&cell 1 $&cell ]
  alter @vdrop[pwl] = [ 0 0 10u 0.1 ]
  option method=gear reltol=1e-4 chgtol=1e-16 trtol=1 noinit
  save allv
  tran 10u 0.2m 0.1m 20u
  if $sim_status > 0
    echo "zeroload: selector transient or its operating point did not converge, no figures"
    quit
  end
  let last = length(time) - 1
  if time[last] < 0.199m
    echo "zeroload: selector transient stopped early, no figures"
    quit
  end
  set cell_drop = 0.1
  set filetype=binary
  write flip.raw
  shell python3 $ROOT/benches/settle_nodeset.py flip.raw run.sp loaded.sp stage=loaded
  source loaded.sp
  quit
end

* Take the load off, raise the cell back and inject 100 nA
if $loaded = 0
  echo "zeroload: DC sweep to zero load and 100 nA injected"
  if $?cell_drop
    alter vdrop dc = $cell_drop
  end
  save allv
  dc vscale 2 5 0.004
  if $sim_status > 0
    echo "zeroload: DC sweep to zero load did not converge, no figures"
    quit
  end
  if length(v(vout)) < 751
    echo "zeroload: DC sweep to zero load stopped early, no figures"
    quit
  end
  set filetype=binary
  write injected.raw
  * point 500 is scale 4, at zero load with the cell back
  let sense_n = v(xselect.sense_n)[500]
  let aux = v(vaux)[500]
  if sense_n > 0.1 * aux & sense_n < 0.9 * aux
    echo "zeroload: selector undecided, no figures"
    quit
  end
  echo "zeroload: DC sweeps to 10 uA and to zero load converged"
  let error_pct = 100 * (v(vout)[500] - $vout_10u) / $vout_10u
  echo "error_pct = $&error_pct"
  shell python3 $ROOT/benches/settle_nodeset.py injected.raw run.sp injected.sp stage=injected
  source injected.sp
  quit
end

* Solve the operating point with the clamp sinking
* A failed operating point ends ngspice here, so no figure follows it.
if $injected = 0
  echo "zeroload: operating point with 100 nA injected"
  save v(vout) v(vfb) v(vfbclamp) v(bias_ok) v(vaux) v(xselect.sense_n) i(vcharge)
  set strict_errorhandling
  op
  unset strict_errorhandling
  if $sim_status > 0
    echo "zeroload: operating point did not converge, no clamp margin"
    quit
  end
  if v(bias_ok) < 0.5
    echo "zeroload: operating point converged with the reference off, no clamp margin"
    quit
  end
  let sense_n = v(xselect.sense_n)
  let aux = v(vaux)
  if sense_n > 0.1 * aux & sense_n < 0.9 * aux
    echo "zeroload: selector undecided, no figures"
    quit
  end
  echo "zeroload: operating point converged"
  let clamp_vout_v = v(vout)
  echo "clamp_vout_v = $&clamp_vout_v"
  let charge_na = 1e9 * abs(i(vcharge))
  echo "charge_na = $&charge_na"
  let charging = charge_na gt 0.05e9 * 1e-7
  set charging = "$&charging"

  * Measure the clamp's return ratio
  echo "zeroload: AC analysis"
  ac dec 20 1e-4 10meg
  let ret = -v(vfb) / v(vfbclamp)
  let ret_db = db(ret)
  let ret_phase = 180 / pi * cph(ret)
  * fold the low-frequency phase into -180 to 180 degrees
  let ret_phase = ret_phase - 360 * floor((ret_phase[0] + 180) / 360)
  if ret_db[0] < 0
    echo "zeroload: clamp return ratio below 0 dB at the lowest frequency, no crossover"
    quit
  end
  meas ac clamp_crossover when ret_db = 0 fall=1
  meas ac clamp_phase find ret_phase at=clamp_crossover
  let clamp_ugf_hz = clamp_crossover
  echo "clamp_ugf_hz = $&clamp_ugf_hz"

  * Print no margin where the output is still charging, or where the phase has risen above zero
  if $charging > 0
    echo "zeroload: output still charging at the operating point, no clamp margin"
  else
    if clamp_phase > 0
      echo "zeroload: phase above zero at the clamp crossover, no clamp margin"
    else
      let clamp_pm_deg = 180 + clamp_phase
      echo "clamp_pm_deg = $&clamp_pm_deg"
    end
  end
end
.endc
.end
