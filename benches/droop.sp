kusolar load step testbench
.include ../cells/kusolar.spice

* Fit the backup cell, then light the cells
* VIN waits until the reference and bias_ok are up, because ramping both supplies
* together costs twice the timepoints at power-up.
vbattery battery 0 pwl(0 0 1m {vbat})
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 1.5m 0 1.6m {vdd})
rsupply supply vin 10
cvin vin 0 5n

* Step the load from 1 uA to 500 uA in 1 us at 9.5 ms
* The load fades out below 0.1 V so that it cannot pull a discharged VOUT below ground.
cout vout nesr 10u
resr nesr 0 20m
vstep step 0 pwl(0 1u 9.5m 1u 9.501m 500u)
bload vout 0 i = v(step) * tanh(max(v(vout), 0) / 0.05)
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

* Power up and settle at 1 uA, then step and watch 2 ms
echo "droop: VIN ramp at 1.5 ms, step at 9.5 ms"
tran 20u 11.5m uic

* Read how far VOUT still moves before the step
meas tran before_pp pp v(vout) from=8.5m to=9.5m
let before_pp_mv = 1e3 * before_pp
echo "before_pp_mv = $&before_pp_mv"

* Read the droop
meas tran vout_before avg v(vout) from=9.3m to=9.5m
meas tran vout_low min v(vout) from=9.5m to=11.5m
let droop_mv = 1e3 * (vout_before - vout_low)
echo "droop_mv = $&droop_mv"
.endc
.end
