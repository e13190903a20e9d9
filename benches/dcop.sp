* Whole-macro DC operating point

.include ../cells/kusolar.spice
.options num_threads=1 gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1

* VIN of each run
.param vinset={vdd}

* Feed the supplies
* VIN starts at the VOUT preset, so that the pass device's drain junction is
* never forward biased under uic.
vin in 0 dc {vinset} pwl(0 {min(vinset, 0.94)} 10u {vinset})
rin in vin 10
cvin vin 0 5n
vbat bat 0 dc {vbat} pwl(0 0 10u {vbat})
rbat bat vbat 10

* Load the outputs and idle the tester pins
* VOUT carries 10 uA while VIN is up. At zero load and ff, 70 C the pass
* leakage lifts VOUT to the cell's level, where the selector's hysteresis
* leaves no single DC state to solve for. The load fades out below 0.1 V and
* is off in the dark.
.param loadset=10u
bload vout 0 i = {loadset} * tanh(max(v(vout), 0) / 0.05)
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Start near the regulated output with the latch reset
.ic v(vout)={min(vinset, 0.94)} v(xdut.q)=0 v(xdut.qb)=0

.control
if $?dc_pass

  * Solve the DC operating point from the settled state, with no transient fallback
  * This pass runs as a separate ngspice process, so that a failed operating point
  * leaves only its own figures unmeasured. It reports through dc_result.cir.
  echo "dcop: DC operating point, $dc_pass"
  * A failed operating point ends this process here, so no result is written.
  save v(vout) v(xdut.vaux) @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
  strcmp not_dark "$dc_pass" "dark"
  if $not_dark = 0
    alterparam vinset=0
    alterparam loadset=0
    reset
  end
  optran 1 1 1 0 0 0
  set strict_errorhandling
  op
  unset strict_errorhandling
  echo "dcop: operating point converged"
  let bias = @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
  let vout_volts = v(vout)
  let vaux_volts = v(xdut.vaux)
  echo "* operating point result" > dc_result.cir
  echo ".control" >> dc_result.cir
  echo "set bias_$dc_pass = $&bias" >> dc_result.cir
  echo "set vout_$dc_pass = $&vout_volts" >> dc_result.cir
  echo "set vaux_$dc_pass = $&vaux_volts" >> dc_result.cir
  echo ".endc" >> dc_result.cir
  quit

else

  * Settle with VIN up
  * Only the last 0.1 ms is kept, because every net is saved for the nodesets.
  echo "dcop: settling with VIN up, no operating point taken"
  save allv @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
  tran 0.1u 50m 49.9m 100u uic
  let last = length(time) - 1
  if time[last] < 49.999m
    echo "dcop: settling stopped early, no figures"
    quit
  end
  let bias_up = @n.xdut.xref.xm1.nsg13_lv_nmos[ids][last]
  set bias_up_text = "$&bias_up"
  set filetype=binary
  write settle_up.raw
  shell python3 $ROOT/benches/settle_nodeset.py settle_up.raw run.sp settled_up.sp dc_pass=up

  * Settle in the dark
  echo "dcop: settling with VIN at zero, no operating point taken"
  alterparam vinset=0
  alterparam loadset=0
  reset
  save allv @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
  tran 1u 50m 49.9m 100u uic
  let last = length(time) - 1
  if time[last] < 49.999m
    echo "dcop: settling stopped early, no figures"
    quit
  end
  let bias_dark = @n.xdut.xref.xm1.nsg13_lv_nmos[ids][last]
  set bias_dark_text = "$&bias_dark"
  write settle_dark.raw
  shell python3 $ROOT/benches/settle_nodeset.py settle_dark.raw run.sp settled_dark.sp dc_pass=dark

  * Solve both operating points from their nodesets, each in its own process
  echo "* no operating point result" > dc_result.cir
  shell ngspice -b -o settled_up.log settled_up.sp
  shell mv dc_result.cir dc_up.cir
  echo "* no operating point result" > dc_result.cir
  shell ngspice -b -o settled_dark.log settled_dark.sp
  shell mv dc_result.cir dc_dark.cir
  source dc_up.cir
  source dc_dark.cir

  * Compare each operating point with its settled transient
  if $?bias_up
    let bias = $bias_up
    let match = 100 * (bias - $bias_up_text) / $bias_up_text
    let vout_v = $vout_up
    let vaux_v = $vaux_up
    let bias_na = 1e9 * bias
    echo "vout_v = $&vout_v"
    echo "vaux_v = $&vaux_v"
    echo "bias_na = $&bias_na"
    echo "bias_match_pct = $&match"
  else
    echo "dcop: no DC operating point with VIN up (settled_up.log)"
  end
  if $?bias_dark
    let bias = $bias_dark
    let match = 100 * (bias - $bias_dark_text) / $bias_dark_text
    let vout_dark_v = $vout_dark
    let vaux_dark_v = $vaux_dark
    let bias_dark_na = 1e9 * bias
    echo "vout_dark_v = $&vout_dark_v"
    echo "vaux_dark_v = $&vaux_dark_v"
    echo "bias_dark_na = $&bias_dark_na"
    echo "dark_bias_match_pct = $&match"
  else
    echo "dcop: no DC operating point in the dark (settled_dark.log)"
  end

end
.endc

.end
