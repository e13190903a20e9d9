kusolar tester threshold recovery testbench
.include ../cells/kusolar.spice

* Fit the backup cell, then light the cells
* VIN waits until the reference and bias_ok are up, because ramping both supplies
* together costs twice the timepoints at power-up.
vbattery battery 0 pwl(0 0 1m {vbat})
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 1.5m 0 1.6m {vdd})

* Cut the harvest at 55 ms
* The source resistance rises smoothly to about 1 Tohm over 0.5 ms, so that
* VIN floats like a dark cell instead of pulling VOUT down through the pass
* device, and the solver sees no step.
vcut cut 0 pwl(0 0 55m 0 55.5m 1)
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
vfast fast 0 pwl(0 0 55.5m 0 55.501m 1)
bload vout 0 i = tanh(max(v(vout), 0) / 50m) * (10u
+ + v(fast) * 490u * 0.5 * (1 + tanh((v(vout) - 1.1 * v(xdut.vref)) / 5m)))

* Drive the tester pins
* VPAD crosses each threshold at 50 mV/ms, the rate of the 500 uA discharge,
* so that comparator delay and ladder lag affect the release readings alike.
vtestdrive testdrive 0 pwl(0 0 67m 0 67.01m {vbat})
rtest testdrive test 1k
vpaddrive paddrive 0 pwl(0 0 67.5m 0 68.5m 0.6 75.5m 0.95 76.5m 0.75 81.5m 0.5)
rpad paddrive vpad 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(ready) v(vpad)

* Power up, settle, discharge, then sweep VPAD with TEST high
* VOUT needs about 45 ms to settle at ss, 0 C and VIN 1.1 V for a high sample.
echo "tester: power-up and 500 uA discharge, then VPAD sweep with TEST high"
tran 100u 82m uic

* Read the regulated value and its drift
meas tran vreg avg v(vout) from=50m to=55m
meas tran vreg_start find v(vout) at=50m
meas tran vreg_end find v(vout) at=55m
let vreg_drift_mv = 1e3 * (vreg_end - vreg_start)
echo "vreg_v = $&vreg"
echo "vreg_drift_mv = $&vreg_drift_mv"

* Read the normal thresholds
meas tran vconnect find v(vout) when v(ready)=0.5 rise=1 from=1.5m to=55m
meas tran vrelease find v(vout) when v(ready)=0.5 fall=1 from=55m to=67m
let connect_ratio = vconnect / vreg
let release_ratio = vrelease / vreg
echo "connect_ratio = $&connect_ratio"
echo "release_ratio = $&release_ratio"

* Read the thresholds from the pad
meas tran pad_connect find v(vpad) when v(ready)=0.5 rise=1 from=67m
meas tran pad_release find v(vpad) when v(ready)=0.5 fall=1 from=76m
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
