kusolar monitor thresholds testbench
.include ../cells/kusolar.spice

* Feed the harvest through 10 ohm, then cut it
* The source resistance rises smoothly to about 1 Tohm over 0.5 ms, so that
* VIN floats like a dark cell instead of pulling VOUT down through the pass
* device, and the solver sees no step.
vsupply supply 0 pwl(0 0.5 12m 1.1 13m {vdd})
vcut cut 0 pwl(0 0 24m 0 24.5m 1)
rharvest supply vin r = {10*exp(25*v(cut))}

* Hold VIN on the cell capacitance
* 5 nF stands in for the two 10 nF cell junctions in series. Without it the
* floating VIN node stalls the solver once the harvest is cut.
cvin vin 0 5n

* Hold the backup cell
vbattery battery 0 {vbat}
rbattery battery vbat 10

* Load the outputs
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n

* Discharge vout
* With slow at 0 the discharge is a plain 500 uA. With slow at 1 it is 500 uA
* down to 1.26 VREF, 5 percent above the release level, and 20 uA (2 mV/ms)
* below, so that the release level is reached slowly at every corner.
vslow slow 0 0
vload_on load_on 0 pwl(0 0 24m 0 24.001m 1)
bload vout 0 i = v(load_on)*(500u*(1 - v(slow))
+ + v(slow)*(20u + 480u*0.5*(1 + tanh((v(vout) - 1.26*v(xdut.vref))/5m))))

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Start in dropout with the latch reset
.ic v(vout)=0.45 v(xdut.q)=0 v(xdut.qb)={vbat}

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(ready)

* Run the VIN ramp and the 500 uA discharge
echo "monitor: VIN ramp and 500 uA discharge"
tran 10u 35m
meas tran vreg avg v(vout) from=22.5m to=24m
meas tran vconnect find v(vout) when v(ready)=0.5 rise=1
meas tran vrelease find v(vout) when v(ready)=0.5 fall=1
let connect_ratio = vconnect / vreg
let release_ratio = vrelease / vreg
echo "vreg_v = $&vreg"
echo "connect_ratio = $&connect_ratio"
echo "release_ratio = $&release_ratio"
set release_fast = "$&release_ratio"

* Repeat with the slow discharge
echo "monitor: VIN ramp and slow discharge"
alter vslow dc=1
tran 10u 52m
meas tran vreg_slow avg v(vout) from=22.5m to=24m
meas tran vrelease_slow find v(vout) when v(ready)=0.5 fall=1
let release_slow_ratio = vrelease_slow / vreg_slow
let release_lag_pct = 100 * (release_slow_ratio - $release_fast) / release_slow_ratio
echo "release_slow_ratio = $&release_slow_ratio"
echo "release_lag_pct = $&release_lag_pct"
.endc
.end
