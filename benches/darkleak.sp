kusolar dark leakage testbench
.include ../cells/kusolar.spice
.include ../tests/cases/pv_string.spice

* Darken the harvester
vlight light 0 0
xpv vin 0 light pv_string

* Hold the backup cell
vbattery battery 0 {vbat}
rbattery battery vbat 10

* Load the outputs, sensor front end on the cell
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n
iload vload 0 500u

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Start below the release level with the latch reset
.ic v(vout)=0.57 v(vin)=0 v(vload)={vbat} v(xdut.q)=0 v(xdut.qb)={vbat}

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(ready) v(vin)
echo "darkleak: dark cell, load on the cell, 40 ms"
tran 20u 40m

* Watch READY over the whole window
meas tran ready_max max v(ready)
let ready_rise = ready_max gt 0.5
echo "ready_rise = $&ready_rise"

* Report where VOUT is heading
meas tran vout_mid find v(vout) at=20m
meas tran vout_end find v(vout) at=40m
meas tran vin_end find v(vin) at=40m
let vout_slope_mv_ms = (vout_end - vout_mid) / 20
echo "vout_end_v = $&vout_end"
echo "vout_slope_mv_ms = $&vout_slope_mv_ms"
echo "vin_end_v = $&vin_end"
.endc
.end
