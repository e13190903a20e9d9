kusolar dark leakage testbench
.include ../cells/kusolar.spice
.include ../tests/cases/pv_string.spice

* Darken the harvester
vlight light 0 0
xpv vin 0 light pv_string

* Ramp the backup cell from rest
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* Preset VOUT and VIN below the release level, then let go
* A bench source charges both to 0.57 V through 10 ohm in the first
* millisecond and is disconnected at 2 ms. An .ic on VOUT under uic leaves
* every other node at 0 V, and ngspice stops at the first timepoint.
vpreset preset 0 pwl(0 0 1m 0.57)
vhold hold 0 pwl(0 1 2m 1 2.1m 0)
bpresetout vout preset i = v(hold) * (v(vout) - v(preset)) / 10
bpresetin vin preset i = v(hold) * (v(vin) - v(preset)) / 10

* Load the outputs, sensor front end on the cell at its 10 uA standby
* vcharge reads the net current into VOUT, vloadsense the current to the sensor.
* The standby load keeps VLOAD within a millivolt of VAUX, where the off VOUT
* switch leaks most. At 500 uA VLOAD sat 27 mV lower and the leak was about
* 80 nA smaller.
cout vout nesr 10u
resr nesr ncharge 20m
vcharge ncharge 0 0
vloadsense vload load 0
cload load 0 10n
bsensor load 0 i = 10u * (1 - exp(-v(load) / 50m))
xsensorp sensor_in ready load load sg13_lv_pmos w=0.15u l=0.13u ng=1
xsensorn sensor_in ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Tighten the step control
* At the default trtol and abstol the solver stalls with 'timestep too small'
* when the latch flips.
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(ready) v(vin) v(vbat) v(vload) i(vbattery) i(vloadsense) i(vcharge)
echo "darkleak: dark cell, load on the cell, VOUT let go at 0.57 V after 2.1 ms"
tran 20u 40m uic
let last = length(time) - 1
let finish = time[last]
if finish < 39.9m
  echo "darkleak: run stopped at $&finish s, no figures"
  quit
end

* Watch READY over the whole run
meas tran ready_max max v(ready)
let ready_rise = ready_max gt 0.5
echo "ready_rise = $&ready_rise"

* Check the fall-back state in the window
meas tran vout_start find v(vout) at=10m
meas tran vout_end find v(vout) at=40m
meas tran vin_end find v(vin) at=40m
let load_gap = v(vbat) - v(vload)
meas tran load_gap_max max load_gap from=10m to=40m
echo "vout_end_v = $&vout_end"
echo "vin_end_v = $&vin_end"
let load_gap_mv = 1e3 * load_gap_max
echo "load_gap_mv = $&load_gap_mv"
if ready_max gt 0.5 | load_gap_max gt 0.1
  echo "darkleak: load not on the cell, no current figures"
  quit
end

* Take the macro's own draw from the cell and the net current into VOUT
* The sensor current passes the cell switch, so it is taken out at the VLOAD
* pin before averaging, since meas keeps only seven digits.
let own = -i(vbattery) - i(vloadsense)
meas tran cell_own avg own from=10m to=40m
meas tran inflow_early avg i(vcharge) from=10m to=25m
meas tran inflow_late avg i(vcharge) from=25m to=40m
meas tran inflow avg i(vcharge) from=10m to=40m
let cell_na = 1e9 * cell_own
let vout_inflow_na = 1e9 * inflow
let inflow_early_na = 1e9 * inflow_early
let inflow_late_na = 1e9 * inflow_late
echo "cell_na = $&cell_na"
echo "vout_inflow_na = $&vout_inflow_na"
echo "inflow_early_na = $&inflow_early_na"
echo "inflow_late_na = $&inflow_late_na"
.endc
.end
