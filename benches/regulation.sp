kusolar regulation testbench
.include ../cells/kusolar.spice

* supplies through their source resistance, ramped from rest
vsupply supply 0 pwl(0 0 100u {vdd})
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

* power up, settle for 8 ms and hold 5 ms at 10 uA
tran 50u 13m uic
meas tran vout_v avg v(vout) from=8m to=13m
meas tran vout_drift_v pp v(vout) from=8m to=13m
.endc
.end
