kusolar dim-light charging testbench
.include ../cells/kusolar.spice
.include ../tests/cases/pv_string.spice

.param vpreset=0.75

* Light the cells at 70 nA
* vharvest reads the current that the cells deliver into VIN.
vlight light 0 70e-6
xpv harvest 0 light pv_string
vharvest harvest vin 0

* Ramp the backup cell from rest
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* Preset VOUT and VIN, then let go
* A bench source charges both to the preset through 10 ohm in the first
* millisecond and is disconnected at 2 ms. An .ic on VOUT under uic leaves
* every other node at 0 V, and ngspice stops at the first timepoint.
vpresetlevel preset 0 pwl(0 0 1m {vpreset})
vhold hold 0 pwl(0 1 2m 1 2.1m 0)
bpresetout vout preset i = v(hold) * (v(vout) - v(preset)) / 10
bpresetin vin preset i = v(hold) * (v(vin) - v(preset)) / 10

* Load the outputs, sensor front end off
* The load starts on the cell. From the 0.9 V preset the monitor moves it to
* VOUT while the preset source still holds VOUT.
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(vin) v(ready) i(vharvest)
echo "dimlight: 70 nA of light, VOUT and VIN let go at the preset after 2.1 ms"
tran 50u 25m uic
let last = length(time) - 1
let finish = time[last]
if finish < 24.9m
  echo "dimlight: run stopped at $&finish s, no figures"
  quit
end

* Take the VOUT rise over 20 ms and the harvest delivered
meas tran vout_start find v(vout) at=5m
meas tran vout_end find v(vout) at=25m
meas tran vin_end find v(vin) at=25m
meas tran ready_end find v(ready) at=25m
meas tran harvest avg i(vharvest) from=5m to=25m
let charge_mv = 1e3 * (vout_end - vout_start)
let harvest_na = 1e9 * harvest
echo "charge_mv = $&charge_mv"
echo "harvest_na = $&harvest_na"
echo "vout_end_v = $&vout_end"
echo "vin_end_v = $&vin_end"
echo "ready_end_v = $&ready_end"
.endc
.end
