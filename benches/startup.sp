kusolar start-up testbench
.include ../cells/kusolar.spice

* Fit the backup cell first, so that the reference is running
vbattery battery 0 pwl(0 0 1m {vbat})
rbattery battery vbat 10

* Ramp VIN from zero in 10 us through 10 ohm, at 2 ms
vsupply supply 0 pwl(0 0 2m 0 2.01m {vdd})
rsupply supply vin 10
cvin vin 0 5n

* Load the outputs, load off
cout vout nesr 10u
resr nesr 0 20m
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

* Power up and wait for VOUT to settle
* The final value is read 33 to 38 ms after the ramp, because at VIN 1.1 V the
* regulator still creeps towards it 20 ms after the ramp at ss and 0 C.
* The step is held to 50 us. At 100 us the run at ff, 70 C and VIN 1.1 V stopped with
* 'timestep too small' at a latch or supply handover.
echo "startup: VIN ramp at 2 ms, final value from 35 to 40 ms"
tran 50u 40m uic

* Read the final value and its drift
meas tran vout_final avg v(vout) from=35m to=40m
meas tran final_start find v(vout) at=35m
meas tran final_end find v(vout) at=40m
let final_drift_mv = 1e3 * (final_end - final_start)
echo "final_drift_mv = $&final_drift_mv"

* Time VOUT to 90 percent of its final value from the VIN ramp
let vout_90 = 0.9 * vout_final
meas tran t90 when v(vout)=vout_90 rise=1 from=2m
let t90_ms = 1e3 * (t90 - 2m)
echo "t90_ms = $&t90_ms"
.endc
.end
