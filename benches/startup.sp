kusolar start-up testbench
.include ../cells/kusolar.spice

* backup cell fitted first, so that the reference is running
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* VIN ramps from zero in 10 us through 10 ohm, 1 ms later
vsupply supply 0 pwl(0 0 1m 0 1.01m {vdd})
rsupply supply vin 10
cvin vin 0 5n

* output capacitor, load off
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n

* tester pins idle
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout)

* time VOUT to 90 percent of its final value from the VIN ramp
tran 20u 13m uic
meas tran vout_final avg v(vout) from=12m to=13m
let vout_90 = 0.9 * vout_final
meas tran t90 when v(vout)=vout_90 rise=1
let t90_ms = 1e3 * (t90 - 1m)
echo "t90_ms = $&t90_ms"
.endc
.end
