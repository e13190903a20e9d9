kusolar quiescent testbench
.include ../cells/kusolar.spice

* supplies through their source resistance, ramped from rest
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 10
cvin vin 0 5n
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* output capacitor, sensor front end off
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
save i(vsupply) i(vbattery) v(supply) v(battery) v(vout)
* power up from rest and settle for 10 ms
tran 50u 30m uic

* average the power after settling
let supply_power = -(v(supply) * i(vsupply) + v(battery) * i(vbattery))
let supply_current = -(i(vsupply) + i(vbattery))
meas tran power avg supply_power from=10m to=30m
meas tran current avg supply_current from=10m to=30m
meas tran vin_current avg i(vsupply) from=10m to=30m
meas tran vstart find v(vout) at=10m
meas tran vend find v(vout) at=30m

* take out the charge that VIN still stores on the external capacitor
* At zero load the loop closes its last millivolts slowly, and the charging current would
* otherwise count as the macro's own.
meas tran vin_volts avg v(supply) from=10m to=30m
let cout_charge = 10u * (vend - vstart) / 20m
let power_nw = 1e9 * (power - vin_volts * cout_charge)
let current_na = 1e9 * (current - cout_charge)
let vin_na = -1e9 * vin_current - 1e9 * cout_charge
let supply_power_nw = 1e9 * power
let cout_charge_na = 1e9 * cout_charge
echo "power_nw = $&power_nw"
echo "current_na = $&current_na"
echo "vin_na = $&vin_na"
echo "supply_power_nw = $&supply_power_nw"
echo "cout_charge_na = $&cout_charge_na"
.endc
.end
