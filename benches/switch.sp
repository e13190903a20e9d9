kusolar load switch testbench
.include ../cells/kusolar.spice
.include ../tests/cases/pv_string.spice

* Darken the harvester
* With VIN up the regulator would fight the bench drive on VOUT.
vlight light 0 0
xpv vin 0 light pv_string
cvin vin 0 5n

* Fit the backup cell
vbattery battery 0 {vbat}
rbattery battery vbat 10

* Drive VOUT in place of the regulator
* VOUT rises to the connect level, then to 0.95 V, falls at about 0.15 V/ms to 0.49 V
* for the drop readings, and rests at 0.57 V for the release. vsense reads the VOUT pin.
vdrive drive 0 pwl(0 0 0.4m 0.8 1.5m 0.8 2m 0.95 2.5m 0.95 5.5m 0.49 6m 0.57)
rdrive drive supply 1
cout supply nesr 10u
resr nesr 0 20m
vsense supply vout 0

* Hand the load over by the tester pins
* With TEST high the monitor watches VPAD instead of VOUT, so the load stays on VOUT
* below the release level. VPAD connects at 1 ms and releases at 6.5 ms.
vtestdrive testdrive 0 pwl(0 0 0.1m 0 0.11m {vbat})
rtest testdrive test 1k
vpaddrive paddrive 0 pwl(0 0 1m 0 1.01m 0.9 6.5m 0.9 6.51m 0)
rpad paddrive vpad 1k
vipad padsupply 0 0.6
ripad padsupply ipad 100

* Load the outputs, sensor front end at 500 uA
* The sensor's logic input on READY is a minimum LV inverter on VLOAD.
cload vload 0 10n
bsensor vload 0 i = 500u * (1 - exp(-v(vload) / 50m))
xsensorp sensor_in ready vload vload sg13_lv_pmos w=0.15u l=0.13u ng=1
xsensorn sensor_in ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

xdut vin vbat vout vload ready test ipad vpad 0 kusolar
.include $ROOT/benches/dark_start.inc

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(vload) v(vbat) v(xdut.vaux) v(xdut.bias_ok) v(xdut.q) i(vsense) i(vbattery)
echo "switch: VOUT driven, load handed over by VPAD with TEST high"

* Start from the dark state
* A failed operating point ends ngspice here, and a stopped run gives no figures.
optran 1 1 1 0 0 0
set strict_errorhandling
tran 20u 7.5m
unset strict_errorhandling
let last = length(time) - 1
if time[last] lt 0.9999 * 7.5m
  echo "switch: run stopped early, no figures"
  quit
end
echo "switch: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "switch: dark start in the wrong state, no figures"
  quit
end

* Check that the load went to VOUT and came back
meas tran q_on find v(xdut.q) at=5.5m
meas tran q_off find v(xdut.q) at=7.4m
if (q_on lt 0.9) | (q_off gt 0.1)
  echo "switch: the latch did not follow VPAD, no figures"
  quit
end

* Read the VOUT path drop at 500 uA
let drop = v(vout) - v(vload)
meas tran drop_top find drop at=2.4m
meas tran t_060 when v(vout)=0.6 fall=1 from=2.5m
meas tran t_055 when v(vout)=0.55 fall=1 from=2.5m
meas tran t_050 when v(vout)=0.5 fall=1 from=2.5m
meas tran drop_060 find drop at=$&t_060
meas tran drop_055 find drop at=$&t_055
meas tran drop_050 find drop at=$&t_050
let drop_top_mv = 1e3 * drop_top
let drop_060_mv = 1e3 * drop_060
let drop_055_mv = 1e3 * drop_055
let drop_050_mv = 1e3 * drop_050
echo "drop_top_mv = $&drop_top_mv"
echo "drop_060_mv = $&drop_060_mv"
echo "drop_055_mv = $&drop_055_mv"
echo "drop_050_mv = $&drop_050_mv"

* Time the break at each handover
* A path counts as off once it carries under half the load and as on once it carries
* more in either direction. At the connect VLOAD first discharges into VOUT.
let out_current = i(vsense)
let cell_current = -i(vbattery)
let out_size = abs(out_current)
meas tran connect_off when cell_current=250u fall=1 from=1m
meas tran connect_on when out_size=250u rise=1 from=1m
meas tran release_off when out_current=250u fall=1 from=6.5m
meas tran release_on when cell_current=250u rise=1 from=6.5m
let connect_break_us = 1e6 * (connect_on - connect_off)
let release_break_us = 1e6 * (release_on - release_off)
echo "connect_break_us = $&connect_break_us"
echo "release_break_us = $&release_break_us"

* Look for current from the cell into VOUT at the handovers
* While both paths conduct, the cell drives the load and VOUT at once. The charge
* of the VLOAD capacitor alone flows out of the VOUT pin with no cell current.
let back = -out_current
let through = (cell_current lt back) * cell_current + (cell_current ge back) * back
meas tran connect_through max through from=1m to=1.5m
meas tran release_through max through from=6.5m to=7.5m
let through_max = max(connect_through, release_through)
let through_ua = 1e6 * through_max
echo "through_ua = $&through_ua"

* Read the handover dips of VLOAD and VAUX
meas tran connect_before find v(vload) at=1m
meas tran connect_after find v(vload) at=1.5m
meas tran connect_low min v(vload) from=1m to=1.5m
meas tran release_before find v(vload) at=6.5m
meas tran release_after find v(vload) at=7.5m
meas tran release_low min v(vload) from=6.5m to=7.5m
let connect_dip = min(connect_before, connect_after) - connect_low
let release_dip = min(release_before, release_after) - release_low
let connect_dip_mv = 1e3 * connect_dip
let release_dip_mv = 1e3 * release_dip
echo "connect_dip_mv = $&connect_dip_mv"
echo "release_dip_mv = $&release_dip_mv"
let vaux_gap = v(vbat) - v(xdut.vaux)
meas tran vaux_gap_max max vaux_gap from=0.5m to=7.5m
let vaux_gap_mv = 1e3 * vaux_gap_max
echo "vaux_gap_mv = $&vaux_gap_mv"
.endc
.end
