kusolar settling testbench
.include ../cells/kusolar.spice

.param iload=1e-4

* Open the window once VOUT has started
* At VIN 1.1 V and ss, 0 C VOUT is still rising at 10 ms, so the window opens at 40 ms there.
.param window_open={vdd < 1.15 ? 40m : 10m}
.csparam window_start = {window_open}
.csparam window_end = {window_open + 4m}

* Light the cells with the backup cell fitted
vbattery battery 0 {vbat}
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 0.1m {vdd})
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
.include $ROOT/benches/dark_start.inc

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(xdut.gate) v(xdut.bias_ok) v(xdut.q)

* Start from the dark state, settle and watch VOUT and the gate for 4 ms
* A 20 us step still resolves a limit cycle of a few kHz, above the loop's crossover
* at 500 uA. A failed operating point ends ngspice here, and a stopped run gives no
* figures.
echo "settle: VIN up from the dark start, window $&window_start to $&window_end s"
optran 1 1 1 0 0 0
set strict_errorhandling
tran 20u $&window_end
unset strict_errorhandling
let last = length(time) - 1
let stop_time = $&window_end
if time[last] lt 0.9999 * stop_time
  echo "settle: run stopped early, no figures"
  quit
end
echo "settle: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "settle: dark start in the wrong state, no figures"
  quit
end
meas tran vout_pp pp v(vout) from=$&window_start to=$&window_end
meas tran gate_pp pp v(xdut.gate) from=$&window_start to=$&window_end
let vout_pp_mv = 1e3 * vout_pp
let gate_pp_mv = 1e3 * gate_pp
echo "vout_pp_mv = $&vout_pp_mv"
echo "gate_pp_mv = $&gate_pp_mv"
.endc
.end
