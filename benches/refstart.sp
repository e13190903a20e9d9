* Reference start-up bench

.include ../cells/kusolar.spice
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1

* VOUT preset of the second ramp
.param voutpre=0

* Supplies, VIN up first and the cell ramping from zero
vin in 0 {vdd}
rin in vin 10
cvin vin 0 5n
vbat bat 0 dc {vbat} pwl(0 0 10u {vbat})
rbat bat vbat 10
* cell and VIN voltages for the control lines
ecell cell 0 vol={vbat}
esupply supplyref 0 vol={vdd}

* Output capacitor, load node and idle tester pins
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Zero-current state of the reference for the operating point
.nodeset v(xdut.nbias)=0 v(xdut.pbias)={vbat} v(xdut.xref.ptat)=0 v(xdut.vref)=0 v(xdut.xvref.diode)=0

* Wrong state for the ramps: latch set, driven selector pair on, vout switch on
* The ramps use uic. An operating point with these nodes held would feed the
* dead vaux through them before the cell ramps.
.ic v(vout)={voutpre} v(xdut.q)={vbat} v(xdut.qb)=0
+ v(xdut.xselect.gate_out)=0 v(xdut.xselect.gate_bat)=0
+ v(xdut.xswitch.gate_out)=0 v(xdut.xswitch.gate_bat)={vbat}

.control
save v(cell) v(supplyref)

* Read the cell and VIN voltages from an operating point with the cell still off
op
let cell_volts = v(cell)
set cell_text = "$&cell_volts"
let supply_volts = v(supplyref)
set supply_text = "$&supply_volts"

* Solve the operating point from the zero-current state
* A PWL source keeps its time-zero value in an operating point, so hold it at the cell voltage.
echo "refstart: operating point from the zero-current state"
reset
save v(bat) v(vbat) v(vout) v(vload) v(ready) v(xdut.bias_ok) @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
alter @vbat[pwl] = [ 0 $cell_text 10u $cell_text ]
op
let bias_op = @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
set bias_op_text = "$&bias_op"

* Solve it again in the dark, with VIN at zero
echo "refstart: operating point from the zero-current state, VIN at zero"
reset
save @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
alter @vbat[pwl] = [ 0 $cell_text 10u $cell_text ]
alter vin dc = 0
op
let bias_dark = @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
set bias_dark_text = "$&bias_dark"

* Ramp the cell with VIN up and vout at zero
echo "refstart: cell ramp with VIN up, vout at zero"
reset
save v(bat) v(vbat) v(vout) v(vload) v(ready) v(xdut.bias_ok) @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
alter vin dc = $supply_text
alter @vbat[pwl] = [ 0 0 10u $cell_text ]
tran 1u 1.2m uic
let last = length(time) - 1
if time[last] < 1.199m
  echo "refstart: first ramp stopped early, no figures"
  quit
end

* Time the bias and check ready and vload
meas tran bias_final avg @n.xdut.xref.xm1.nsg13_lv_nmos[ids] from=1.1m to=1.2m
let bias_90 = 0.9*bias_final
meas tran t90 when @n.xdut.xref.xm1.nsg13_lv_nmos[ids]=$&bias_90 rise=1
* judge READY and VLOAD only while VOUT is below the connect level, since with VIN up
* the regulator may charge VOUT through it within the run at the fast corner
let below_connect = v(vout) lt 0.7
let ready_below = v(ready) * below_connect
meas tran ready_max max ready_below from=0 to=1.2m
let load_gap = abs(v(vload) - v(vbat)) * below_connect
meas tran gap_max max load_gap from=20u to=1.2m
meas tran ok_time when v(xdut.bias_ok)=0.5 rise=1
let t90_ms = t90*1e3
let safe_start = 0
if ready_max < 0.3 & gap_max < 0.1
  let safe_start = 1
end
let op_ratio = $bias_op_text / bias_final
let dark_op_ratio = $bias_dark_text / bias_final
echo "t90_ms = $&t90_ms"
echo "safe_start = $&safe_start"
echo "op_ratio = $&op_ratio"
echo "dark_op_ratio = $&dark_op_ratio"

* Ramp the cell again in the dark with vout preset to 0.4 V
echo "refstart: cell ramp in the dark, vout preset to 0.4 V"
alterparam voutpre=0.4
reset
alter vin dc = 0
alter @vbat[pwl] = [ 0 0 10u $cell_text ]
tran 1u 1.2m uic
let last = length(time) - 1
if time[last] < 1.199m
  echo "refstart: second ramp stopped early, no figures"
  quit
end
meas tran preset_vout find v(vout) at=1u
meas tran preset_ready_max max v(ready) from=0 to=1.2m
meas tran preset_ok_time when v(xdut.bias_ok)=0.5 rise=1
let preset_safe = 0
if preset_ready_max < 0.3
  let preset_safe = 1
end
echo "preset_safe = $&preset_safe"
.endc

.end
