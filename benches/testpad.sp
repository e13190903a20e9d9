* Test-pad current bench

.include ../cells/kusolar.spice
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1

* Supplies
vin in 0 {vdd}
rin in vin 10
cvin vin 0 5n
vbat bat 0 {vbat}
rbat bat vbat 10

* Output capacitor and load
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n

* Tester: test held high, vpad low, ipad held at 0.6 V
vtest testdrv 0 {vbat}
rtest testdrv test 1k
vpaddrv paddrv 0 0
rpad paddrv vpad 1k
vipad ipaddrv 0 0.6
ripad ipaddrv ipad 100

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

* Start near the regulated output with the latch reset
.ic v(vout)=0.94 v(xdut.q)=0 v(xdut.qb)={vbat}

.control
save i(vipad) @n.xdut.xref.xm1.nsg13_lv_nmos[ids]
echo "testpad: settling with test high"
* Hold the step to 0.1 us. When the operating point of the whole macro falls
* back to a transient one, vout starts low and the first microseconds carry
* the inrush into cout.
tran 0.1u 300u
let last = length(time) - 1
if time[last] < 299u
  echo "testpad: transient stopped early, no figures"
  quit
end

* Average over the last 100 us
meas tran ipad_a avg i(vipad) from=200u to=300u
meas tran bias_a avg @n.xdut.xref.xm1.nsg13_lv_nmos[ids] from=200u to=300u
let ipad_na = -ipad_a*1e9
let bias_na = bias_a*1e9
let error_pct = 100*(ipad_na/100 - bias_na)/bias_na
echo "ipad_na = $&ipad_na"
echo "bias_na = $&bias_na"
echo "error_pct = $&error_pct"
.endc

.end
