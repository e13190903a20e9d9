kusolar line regulation testbench
.include ../cells/kusolar.spice

* Light the cells with the backup cell fitted
vbattery battery 0 {vbat}
rbattery battery vbat 10

* Hold VIN at 1.1 V until VOUT has settled, then ramp it slowly to 1.8 V, through 10 ohm
* At ss and 0 C the regulator needs about 45 ms to settle at 1.1 V.
vsupply supply 0 pwl(0 0 0.1m 1.1 48.5m 1.1 58.5m 1.8)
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
.include $ROOT/benches/dark_start.inc

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(xdut.bias_ok) v(xdut.q)

* Start from the dark state and compare VOUT over the ramp and at both ends of the range
* A failed operating point ends ngspice here, and a stopped run gives no figures.
echo "line: VIN up from the dark start, 1.1 V to 48.5 ms, 1.8 V by 58.5 ms, hold to 63.5 ms"
optran 1 1 1 0 0 0
set strict_errorhandling
tran 50u 63.5m
unset strict_errorhandling
let last = length(time) - 1
let stop_time = 63.5m
if time[last] lt 0.9999 * stop_time
  echo "line: run stopped early, no figures"
  quit
end
echo "line: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "line: dark start in the wrong state, no figures"
  quit
end
meas tran vout_low_vin avg v(vout) from=43.5m to=48.5m
meas tran vout_high_vin avg v(vout) from=58.5m to=63.5m
meas tran vout_max max v(vout) from=43.5m to=63.5m
meas tran vout_min min v(vout) from=43.5m to=63.5m
let dvout_mv = 1e3 * (vout_max - vout_min)
echo "dvout_mv = $&dvout_mv"
.endc
.end
