* Test-pad current bench

* The leaf cells are placed as cells/kusolar.spice places them, with the test
* path's copy loop joined through vbreak so that the loop can be broken.
.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.include ../cells/error_amp.spice
.include ../cells/pass_stage.spice
.include ../cells/fb_divider.spice
.include ../cells/ov_clamp.spice
.include ../cells/threshold_ladder.spice
.include ../cells/comparator.spice
.include ../cells/sr_latch.spice
.include ../cells/supply_select.spice
.include ../cells/load_switch.spice
.include ../cells/test_path.spice
.options num_threads=1 gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1

* Feed the supplies
* VIN starts at the VOUT preset, so that the pass device's drain junction is
* never forward biased under uic.
vin in 0 dc {vdd} pwl(0 0.85 10u {vdd})
rin in vin 10
cvin vin 0 5n
vbat bat 0 dc {vbat} pwl(0 0 10u {vbat})
rbat bat vbat 10

* Load the outputs
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n

* Hold test high, vpad low and ipad at 0.6 V
vtest testdrv 0 dc {vbat} pwl(0 0 10u {vbat})
rtest testdrv test 1k
vpaddrv paddrv 0 0
rpad paddrv vpad 1k
vipad ipaddrv 0 0.6
ripad ipaddrv ipad 100

* Place the macro
xref vaux 0 nbias pbias bias_ok ptat_ref
xvref vaux 0 pbias vref vref_gen
xamp vin vaux 0 vref vfb nbias irep gate error_amp
xpass vin gate vout irep pass_stage
xdivider vout vfb 0 fb_divider
xclamp vout vfb vref nbias 0 ov_clamp
xladder ltop tap_connect tap_release 0 threshold_ladder
xconnect vaux 0 tap_connect vref pbias nbias set comparator
xrelease vaux 0 vref tap_release pbias nbias reset comparator
xlatch vaux 0 set reset bias_ok q qb sr_latch
xselect vout vbat vaux 0 pbias nbias bias_ok supply_select
xswitch vaux 0 vout vbat vload q qb bias_ok ready load_switch
xtest vaux 0 test vout vpad nbias ipad ltop copy copy_sense test_path

* Break the copy loop at the amplifier's sense input
* vbreak carries the series injection and ibreak the shunt one, for the
* double-injection return ratio. Both are zero except in the ac runs.
vbreak copy_sense copy dc 0 ac 0
ibreak 0 copy dc 0 ac 0

* Start below the regulated output with the latch reset
* From a preset above it, VOUT at zero load sinks back only through the divider and was
* still 41 mV high after 10 ms at tt, where the operating point then failed. From below,
* the regulator charges VOUT to its settled value within the power-up.
.ic v(vout)=0.85 v(q)=0 v(qb)=0

.control
if $?settled

  * Solve the DC operating point from the settled nodesets, with no transient fallback
  echo "testpad: DC operating point from the settled state"
  * A failed operating point ends ngspice here, so no figure follows it.
  optran 1 1 1 0 0 0
  set strict_errorhandling
  op
  unset strict_errorhandling
  echo "testpad: operating point converged"

  * Inject in series, then in shunt
  save v(copy) v(copy_sense) i(vbreak)
  alter vbreak ac = 1
  ac dec 20 1 100meg
  let return_v = -v(copy) / v(copy_sense)
  alter vbreak ac = 0
  alter ibreak ac = 1
  ac dec 20 1 100meg
  let into_loop = -i(vbreak)
  let return_i = (1 - into_loop) / into_loop
  let ret = (ac1.return_v * return_i - 1) / (ac1.return_v + return_i + 2)
  let ret_db = db(ret)
  let ret_phase = 180 / pi * cph(ret)
  let ret_phase = ret_phase - 360 * floor((ret_phase[0] + 180) / 360)
  let loop_gain_db = ret_db[0]
  echo "loop_gain_db = $&loop_gain_db"
  if loop_gain_db <= 0
    echo "testpad: loop gain below one at 1 Hz, no crossover and no phase margin"
    quit
  end
  meas ac crossover when ret_db = 0 fall=1
  meas ac phase_at_ugf find ret_phase at=crossover
  let ugf_hz = crossover
  echo "loop_ugf_hz = $&ugf_hz"
  if phase_at_ugf > 0
    echo "testpad: phase above zero at the crossover, no phase margin"
  else
    let loop_pm_deg = 180 + phase_at_ugf
    echo "loop_pm_deg = $&loop_pm_deg"
  end

else

  * Settle the pad current from a power-up
  * Only the last 0.1 ms is kept, because every net is saved for the nodesets.
  echo "testpad: power-up with test high, no operating point taken"
  save allv i(vipad) @n.xref.xm1.nsg13_lv_nmos[ids]
  tran 0.1u 10m 9.9m 20u uic
  let last = length(time) - 1
  if time[last] < 9.999m
    echo "testpad: transient stopped early, no figures"
    quit
  end
  meas tran ipad_a avg i(vipad) from=9.9m to=10m
  meas tran bias_a avg @n.xref.xm1.nsg13_lv_nmos[ids] from=9.9m to=10m
  let ipad_na = -ipad_a*1e9
  let bias_na = bias_a*1e9
  let error_pct = 100*(ipad_na/100 - bias_na)/bias_na
  echo "ipad_na = $&ipad_na"
  echo "bias_na = $&bias_na"
  echo "error_pct = $&error_pct"

  * Rerun the deck with every net set to its settled value
  * Newton from the zero state fails for the whole macro (see the design notes),
  * so the second pass starts the DC solution from the settled transient.
  set filetype=binary
  write settle.raw
  shell python3 $ROOT/benches/settle_nodeset.py settle.raw run.sp settled.sp
  set settled
  source settled.sp

end
.endc

.end
