kusolar regulation testbench
.include ../cells/kusolar.spice

* Wait for VOUT to settle
* At VIN 1.1 V and ss, 0 C the regulator starts slowly and a high sample settles within
* 20 mV of dropout, which takes about 45 ms. At 1.2 V and above every sample that does not
* limit-cycle moved under 1 mV from 18.5 to 23.5 ms.
.param settled={vdd < 1.15 ? 48.5m : 18.5m}
.csparam window_start = {settled}
.csparam window_end = {settled + 5m}

* Light the cells with the backup cell fitted
vbattery battery 0 {vbat}
rbattery battery vbat 10
vsupply supply 0 pwl(0 0 0.1m {vdd})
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

* Start from the dark state and hold 10 uA until VOUT has settled
* The step is held to 50 us. At 100 us about one run in ten stopped with 'timestep too
* small' at a latch or supply handover. A failed operating point ends ngspice here, and a
* stopped run gives no figures.
echo "regulation: VIN up from the dark start at 10 uA, then a 5 ms window"
optran 1 1 1 0 0 0
set strict_errorhandling
tran 50u $&window_end
unset strict_errorhandling
let last = length(time) - 1
let stop_time = $&window_end
if time[last] lt 0.9999 * stop_time
  echo "regulation: run stopped early, no figures"
  quit
end
echo "regulation: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "regulation: dark start in the wrong state, no figures"
  quit
end

* Read VOUT and how far it still moves in the window
meas tran vout_v avg v(vout) from=$&window_start to=$&window_end
meas tran vout_pp pp v(vout) from=$&window_start to=$&window_end
let vout_window_pp_mv = 1e3 * vout_pp
echo "vout_window_pp_mv = $&vout_window_pp_mv"
.endc
.end
