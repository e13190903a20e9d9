kusolar quiescent testbench
.include ../cells/kusolar.spice

* Light the cells with the backup cell fitted
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 10
cvin vin 0 5n
vbattery battery 0 {vbat}
rbattery battery vbat 10

* Load the output, sensor front end off
* vcharge reads the current into the external capacitor.
cout vout nesr 10u
resr nesr ncharge 20m
vcharge ncharge 0 0
cload vload 0 10n

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Start from the dark state with VOUT discharged
* With the load off, leakage alone would set VOUT in the operating point.
.include $ROOT/benches/dark_start.inc
.ic v(vout)=0

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
save i(vsupply) i(vbattery) i(vcharge) v(supply) v(battery) v(vout) v(xdut.bias_ok) v(xdut.q)

* Settle for over a second
* At zero load the pass gate is held only by the picoampere current of its
* W/2000 pull-up, so the loop settles with a time constant of 0.2 to 0.5 s.
* A failed operating point ends ngspice here, so no figure follows it.
echo "quiescent: VIN up from the dark start, load off, 1.6 s"
optran 1 1 1 0 0 0
set strict_errorhandling
tran 1m 1.6 0 10m
unset strict_errorhandling
echo "quiescent: dark start operating point converged"
let start_ok = (v(xdut.bias_ok)[0] gt 0.9) * (v(xdut.q)[0] lt 0.1)
if start_ok = 0
  echo "quiescent: dark start in the wrong state, no figures"
  quit
end
let last = length(time) - 1
let finish = time[last]
if finish < 1.599
  echo "quiescent: run stopped at $&finish s, no figures"
  quit
end

* Average the supply and capacitor currents over the last 0.2 s
let vin_power = -v(supply) * i(vsupply)
let cell_power = -v(battery) * i(vbattery)
let charge_power = v(supply) * i(vcharge)
meas tran vin_current avg i(vsupply) from=1.4 to=1.6
meas tran cell_current avg i(vbattery) from=1.4 to=1.6
meas tran charge avg i(vcharge) from=1.4 to=1.6
meas tran vin_watts avg vin_power from=1.4 to=1.6
meas tran cell_watts avg cell_power from=1.4 to=1.6
meas tran charge_watts avg charge_power from=1.4 to=1.6
meas tran vout_settled avg v(vout) from=1.4 to=1.6
let vin_na = -1e9 * vin_current
let cell_na = -1e9 * cell_current
let charge_na = 1e9 * charge
let vout_v = vout_settled
echo "vin_na = $&vin_na"
echo "cell_na = $&cell_na"
echo "charge_na = $&charge_na"
echo "vout_v = $&vout_v"

* Judge the charge term against each figure
* The capacitor charges from VIN, so its share of the power is VIN times the
* charge current.
let current = vin_na + cell_na
let power = 1e9 * (vin_watts + cell_watts)
let charge_pct = 100 * abs(charge_na) / current
let charge_power_pct = 100 * 1e9 * abs(charge_watts) / power
echo "charge_pct = $&charge_pct"
echo "charge_power_pct = $&charge_power_pct"
if charge_pct < 5
  let current_na = current
  echo "current_na = $&current_na"
else
  echo "quiescent: VOUT not settled, charge term $&charge_pct % of the current, no current figure"
end
if charge_power_pct < 5
  let power_nw = power
  echo "power_nw = $&power_nw"
else
  echo "quiescent: VOUT not settled, charge term $&charge_power_pct % of the power, no power figure"
end
.endc
.end
