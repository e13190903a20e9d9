kusolar start-up testbench
.include ../cells/kusolar.spice

* Ramp VIN from zero in 10 us through 10 ohm, with the backup cell fitted
vbattery battery 0 {vbat}
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 10u {vdd})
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

* Start from the dark state with VOUT discharged
* With the load off, leakage alone would set VOUT in the operating point.
.include $ROOT/benches/dark_start.inc
.ic v(vout)=0

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(xdut.bias_ok) v(xdut.q)

* Start from the dark state and wait for VOUT to settle
* The final value is read 33 to 38 ms after the ramp, because at VIN 1.1 V the
* regulator still creeps towards it 20 ms after the ramp at ss and 0 C.
* The step is held to 50 us. At 100 us the run at ff, 70 C and VIN 1.1 V stopped with
* 'timestep too small' at a latch or supply handover. A failed operating point ends
* ngspice here, and a stopped run gives no figures.
echo "startup: VIN ramp from the dark start, final value from 33 to 38 ms"
optran 1 1 1 0 0 0
set strict_errorhandling
tran 50u 38m
unset strict_errorhandling
let last = length(time) - 1
let stop_time = 38m
if time[last] lt 0.9999 * stop_time
  echo "startup: run stopped early, no figures"
  quit
end
echo "startup: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "startup: dark start in the wrong state, no figures"
  quit
end

* Read the final value and its drift
meas tran vout_final avg v(vout) from=33m to=38m
meas tran final_start find v(vout) at=33m
meas tran final_end find v(vout) at=38m
let final_drift_mv = 1e3 * (final_end - final_start)
echo "final_drift_mv = $&final_drift_mv"

* Time VOUT to 90 percent of its final value from the VIN ramp
let vout_90 = 0.9 * vout_final
meas tran t90 when v(vout)=vout_90 rise=1
let t90_ms = 1e3 * t90
echo "t90_ms = $&t90_ms"
.endc
.end
