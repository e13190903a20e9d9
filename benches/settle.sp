kusolar settling testbench
.include ../cells/kusolar.spice

.param iload=1e-4

* supplies through their source resistance, ramped from rest
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 10
cvin vin 0 5n
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* output capacitor and constant load
* The load fades out below 0.1 V so that it cannot pull a discharged VOUT below ground.
cout vout nesr 10u
resr nesr 0 20m
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)
cload vload 0 10n

* tester pins idle
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(xdut.gate)

* power up, settle for 10 ms and watch VOUT and the pass gate for 4 ms
tran 10u 14m uic
meas tran vout_pp pp v(vout) from=10m to=14m
meas tran gate_pp pp v(xdut.gate) from=10m to=14m
let vout_pp_mv = 1e3 * vout_pp
let gate_pp_mv = 1e3 * gate_pp
echo "vout_pp_mv = $&vout_pp_mv"
echo "gate_pp_mv = $&gate_pp_mv"
.endc
.end
