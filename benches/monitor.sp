kusolar monitor thresholds testbench
.include ../cells/kusolar.spice

* Select the slow discharge
* With lag at 1 the run goes on after the fast release: the cells are lit again and cut
* once more for a slow discharge through the release level.
.param lag=0
.csparam lag_run = {lag}

* Fit the backup cell, then light the cells
* VIN waits until the reference and bias_ok are up, because ramping both supplies
* together costs twice the timepoints at power-up.
vbattery battery 0 pwl(0 0 1m {vbat})
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 1.5m 0 1.6m {vdd})

* Cut the harvest at 55 ms, then light it again at 67 ms and cut it at 80 ms
* The source resistance rises smoothly to about 1 Tohm over 0.5 ms, so that
* VIN floats like a dark cell instead of pulling VOUT down through the pass
* device, and the solver sees no step.
vcut cut 0 pwl(0 0 55m 0 55.5m 1 67m 1 67.5m 0 80m 0 80.5m 1)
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
vfast fast 0 pwl(0 0 55.5m 0 55.501m 1 67m 1 67.001m 0)
vslow slow 0 pwl(0 0 80.5m 0 80.501m 1)
bload vout 0 i = tanh(max(v(vout), 0) / 50m) * (10u
+ + v(fast) * 490u * 0.5 * (1 + tanh((v(vout) - 1.1 * v(xdut.vref)) / 5m))
+ + v(slow) * (10u + 480u * 0.5 * (1 + tanh((v(vout) - 1.26 * v(xdut.vref)) / 5m))))

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(ready)

* Power up through the connect level, settle at 10 uA and discharge at 500 uA
* VOUT needs about 45 ms to settle at ss, 0 C and VIN 1.1 V for a high sample.
let finish = 67m + lag_run * 43m
if lag_run > 0.5
  echo "monitor: power-up, 500 uA discharge, recharge and slow discharge"
else
  echo "monitor: power-up and 500 uA discharge"
end
tran 100u $&finish uic

* Read the regulated value and its drift
meas tran vreg avg v(vout) from=50m to=55m
meas tran vreg_start find v(vout) at=50m
meas tran vreg_end find v(vout) at=55m
let vreg_drift_mv = 1e3 * (vreg_end - vreg_start)
echo "vreg_v = $&vreg"
echo "vreg_drift_mv = $&vreg_drift_mv"

* Read the connect level on the rise and the release level on the fast discharge
meas tran vconnect find v(vout) when v(ready)=0.5 rise=1 from=1.5m to=55m
meas tran vrelease find v(vout) when v(ready)=0.5 fall=1 from=55m to=67m
let connect_ratio = vconnect / vreg
let release_ratio = vrelease / vreg
echo "connect_ratio = $&connect_ratio"
echo "release_ratio = $&release_ratio"

* Read the release level on the slow discharge
if lag_run > 0.5
  meas tran vreconnect find v(vout) when v(ready)=0.5 rise=1 from=67m to=80m
  meas tran vrelease_slow find v(vout) when v(ready)=0.5 fall=1 from=80m
  let release_slow_ratio = vrelease_slow / vreg
  let release_lag_pct = 100 * (release_slow_ratio - release_ratio) / release_slow_ratio
  echo "release_slow_ratio = $&release_slow_ratio"
  echo "release_lag_pct = $&release_lag_pct"
end
.endc
.end
