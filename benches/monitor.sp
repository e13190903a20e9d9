kusolar monitor thresholds testbench
.include ../cells/kusolar.spice

* Select the slow discharge
* With lag at 1 the run goes on after the fast release: the cells are lit again and cut
* once more for a slow discharge through the release level.
.param lag=0
.csparam lag_run = {lag}

* Wait for VOUT to settle
* At VIN 1.1 V and ss, 0 C the regulator starts slowly and a high sample settles within
* 20 mV of dropout, which takes about 45 ms after VIN reaches 1.1 V. At 1.2 V and above
* one sample at ff, 70 C still moved 1.2 mV from 23.5 to 28.5 ms, so the window starts at
* 33.5 ms there.
.param settled={vdd < 1.15 ? 58.5m : 33.5m}
.param cut_time={settled + 5m}
.csparam window_start = {settled}
.csparam window_end = {cut_time}
.csparam finish_fast = {cut_time + 12m}

* Light the cells with the backup cell fitted
* VIN rises from 0.6 V at 50 mV/ms, the rate of the 500 uA discharge, so that VOUT
* follows it through the connect level wherever the regulator already works in dropout
* there (ff, 70 C). Elsewhere the regulator starts near 1 V and charges VOUT through the
* connect level at its own rate.
vbattery battery 0 {vbat}
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 0.1m 0.6 10.1m 1.1 11.1m {vdd})

* Cut the harvest, light it again 12 ms later and cut it once more 13 ms after that
* The source resistance rises smoothly to about 1 Tohm over 0.5 ms, so that
* VIN floats like a dark cell instead of pulling VOUT down through the pass
* device, and the solver sees no step.
vcut cut 0 pwl(0 0 {cut_time} 0 {cut_time + 0.5m} 1 {cut_time + 12m} 1 {cut_time + 12.5m} 0 {cut_time + 25m} 0 {cut_time + 25.5m} 1)
rharvest supply vin r = {10*exp(25*v(cut))}

* Hold VIN on the cell capacitance
* 5 nF stands in for the two 10 nF cell junctions in series. Without it the
* floating VIN node stalls the solver once the harvest is cut.
cvin vin 0 5n

* Load the outputs
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n

* Draw 10 uA, then discharge fast, then slowly
* The fast discharge is 500 uA down to 1.1 VREF, below the release level, and 10 uA
* below that. The slow one is 500 uA down to 1.26 VREF, 5 percent above the release
* level, and 20 uA (2 mV/ms) below, so that the release level is reached slowly at
* every corner. The load fades out below 0.1 V so that it cannot pull VOUT below ground.
vfast fast 0 pwl(0 0 {cut_time + 0.5m} 0 {cut_time + 0.501m} 1 {cut_time + 12m} 1 {cut_time + 12.001m} 0)
vslow slow 0 pwl(0 0 {cut_time + 25.5m} 0 {cut_time + 25.501m} 1)
bload vout 0 i = tanh(max(v(vout), 0) / 50m) * (10u
+ + v(fast) * 490u * 0.5 * (1 + tanh((v(vout) - 1.1 * v(xdut.vref)) / 5m))
+ + v(slow) * (10u + 480u * 0.5 * (1 + tanh((v(vout) - 1.26 * v(xdut.vref)) / 5m))))

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar
.include $ROOT/benches/dark_start.inc

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(ready) v(xdut.bias_ok) v(xdut.q)

* Start from the dark state, rise through the connect level, settle and discharge
let finish = finish_fast + lag_run * 43m
if lag_run > 0.5
  echo "monitor: VIN up from the dark start, 500 uA discharge, recharge and slow discharge"
else
  echo "monitor: VIN up from the dark start and 500 uA discharge"
end
* The step is held to 20 us, and to 10 us with the slow discharge. Longer steps stopped
* runs with 'timestep too small' where VOUT crosses VBAT (ff, 70 C) or at the slow release
* (ss, 0 C). A failed operating point ends ngspice here, and a stopped run gives no figures.
let step = 20u - lag_run * 10u
optran 1 1 1 0 0 0
set strict_errorhandling
tran $&step $&finish
unset strict_errorhandling
let last = length(time) - 1
let stop_time = finish
if time[last] lt 0.9999 * stop_time
  echo "monitor: run stopped early, no figures"
  quit
end
echo "monitor: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "monitor: dark start in the wrong state, no figures"
  quit
end

* Read the regulated value and how far it still moves in the window
meas tran vreg avg v(vout) from=$&window_start to=$&window_end
meas tran vreg_pp pp v(vout) from=$&window_start to=$&window_end
let vreg_window_pp_mv = 1e3 * vreg_pp
echo "vreg_v = $&vreg"
echo "vreg_window_pp_mv = $&vreg_window_pp_mv"

* Read the connect level on the rise and the release level on the fast discharge
meas tran vconnect find v(vout) when v(ready)=0.5 rise=1 from=0 to=$&window_end
meas tran vrelease find v(vout) when v(ready)=0.5 fall=1 from=$&window_end to=$&finish_fast
let connect_ratio = vconnect / vreg
let release_ratio = vrelease / vreg
echo "connect_ratio = $&connect_ratio"
echo "release_ratio = $&release_ratio"

* Read the release level on the slow discharge
if lag_run > 0.5
  let slow_start = finish_fast + 13m
  meas tran vreconnect find v(vout) when v(ready)=0.5 rise=1 from=$&finish_fast to=$&slow_start
  meas tran vrelease_slow find v(vout) when v(ready)=0.5 fall=1 from=$&slow_start
  let release_slow_ratio = vrelease_slow / vreg
  let release_lag_pct = 100 * (release_slow_ratio - release_ratio) / release_slow_ratio
  echo "release_slow_ratio = $&release_slow_ratio"
  echo "release_lag_pct = $&release_lag_pct"
end
.endc
.end
