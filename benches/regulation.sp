kusolar regulation testbench
.include ../cells/kusolar.spice

* Fit the backup cell, then light the cells
* VIN waits until the reference and bias_ok are up, because ramping both supplies
* together costs twice the timepoints at power-up.
vbattery battery 0 pwl(0 0 1m {vbat})
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 1.5m 0 1.6m {vdd})
rsupply supply vin 10
cvin vin 0 5n

* Load VOUT with 10 uA
* The load fades out below 0.1 V so that it cannot pull a discharged VOUT below ground.
cout vout nesr 10u
resr nesr 0 20m
bload vout 0 i = 10u * tanh(max(v(vout), 0) / 0.05)
cload vload 0 10n

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout)

* Power up and hold 10 uA until VOUT has settled
* At ss, 0 C and VIN 1.1 V a high sample needs about 45 ms, because the regulator starts
* slowly there and settles slowly within 20 mV of dropout.
echo "regulation: power-up at 10 uA, window 50 to 55 ms"
tran 100u 55m uic

* Read VOUT and its drift over the window
meas tran vout_v avg v(vout) from=50m to=55m
meas tran vout_start find v(vout) at=50m
meas tran vout_end find v(vout) at=55m
let vout_drift_mv = 1e3 * (vout_end - vout_start)
echo "vout_drift_mv = $&vout_drift_mv"
.endc
.end
