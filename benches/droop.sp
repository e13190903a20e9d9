kusolar load step testbench
.include ../cells/kusolar.spice

* supplies through their source resistance, ramped from rest
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 10
cvin vin 0 5n
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* output capacitor and load step from 1 uA to 500 uA in 1 us
* The load fades out below 0.1 V so that it cannot pull a discharged VOUT below ground.
cout vout nesr 10u
resr nesr 0 20m
vstep step 0 pwl(0 1u 8m 1u 8.001m 500u)
bload vout 0 i = v(step) * tanh(max(v(vout), 0) / 0.05)
cload vload 0 10n

* tester pins idle
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout)

* power up and settle at 1 uA, then step and watch 2 ms
tran 20u 10m uic
meas tran vout_before avg v(vout) from=7.8m to=8m
meas tran vout_low min v(vout) from=8m to=10m
let droop_mv = 1e3 * (vout_before - vout_low)
echo "droop_mv = $&droop_mv"
.endc
.end
