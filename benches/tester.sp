kusolar tester threshold recovery testbench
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

* Discharge vout at 500 uA down to 1.1 VREF
vload_on load_on 0 pwl(0 0 24m 0 24.001m 1)
bload vout 0 i = v(load_on)*500u*0.5*(1 + tanh((v(vout) - 1.1*v(xdut.vref))/5m))

* Drive the tester pins
* VPAD crosses each threshold at 50 mV/ms, the rate of the 500 uA discharge,
* so that comparator delay and ladder lag affect the release readings alike.
vtestdrive testdrive 0 pwl(0 0 34m 0 34.01m {vbat})
rtest testdrive test 1k
vpaddrive paddrive 0 pwl(0 0 34.5m 0 35.5m 0.6 41.5m 0.9 42.5m 0.68 46.5m 0.48)
rpad paddrive vpad 1k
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
save v(vout) v(ready) v(vpad)
echo "tester: normal sweep, then VPAD sweep with TEST high"
tran 10u 47m

* Read the normal thresholds
meas tran vreg avg v(vout) from=22.5m to=24m
meas tran vconnect find v(vout) when v(ready)=0.5 rise=1
meas tran vrelease find v(vout) when v(ready)=0.5 fall=1
let connect_ratio = vconnect / vreg
let release_ratio = vrelease / vreg
echo "connect_ratio = $&connect_ratio"
echo "release_ratio = $&release_ratio"

* Read the thresholds from the pad
meas tran pad_connect find v(vpad) when v(ready)=0.5 rise=1 from=34.5m
meas tran pad_release find v(vpad) when v(ready)=0.5 fall=1 from=41.5m
let pad_connect_ratio = pad_connect / vreg
let pad_release_ratio = pad_release / vreg
echo "pad_connect_ratio = $&pad_connect_ratio"
echo "pad_release_ratio = $&pad_release_ratio"

* Compare, and keep the larger error
let connect_error = 100 * abs(pad_connect_ratio - connect_ratio) / connect_ratio
let release_error = 100 * abs(pad_release_ratio - release_ratio) / release_ratio
let ratio_error_pct = max(connect_error, release_error)
echo "connect_error_pct = $&connect_error"
echo "release_error_pct = $&release_error"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
