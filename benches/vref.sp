* VREF and bias block bench

.include ../cells/ptat_ref.spice
.include ../cells/vref_gen.spice
.options num_threads=1

* Supply from the cell
vbat bat 0 {vbat}
rbat bat vaux 10

xref vaux 0 nbias pbias bias_ok ptat_ref
xvref vaux 0 pbias vref vref_gen

* Load vref with the gates of the comparators, amplifier and clamp
cvref vref 0 1p

* Start the operating point from the zero-current state
.nodeset v(nbias)=0 v(pbias)={vbat} v(xref.ptat)=0 v(vref)=0 v(xvref.diode)=0

.control
save v(vref) v(bias_ok) i(vbat) @n.xref.xm1.nsg13_lv_nmos[ids]
echo "vref: settling from the operating point"
tran 1u 200u

* Read the settled values
meas tran vref_a avg v(vref) from=100u to=200u
meas tran bias_a avg @n.xref.xm1.nsg13_lv_nmos[ids] from=100u to=200u
meas tran supply_a avg i(vbat) from=100u to=200u
meas tran bias_ok_a avg v(bias_ok) from=100u to=200u
let bias_na = bias_a*1e9
let supply_na = -supply_a*1e9
echo "vref_v = $&vref_a"
echo "bias_na = $&bias_na"
echo "supply_na = $&supply_na"
echo "bias_ok_v = $&bias_ok_a"
.endc

.end
