* Pass gate range

.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.include ../cells/supply_select.spice
.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 gmin=1e-15 abstol=1e-14

.param vdd=1.2 vbat=1.0 iload=0

* Walk the bench through its states
* vscale drives the DC sweeps. VIN rises from 0 to 1, the load goes from 1 uA to loadlevel
* from 1 to 2, and the cell returns from any drop from 2 to 3. Its DC value is the last
* state, and a transient holds it at zero with VIN off.
.func part(x) {min(max(x, 0), 1)}
.func blend(low, high, x) {low * (1 - part(x)) * (1 - part(x)) + high * part(x) * part(x)}
vscale scale 0 dc 3 pwl(0 0 1 0)

* Feed VIN and the backup cell
* vdrop lowers the cell while the selector is seeded on VOUT.
bsupply supply 0 v = {vdd} * part(v(scale))
rsupply supply vin 10
vbattery battery 0 dc {vbat} pwl(0 0 10u {vbat})
vdrop drop 0 dc 0 pwl(0 0 1 0)
bdrop battery cell v = v(drop) * (1 - part(v(scale) - 2))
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
xclamp vout vfb vref nbias 0 ov_clamp

* Load the output
cout vout nesr 10u
resr nesr 0 20m

* Hand the load over from 1 uA to the bench load
* The load holds 1 uA while VIN rises, because at zero load the pass leakage at ff and 70 C
* lifts VOUT past the selector's threshold. It then blends quadratically into loadlevel, so
* that it never steps up from zero, where a few tenths of a microampere move the gate by
* 0.2 V. It fades out below 0.1 V so that no operating point has VOUT below ground.
vloadlevel loadlevel 0 {iload}
bload vout 0 i = blend(1e-6, v(loadlevel), v(scale) - 1) * tanh(max(v(vout), 0) / 0.05)

.control
optran 1 1 1 0 0 0

* Tell the passes apart
* Each pass writes its last point as nodesets into a copy of this deck and sources it. The
* copy sets stage in a control section of its own, and every pass quits once its copy
* returns, so that no pass runs on into a later block.
if $?stage
  echo "buffer_range: stage $stage"
else
  set stage = cold
end
strcmp cold "$stage" "cold"
strcmp cell_up "$stage" "cell_up"
strcmp flip "$stage" "flip"
strcmp light "$stage" "light"

* Bring up the cell and the reference with VIN off
* Newton fails from a cold start once the reference and the selector are in the loop, so the
* DC sweeps start from this state. bias_ok rises within 0.5 ms at ss and 0 C. Every
* net is saved for the nodesets, and only the last 0.1 ms is kept. The options hold in this
* pass only, because every source reloads the deck.
if $cold = 0
  echo "buffer_range: cell up with VIN off, no operating point taken"
  option method=gear chgtol=1e-16 trtol=1
  save allv
  tran 10u 1m 0.9m 20u uic
  let last = length(time) - 1
  if time[last] < 0.999m
    echo "buffer_range: cell-up transient stopped early, no figures"
    quit
  end
  if v(bias_ok)[last] < 0.5
    echo "buffer_range: reference still off after the cell-up transient, no figures"
    quit
  end
  set filetype=binary
  write cell_up.raw
  shell python3 $ROOT/benches/settle_nodeset.py cell_up.raw run.sp cell_up.sp stage=cell_up
  source cell_up.sp
  quit
end

* Raise VIN at 1 uA
if $cell_up = 0
  echo "buffer_range: DC sweep of VIN at 1 uA"
  save allv
  * The regulator turns on regeneratively near VIN 0.5 V, and a step of 0.001 there
  * loses the solution, so the sweep steps by 0.0002 throughout.
  dc vscale 0 1 0.0002
  if $sim_status > 0
    echo "buffer_range: DC sweep of VIN did not converge, no figures"
    quit
  end
  if length(v(vout)) < 5001
    echo "buffer_range: DC sweep of VIN stopped early, no figures"
    quit
  end
  set filetype=binary
  write light.raw
  * point 5000 is the 1 uA state
  let cell_high = v(vout)[5000] gt v(vbat)[5000]
  set cell_high = "$&cell_high"

  * Sweep again to 500 uA
  echo "buffer_range: DC sweep to 500 uA"
  alter vloadlevel dc = 5e-4
  save v(vout) v(gate) v(vaux) v(xselect.sense_n)
  * The regulator turns on regeneratively near VIN 0.5 V, and a step of 0.001 there
  * loses the solution, so the sweep steps by 0.0002 throughout.
  dc vscale 0 2 0.0002
  if $sim_status > 0
    echo "buffer_range: DC sweep to 500 uA did not converge, no figures"
    quit
  end
  if length(v(vout)) < 10001
    echo "buffer_range: DC sweep to 500 uA stopped early, no figures"
    quit
  end
  * point 10000 is the 500 uA state
  let sense_n = v(xselect.sense_n)[10000]
  let aux = v(vaux)[10000]
  if sense_n > 0.1 * aux & sense_n < 0.9 * aux
    echo "buffer_range: selector undecided, no figures"
    quit
  end
  let gate_500u_v = v(gate)[10000]
  let vout_500u_v = v(vout)[10000]
  set gate_500u_v = "$&gate_500u_v"
  set vout_500u_v = "$&vout_500u_v"

  * Decide how the load comes off the 1 uA state
  * The selector's hysteresis is a fold that no DC sweep crosses, and at light load at ff and
  * 70 C the pass leakage lifts VOUT past the selector's threshold. Where VOUT is the higher
  * supply, the selector is therefore first moved onto VOUT in a transient with the cell
  * 0.1 V low, where no other solution is near, and the sweep raises the cell back.
  if $cell_high > 0
    shell python3 $ROOT/benches/settle_nodeset.py light.raw run.sp flip.sp stage=flip
    source flip.sp
  else
    shell python3 $ROOT/benches/settle_nodeset.py light.raw run.sp light.sp stage=light
    source light.sp
  end
  quit
end

* Move the selector onto VOUT at 1 uA
* The transient's operating point takes the DC values, so each source is held at the 1 uA
* state first. Without reltol=1e-4 the step stalls at VIN as the cell falls.
if $flip = 0
  echo "buffer_range: selector moved onto VOUT with the cell 0.1 V low"
  let cell = @vbattery[dc]
  alter vscale dc = 1
  alter @vscale[pwl] = [ 0 1 1 1 ]
  alter @vbattery[pwl] = [ 0 $&cell 1 $&cell ]
  alter @vdrop[pwl] = [ 0 0 10u 0.1 ]
  option method=gear reltol=1e-4 chgtol=1e-16 trtol=1 noinit
  save allv
  tran 10u 0.2m 0.1m 20u
  if $sim_status > 0
    echo "buffer_range: selector transient or its operating point did not converge, no figures"
    quit
  end
  let last = length(time) - 1
  if time[last] < 0.199m
    echo "buffer_range: selector transient stopped early, no figures"
    quit
  end
  set cell_drop = 0.1
  set filetype=binary
  write flip.raw
  shell python3 $ROOT/benches/settle_nodeset.py flip.raw run.sp light.sp stage=light
  source light.sp
  quit
end

* Take the load off and raise the cell back
if $light = 0
  echo "buffer_range: DC sweep to zero load"
  if $?cell_drop
    alter vdrop dc = $cell_drop
  end
  save v(vin) v(gate) v(vaux) v(xselect.sense_n)
  dc vscale 1 3 0.004
  if $sim_status > 0
    echo "buffer_range: DC sweep to zero load did not converge, no figures"
    quit
  end
  if length(v(gate)) < 501
    echo "buffer_range: DC sweep to zero load stopped early, no figures"
    quit
  end
  let sense_n = v(xselect.sense_n)[500]
  let aux = v(vaux)[500]
  if sense_n > 0.1 * aux & sense_n < 0.9 * aux
    echo "buffer_range: selector undecided, no figures"
    quit
  end
  echo "buffer_range: DC sweeps converged"
  let top_gap_mv = 1e3 * (v(vin)[500] - v(gate)[500])
  echo "gate_500u_v = $gate_500u_v"
  echo "vout_500u_v = $vout_500u_v"
  echo "top_gap_mv = $&top_gap_mv"
end
.endc
.end
