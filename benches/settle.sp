kusolar settling testbench
.include ../cells/kusolar.spice

.param iload=1e-4

* Fit the backup cell, then light the cells
* VIN waits until the reference and bias_ok are up, because ramping both supplies
* together costs twice the timepoints at power-up.
vbattery battery 0 pwl(0 0 1m {vbat})
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 1.5m 0 1.6m {vdd})
rsupply supply vin 10
cvin vin 0 5n

* Hold a constant load
* The load fades out below 0.1 V so that it cannot pull a discharged VOUT below ground.
cout vout nesr 10u
resr nesr 0 20m
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)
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
save v(vout) v(xdut.gate)

* Power up, settle for 10 ms after the VIN ramp and watch VOUT and the pass gate for 4 ms
* A 20 us step still resolves a limit cycle of a few kHz, above the loop's crossover
* at 500 uA.
echo "settle: VIN ramp at 1.5 ms, window 11.5 to 15.5 ms"
tran 20u 15.5m uic
meas tran vout_pp pp v(vout) from=11.5m to=15.5m
meas tran gate_pp pp v(xdut.gate) from=11.5m to=15.5m
let vout_pp_mv = 1e3 * vout_pp
let gate_pp_mv = 1e3 * gate_pp
echo "vout_pp_mv = $&vout_pp_mv"
echo "gate_pp_mv = $&gate_pp_mv"
.endc
.end
