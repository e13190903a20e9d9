kusolar line regulation testbench
.include ../cells/kusolar.spice

* VIN held at 1.1 V, then ramped slowly to 1.8 V, through 10 ohm
vsupply supply 0 pwl(0 0 100u 1.1 8m 1.1 18m 1.8)
rsupply supply vin 10
cvin vin 0 5n
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* output capacitor and 10 uA load
* The load fades out below 0.1 V so that it cannot pull a discharged VOUT below ground.
cout vout nesr 10u
resr nesr 0 20m
bload vout 0 i = 10u * tanh(max(v(vout), 0) / 0.05)
cload vload 0 10n

* tester pins idle
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout)

* compare VOUT at both ends of the supply range
tran 50u 20m uic
meas tran vout_low_vin avg v(vout) from=7.5m to=8m
meas tran vout_high_vin avg v(vout) from=19.5m to=20m
meas tran vout_max max v(vout) from=8m to=20m
meas tran vout_min min v(vout) from=8m to=20m
let dvout_mv = 1e3 * (vout_max - vout_min)
echo "dvout_mv = $&dvout_mv"
.endc
.end
