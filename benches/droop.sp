kusolar load step testbench
.include ../cells/kusolar.spice

* Light the cells with the backup cell fitted
vbattery battery 0 {vbat}
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 0.1m {vdd})
rsupply supply vin 10
cvin vin 0 5n

* Step the load from 1 uA to 500 uA in 1 us at 8 ms
* The load fades out below 0.1 V so that it cannot pull a discharged VOUT below ground.
cout vout nesr 10u
resr nesr 0 20m
vstep step 0 pwl(0 1u 8m 1u 8.001m 500u)
bload vout 0 i = v(step) * tanh(max(v(vout), 0) / 0.05)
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

* Start from the dark state and settle at 1 uA, then step and watch 2 ms
* A failed operating point ends ngspice here, and a stopped run gives no figures.
echo "droop: VIN up from the dark start, step at 8 ms"
optran 1 1 1 0 0 0
set strict_errorhandling
tran 20u 10m
unset strict_errorhandling
let last = length(time) - 1
let stop_time = 10m
if time[last] lt 0.9999 * stop_time
  echo "droop: run stopped early, no figures"
  quit
end
echo "droop: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "droop: dark start in the wrong state, no figures"
  quit
end

* Read how far VOUT still moves before the step
meas tran before_pp pp v(vout) from=7m to=8m
let before_pp_mv = 1e3 * before_pp
echo "before_pp_mv = $&before_pp_mv"

* Read the droop
meas tran vout_before avg v(vout) from=7.8m to=8m
meas tran vout_low min v(vout) from=8m to=10m
let droop_mv = 1e3 * (vout_before - vout_low)
echo "droop_mv = $&droop_mv"
.endc
.end
