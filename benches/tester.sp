kusolar tester threshold recovery testbench
.include ../cells/kusolar.spice

* Wait for VOUT to settle
* At VIN 1.1 V and ss, 0 C the regulator starts slowly and a high sample settles within
* 20 mV of dropout, which takes about 45 ms after VIN reaches 1.1 V. At 1.2 V and above
* one sample at ff, 70 C still moved 1.2 mV from 23.5 to 28.5 ms, so the window starts at
* 33.5 ms there.
.param settled={vdd < 1.15 ? 58.5m : 33.5m}
.param cut_time={settled + 5m}
.param test_time={cut_time + 12m}
.csparam window_start = {settled}
.csparam window_end = {cut_time}
.csparam sweep_start = {test_time}
.csparam sweep_top = {test_time + 9m}
.csparam finish = {test_time + 15m}

* Light the cells with the backup cell fitted
* VIN rises from 0.6 V at 50 mV/ms, the rate of the 500 uA discharge, so that VOUT
* follows it through the connect level wherever the regulator already works in dropout
* there (ff, 70 C). Elsewhere the regulator starts near 1 V and charges VOUT through the
* connect level at its own rate.
vbattery battery 0 {vbat}
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 0.1m 0.6 10.1m 1.1 11.1m {vdd})

* Cut the harvest
* The source resistance rises smoothly to about 1 Tohm over 0.5 ms, so that
* VIN floats like a dark cell instead of pulling VOUT down through the pass
* device, and the solver sees no step.
vcut cut 0 pwl(0 0 {cut_time} 0 {cut_time + 0.5m} 1)
rharvest supply vin r = {10*exp(25*v(cut))}

* Hold VIN on the cell capacitance
* 5 nF stands in for the two 10 nF cell junctions in series. Without it the
* floating VIN node stalls the solver once the harvest is cut.
cvin vin 0 5n

* Load the outputs
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n

* Draw 10 uA, then discharge at 500 uA down to 1.1 VREF
* The load fades out below 0.1 V so that it cannot pull VOUT below ground.
vfast fast 0 pwl(0 0 {cut_time + 0.5m} 0 {cut_time + 0.501m} 1)
bload vout 0 i = tanh(max(v(vout), 0) / 50m) * (10u
+ + v(fast) * 490u * 0.5 * (1 + tanh((v(vout) - 1.1 * v(xdut.vref)) / 5m)))

* Drive the tester pins
* VPAD crosses each threshold at 50 mV/ms, the rate of the 500 uA discharge,
* so that comparator delay and ladder lag affect the release readings alike.
vtestdrive testdrive 0 pwl(0 0 {test_time} 0 {test_time + 10u} {vbat})
rtest testdrive test 1k
vpaddrive paddrive 0 pwl(0 0 {test_time + 0.5m} 0 {test_time + 1.5m} 0.6 {test_time + 8.5m} 0.95
+ {test_time + 9.5m} 0.75 {test_time + 14.5m} 0.5)
rpad paddrive vpad 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar
.include $ROOT/benches/dark_start.inc

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(ready) v(vpad) v(xdut.bias_ok) v(xdut.q)

* Start from the dark state, settle, discharge, then sweep VPAD with TEST high
echo "tester: VIN up from the dark start and 500 uA discharge, then VPAD sweep with TEST high"
* The step is held to 30 us. At 50 us three runs in ten at ff, 70 C stopped with
* 'timestep too small' where VOUT crosses VBAT or at the release. A failed operating
* point ends ngspice here, and a stopped run gives no figures.
optran 1 1 1 0 0 0
set strict_errorhandling
tran 30u $&finish
unset strict_errorhandling
let last = length(time) - 1
let stop_time = $&finish
if time[last] lt 0.9999 * stop_time
  echo "tester: run stopped early, no figures"
  quit
end
echo "tester: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "tester: dark start in the wrong state, no figures"
  quit
end

* Read the regulated value and how far it still moves in the window
meas tran vreg avg v(vout) from=$&window_start to=$&window_end
meas tran vreg_pp pp v(vout) from=$&window_start to=$&window_end
let vreg_window_pp_mv = 1e3 * vreg_pp
echo "vreg_v = $&vreg"
echo "vreg_window_pp_mv = $&vreg_window_pp_mv"

* Read the normal thresholds
meas tran vconnect find v(vout) when v(ready)=0.5 rise=1 from=0 to=$&window_end
meas tran vrelease find v(vout) when v(ready)=0.5 fall=1 from=$&window_end to=$&sweep_start
let connect_ratio = vconnect / vreg
let release_ratio = vrelease / vreg
echo "connect_ratio = $&connect_ratio"
echo "release_ratio = $&release_ratio"

* Read the thresholds from the pad
meas tran pad_connect find v(vpad) when v(ready)=0.5 rise=1 from=$&sweep_start to=$&sweep_top
meas tran pad_release find v(vpad) when v(ready)=0.5 fall=1 from=$&sweep_top
let pad_connect_ratio = pad_connect / vreg
let pad_release_ratio = pad_release / vreg
echo "pad_connect_ratio = $&pad_connect_ratio"
echo "pad_release_ratio = $&pad_release_ratio"

* Compare, and keep the larger error
let connect_error = 100 * abs(pad_connect_ratio - connect_ratio) / connect_ratio
let release_error = 100 * abs(pad_release_ratio - release_ratio) / release_ratio
let ratio_error_pct = max(connect_error, release_error)
echo "connect_error_pct = $&connect_error"
echo "release_error_pct = $&release_error"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
