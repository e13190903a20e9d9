* Reference loop gain at nbias
.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.options num_threads=1 gmin=1e-15 abstol=1e-16

* Supply from the backup cell
vbattery battery 0 {vbat}
rbattery battery vaux 10

* Break the core loop at nbias
* The source holds nbias, so the diode xm1 carries the forced current, and
* the current that the mirror and the start-up return flows on into the
* source.
vforce nbias 0 0
xref vaux 0 nbias pbias bias_ok ptat_ref
xvref vaux 0 pbias vref vref_gen

.control
optran 1 1 1 0 0 0
save @n.xref.xm1.nsg13_lv_nmos[ids] i(vforce)

* Sweep nbias through the forced-current range
dc vforce 0 0.4 0.001
let npoint = length(i(vforce))
if npoint < 401
  echo "refloop: sweep stopped at point $&npoint of 401, no figures"
  quit
end
echo "refloop: all 401 sweep points converged"
let forced = @n.xref.xm1.nsg13_lv_nmos[ids]
let returned = forced + i(vforce)
let excess = returned - forced

* Find the working point, the highest crossing
let index = 1
let working = 0
while index < npoint
  if excess[index - 1] * excess[index] <= 0
    let working = forced[index]
  end
  let index = index + 1
end
if working <= 0
  echo "refloop: no crossing in the sweep, no figures"
  quit
end

* Count crossings from 1 pA to twice the working current
let index = 1
let crossings = 0
let low_deficit = 0
while index < npoint
  if forced[index] >= 1e-12 & forced[index - 1] <= 2 * working
    if excess[index - 1] * excess[index] <= 0 & excess[index - 1] ne excess[index]
      let crossings = crossings + 1
    end
    if forced[index] < 0.9 * working & excess[index] <= 0
      let low_deficit = low_deficit + 1
    end
  end
  let index = index + 1
end
if forced[0] > 1e-12
  echo "refloop: the sweep starts above 1 pA, no figures"
  quit
end
if forced[npoint - 1] < 2 * working
  echo "refloop: the sweep ends below twice the working current, no figures"
  quit
end
let working_na = 1e9 * working
echo "working_na = $&working_na"
echo "crossings = $&crossings"
echo "deficit_points = $&low_deficit"
.endc
.end
