* Feedback divider response

.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.include ../cells/supply_select.spice
.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.options num_threads=1 gmin=1e-15 abstol=1e-14

.param vdd=1.2 vbat=1.0 iload=5e-4

* Walk the bench through its states
* vscale drives the DC sweep. VIN rises from 0 to 1 and the load goes from 1 uA to
* loadlevel from 1 to 2. Its DC value is the last state, and a transient holds it at zero
* with VIN off.
.func part(x) {min(max(x, 0), 1)}
.func blend(low, high, x) {low * (1 - part(x)) * (1 - part(x)) + high * part(x) * part(x)}
vscale scale 0 dc 2 pwl(0 0 1 0)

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

* Build the regulator, loop closed
* The divider is loaded by the amplifier and the clamp exactly as in use.
xamp vin vaux 0 vref vfb nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfb vref nbias 0 ov_clamp

* Excite VOUT from the load side
iprobe vout 0 dc 0 ac 1

* Load the output
* vcharge reads the current still charging the capacitor, which a true DC operating point
* holds at zero.
cout vout ncharge 10u
vcharge ncharge nesr 0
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
  echo "divider_ac: stage $stage"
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
  echo "divider_ac: cell up with VIN off, no operating point taken"
  option method=gear chgtol=1e-16 trtol=1
  save allv
  tran 10u 1m 0.9m 20u uic
  let last = length(time) - 1
  if time[last] < 0.999m
    echo "divider_ac: cell-up transient stopped early, no figures"
    quit
  end
  if v(bias_ok)[last] < 0.5
    echo "divider_ac: reference still off after the cell-up transient, no figures"
    quit
  end
  set filetype=binary
  write cell_up.raw
  shell python3 $ROOT/benches/settle_nodeset.py cell_up.raw run.sp cell_up.sp stage=cell_up
  source cell_up.sp
  quit
end

* Raise VIN, then the load to 500 uA, where the crossover is highest
if $cell_up = 0
  echo "divider_ac: DC sweep of VIN and the load to 500 uA"
  save allv
  * The regulator turns on regeneratively near VIN 0.5 V, and a step of 0.001 there
  * loses the solution, so the sweep steps by 0.0002 throughout.
  dc vscale 0 2 0.0002
  if $sim_status > 0
    echo "divider_ac: DC sweep did not converge, no figures"
    quit
  end
  if length(v(vout)) < 10001
    echo "divider_ac: DC sweep stopped early, no figures"
    quit
  end
  set filetype=binary
  write swept.raw
  shell python3 $ROOT/benches/settle_nodeset.py swept.raw run.sp swept.sp stage=swept
  source swept.sp
  quit
end

* Solve the operating point at 500 uA from the last sweep point
* A failed operating point ends ngspice here, so no figure follows it.
if $swept = 0
  echo "divider_ac: operating point at 500 uA"
  save v(vout) v(vfb) v(bias_ok) v(vaux) v(xselect.sense_n) v(loadlevel) i(vcharge)
  set strict_errorhandling
  op
  unset strict_errorhandling
  if $sim_status > 0
    echo "divider_ac: operating point did not converge, no figures"
    quit
  end
  if v(bias_ok) < 0.5
    echo "divider_ac: operating point converged with the reference off, no figures"
    quit
  end
  let sense_n = v(xselect.sense_n)
  let aux = v(vaux)
  if sense_n > 0.1 * aux & sense_n < 0.9 * aux
    echo "divider_ac: selector undecided, no figures"
    quit
  end
  echo "divider_ac: operating point converged"
  let ratio = v(vfb) / v(vout)
  echo "ratio = $&ratio"
  let charge_na = 1e9 * abs(i(vcharge))
  echo "charge_na = $&charge_na"
  let charging = charge_na gt 0.05e9 * v(loadlevel)
  set charging = "$&charging"

  * Read the phase at 40 krad/s
  echo "divider_ac: AC analysis"
  ac dec 50 1 1meg
  let phase = 180 / pi * cph(v(vfb) / v(vout))
  meas ac phase_40k find phase at=6366.2
  if $charging > 0
    echo "divider_ac: output still charging at the operating point, no phase"
  else
    let phase_deg = phase_40k
    echo "phase_deg = $&phase_deg"
  end
end
.endc
.end
