kusolar supply crossing testbench
.include ../cells/kusolar.spice
.include ../tests/cases/pv_string.spice

* Darken the harvester
* With VIN up the regulator would fight the bench drive on VOUT.
vlight light 0 0
xpv vin 0 light pv_string

* Ramp the backup cell from rest
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* Drive VOUT slowly through the cell voltage and back
* 100 ohm into the 10 uF stand for the regulator and its capacitor at light
* load. The drive rises to 0.975 V in 1 ms, sweeps to 1.025 V from 5 to 30 ms
* and back from 35 to 60 ms, 2 mV/ms each way.
vdrive drive 0 pwl(0 0 1m 0.975 5m 0.975 30m 1.025 35m 1.025 60m 0.975)
rdrive drive vout 100
cout vout nesr 10u
resr nesr 0 20m

* Load the outputs, sensor front end off
cload vload 0 10n

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save v(vout) v(vbat) v(xdut.vaux) v(xdut.xselect.sense_buf) v(ready) i(vbattery)
echo "crossing: VOUT swept from 0.975 V to 1.025 V and back at 2 mV/ms"

* Hold the step to 20 us
* With 50 or 100 us the selector's flip stopped ngspice at ff and 70 C.
* ngspice takes 1e-11 of the largest step as its smallest.
tran 20u 65m uic
let last = length(time) - 1
let finish = time[last]
if finish < 64.9m
  echo "crossing: run stopped at $&finish s, no figures"
  quit
end

* Check that the load sits on VOUT during the sweep
meas tran ready_min min v(ready) from=5m to=65m
echo "ready_min_v = $&ready_min"

* Find the largest gap of VAUX below the higher supply
let above = v(vout) gt v(vbat)
let higher = above * v(vout) + (1 - above) * v(vbat)
let gap = higher - v(xdut.vaux)
meas tran gap_max max gap from=5m to=65m
let vaux_gap_mv = 1e3 * gap_max
echo "vaux_gap_mv = $&vaux_gap_mv"

* Count the selector's decisions in each sweep
* sense_buf is high while VOUT is the higher supply. Each count starts from
* the state expected before its sweep, so a wrong start counts as a change.
let decision = v(xdut.xselect.sense_buf) gt (0.5 * v(xdut.vaux))
let step = abs(decision[1,last] - decision[0,last - 1])
let later = time[1,last]
let up_window = (later gt 5m) * (later le 32.5m)
let down_window = (later gt 32.5m) * (later le 65m)
meas tran up_start find v(xdut.xselect.sense_buf) at=5m
meas tran down_start find v(xdut.xselect.sense_buf) at=32.5m
meas tran vaux_up find v(xdut.vaux) at=5m
meas tran vaux_down find v(xdut.vaux) at=32.5m
let up_wrong = up_start gt (0.5 * vaux_up)
let down_wrong = down_start lt (0.5 * vaux_down)
let up_switches = floor(mean(step * up_window) * length(step) + 0.5) + up_wrong
let down_switches = floor(mean(step * down_window) * length(step) + 0.5) + down_wrong
echo "up_switches = $&up_switches"
echo "down_switches = $&down_switches"

* Report the cell current below and above the crossing, in each sweep and at its peak
let cell = -i(vbattery)
meas tran cell_below avg cell from=3m to=5m
meas tran cell_above avg cell from=30m to=35m
meas tran cell_up avg cell from=5m to=30m
meas tran cell_down avg cell from=35m to=60m
meas tran cell_peak max cell from=5m to=65m
let cell_below_na = 1e9 * cell_below
let cell_above_na = 1e9 * cell_above
let cell_up_na = 1e9 * cell_up
let cell_down_na = 1e9 * cell_down
let cell_peak_na = 1e9 * cell_peak
echo "cell_below_na = $&cell_below_na"
echo "cell_above_na = $&cell_above_na"
echo "cell_up_na = $&cell_up_na"
echo "cell_down_na = $&cell_down_na"
echo "cell_peak_na = $&cell_peak_na"
.endc
.end
