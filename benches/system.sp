kusolar system testbench
.include ../cells/kusolar.spice
.include ../tests/cases/pv_string.spice
.include ../tests/cases/system_light.spice

* harvester, and the backup cell fitted at the start
xpv vin 0 light pv_string
vbattery battery 0 pwl(0 0 10u {vbat})
rbattery battery vbat 10

* output capacitor and sensor front end
cout vout nesr 10u
resr nesr 0 20m
cload vload 0 10n
bsensor vload 0 i = (10u + 490u*v(enable)) * (1 - exp(-v(vload)/50m))

* sensor logic input on READY, a minimum LV inverter on VLOAD
xsensorp sensor_in ready vload vload sg13_lv_pmos w=0.15u l=0.13u ng=1
xsensorn sensor_in ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1

* tester pins idle
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vload) v(ready) v(vin) v(vbat) v(light) v(enable) v(xdut.vaux)
tran 20u 120m uic
wrdata system.txt v(vout) v(vload) v(ready) v(vin) v(vbat) v(light) v(enable) v(xdut.vaux)
.endc
.end
