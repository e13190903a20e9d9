kusolar line regulation testbench
.include ../cells/kusolar.spice

* Fit the backup cell, then light the cells
* VIN waits until the reference and bias_ok are up, because ramping both supplies
* together costs twice the timepoints at power-up.
vbattery battery 0 pwl(0 0 1m {vbat})
rbattery battery vbat 10

* Hold VIN at 1.1 V until VOUT has settled, then ramp it slowly to 1.8 V, through 10 ohm
* At ss and 0 C the regulator needs about 45 ms to settle at 1.1 V.
vsupply supply 0 pwl(0 0 1.5m 0 1.6m 1.1 50m 1.1 60m 1.8)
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

* Compare VOUT over the ramp and at both ends of the supply range
echo "line: VIN 1.1 V to 50 ms, ramp to 1.8 V by 60 ms, hold to 65 ms"
tran 50u 65m uic
meas tran vout_low_vin avg v(vout) from=45m to=50m
meas tran vout_high_vin avg v(vout) from=60m to=65m
meas tran vout_max max v(vout) from=45m to=65m
meas tran vout_min min v(vout) from=45m to=65m
let dvout_mv = 1e3 * (vout_max - vout_min)
echo "dvout_mv = $&dvout_mv"
.endc
.end
