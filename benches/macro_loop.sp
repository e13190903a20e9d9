* Whole-macro loop gain, broken at the amplifier's vfb gate
.include ../cells/kusolar.spice

* Light the cells with the backup cell fitted
* Each source's DC value is its settled level, which the operating point of the second pass
* takes, and the transient starts from its value at time zero.
vbattery battery 0 {vbat}
rbattery battery vbat 10
vsupply supply 0 dc {vdd} pwl(0 0 0.1m {vdd})
rsupply supply vin 10
cvin vin 0 5n

* Load VLOAD once READY hands it to VOUT
* The load holds 1 uA through start-up and moves to the row load from 4 to 5 ms. It fades out
* below 0.1 V so that it cannot pull a discharged VLOAD below ground.
cout vout nesr 10u
resr nesr 0 5m
vloadlevel loadlevel 0 dc {iload} pwl(0 1u 4m 1u 5m {iload})
bload vload 0 i = v(loadlevel) * tanh(max(v(vload), 0) / 0.05)
cload vload 0 10n

* Idle the tester pins
rtest test 0 1k
rpad vpad 0 1k
ripad ipad 0 1meg

xdut vin vbat vout vload ready test ipad vpad 0 kusolar
.include $ROOT/benches/dark_start.inc

.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1
.control
if $?settled

  * Solve the DC operating point from the settled nodesets, with no transient fallback
  * A failed operating point ends ngspice here, so the margin script finds no data.
  echo "macro_loop: DC operating point with the loop broken at the amplifier's vfb gate"
  optran 1 1 1 0 0 0
  save v(vout) v(ready) v(xdut.vaux) v(xdut.bias_ok) v(xdut.vfb) v(xdut.vfbamp)
  set strict_errorhandling
  op
  unset strict_errorhandling
  let vout_v = v(vout)
  echo "vout_v = $&vout_v"
  let connected = (v(ready) gt 0.5 * v(xdut.vaux)) * (v(xdut.bias_ok) gt 0.5 * v(xdut.vaux))
  if connected = 0
    echo "macro_loop: READY or bias_ok low at the operating point, no figures"
    quit
  end
  echo "macro_loop: operating point converged with READY high"

  * Measure the return ratio
  * loop_margin.py reads every unity-gain crossing from the written table.
  echo "macro_loop: AC analysis"
  ac dec 50 10m 10meg
  let ret = -v(xdut.vfb) / v(xdut.vfbamp)
  set wr_singlescale
  set wr_vecnames
  wrdata return_ratio.txt ret
  echo "macro_loop: return ratio written to return_ratio.txt"

else

  * Start from the dark state, light the cells and settle at the row load
  * Only the last 0.1 ms is kept, because every net is saved for the nodesets.
  echo "macro_loop: VIN up from the dark start, no operating point taken"
  optran 1 1 1 0 0 0
  save allv
  set strict_errorhandling
  tran 20u 14m 13.9m
  unset strict_errorhandling
  let last = length(time) - 1
  if time[last] < 13.999m
    echo "macro_loop: transient stopped early, no figures"
    quit
  end

  * Rerun the deck with the loop broken and every net at its settled value
  set filetype=binary
  write settle.raw
  shell python3 $ROOT/benches/loop_break.py settle.raw run.sp settled.sp
  source settled.sp

end
.endc

.end
