* Reference start-up bench

.include ../cells/kusolar.spice
.options num_threads=1 gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1

* VOUT preset of each run
.param voutpre=0

* Feed VIN up first and the cell ramping from zero
vin in 0 {vdd}
rin in vin 10
cvin vin 0 5n
vbat bat 0 dc {vbat} pwl(0 0 10u {vbat})
rbat bat vbat 10
ecell cell 0 vol={vbat}
esupply supplyref 0 vol={vdd}

* Load the outputs and idle the tester pins
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Hold nbias at zero while the zero-current state settles
* rhold is 1e18 ohm in every other run and leaks under 1e-19 A there.
vhold hold 0 0
rhold xdut.nbias hold 1e18

* Start the ramps in the wrong state
* Latch set, driven selector pair on, vout switch on. The ramps use uic.
.ic v(vout)={voutpre} v(xdut.q)={vbat} v(xdut.qb)=0
+ v(xdut.xselect.gate_out)=0 v(xdut.xselect.gate_bat)=0
+ v(xdut.xswitch.gate_out)=0 v(xdut.xswitch.gate_bat)={vbat}

.control
if $?zero_pass

  * Solve the DC operating point from the settled zero-current state
  * This pass runs as a separate ngspice process, so that a failed operating
  * point leaves only this run without figures. It reports through zero_result.cir.
  echo "refstart: DC operating point from the zero-current state ($zero_pass)"
  save @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
  * A failed operating point ends this process here, so no result is written.
  optran 1 1 1 0 0 0
  set strict_errorhandling
  op
  unset strict_errorhandling
  echo "refstart: operating point converged"
  let bias_zero = @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
  echo "* zero-state result" > zero_result.cir
  echo ".control" >> zero_result.cir
  echo "set $zero_pass = $&bias_zero" >> zero_result.cir
  echo ".endc" >> zero_result.cir
  quit

else

  * Ramp the cell with VIN up and vout at zero
  echo "refstart: cell ramp with VIN up, vout at zero"
  save v(cell) v(supplyref) v(vbat) v(vout) v(vload) v(ready) v(xdut.bias_ok) @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
  tran 1u 1.2m 0 5u uic
  let last = length(time) - 1
  if time[last] < 1.199m
    echo "refstart: first ramp stopped early, no figures"
    quit
  end
  let cell_volts = v(cell)[0]
  set cell_text = "$&cell_volts"
  let supply_volts = v(supplyref)[0]
  set supply_text = "$&supply_volts"

  * Time the bias and check ready and vload
  * READY and VLOAD are judged only while VOUT is below the connect level,
  * because with VIN up the fast corner may connect within the run.
  meas tran bias_final avg @n.xdut.xref.xm1.nsg13_lv_nmos[ids] from=1.1m to=1.2m
  set bias_final_text = "$&bias_final"
  let bias_90 = 0.9*bias_final
  meas tran t90 when @n.xdut.xref.xm1.nsg13_lv_nmos[ids]=$&bias_90 rise=1
  let below_connect = v(vout) lt 0.7
  let ready_below = v(ready) * below_connect
  meas tran ready_max max ready_below from=0 to=1.2m
  let load_gap = abs(v(vload) - v(vbat)) * below_connect
  meas tran gap_max max load_gap from=20u to=1.2m
  let t90_ms = t90*1e3
  let safe_start = 0
  if ready_max < 0.3 & gap_max < 0.1
    let safe_start = 1
  end
  echo "t90_ms = $&t90_ms"
  echo "safe_start = $&safe_start"

  * Ramp the cell again in the dark with vout preset to 0.4 V
  echo "refstart: cell ramp in the dark, vout preset to 0.4 V"
  alterparam voutpre=0.4
  reset
  alter vin dc = 0
  alter @vbat[pwl] = [ 0 0 10u $cell_text ]
  tran 1u 1.2m 0 5u uic
  let last = length(time) - 1
  if time[last] < 1.199m
    echo "refstart: second ramp stopped early, no figures"
    quit
  end
  meas tran preset_ready_max max v(ready) from=0 to=1.2m
  let preset_safe = 0
  if preset_ready_max < 0.3
    let preset_safe = 1
  end
  echo "preset_safe = $&preset_safe"

  * Settle the zero-current state with VIN up
  * nbias is held at zero, so pbias sits at VAUX and VREF at zero. VOUT
  * starts near its regulated value, which the unbiased regulator keeps
  * for the whole run.
  echo "refstart: zero-current state with VIN up, nbias held at zero"
  alterparam voutpre=0.94
  reset
  alter rhold = 1
  alter @vbat[pwl] = [ 0 $cell_text 10u $cell_text ]
  save allv
  tran 1u 2m 1.99m 20u uic
  set filetype=binary
  write zero_up.raw
  echo "* no zero-state result" > zero_result.cir
  shell python3 $ROOT/benches/settle_nodeset.py zero_up.raw run.sp zero_up.sp zero_pass=zero_up
  shell ngspice -b -o zero_up.log zero_up.sp
  shell mv zero_result.cir zero_up.cir

  * Settle the zero-current state in the dark
  echo "refstart: zero-current state with VIN at zero, nbias held at zero"
  alterparam voutpre=0
  reset
  alter rhold = 1
  alter vin dc = 0
  alter @vbat[pwl] = [ 0 $cell_text 10u $cell_text ]
  save allv
  tran 1u 2m 1.99m 20u uic
  set filetype=binary
  write zero_dark.raw
  echo "* no zero-state result" > zero_result.cir
  shell python3 $ROOT/benches/settle_nodeset.py zero_dark.raw run.sp zero_dark.sp zero_pass=zero_dark
  shell ngspice -b -o zero_dark.log zero_dark.sp
  shell mv zero_result.cir zero_dark.cir

  * Compare both zero-state solutions with the settled bias
  source zero_up.cir
  source zero_dark.cir
  if $?zero_up
    let op_ratio = $zero_up / $bias_final_text
    echo "op_ratio = $&op_ratio"
  else
    echo "refstart: no DC operating point from the zero-current state with VIN up (zero_up.log)"
  end
  if $?zero_dark
    let dark_op_ratio = $zero_dark / $bias_final_text
    echo "dark_op_ratio = $&dark_op_ratio"
  else
    echo "refstart: no DC operating point from the zero-current state in the dark (zero_dark.log)"
  end

end
.endc

.end
