* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999986606 : (dark_start_corner == 2 ? 0.999944533 : 0.999979868)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 8.69297633e-06 : (dark_start_corner == 2 ? 4.19776478e-07 : 1.53882895e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.10440329 : (dark_start_corner == 2 ? 1.75007586e-08 : 0.0178154726)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 2.18037878e-07 : (dark_start_corner == 2 ? 3.76578706e-06 : 5.09135173e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165563266 : (dark_start_corner == 2 ? 0.0490625189 : 0.106983654)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.675019789 : (dark_start_corner == 2 ? 0.805383299 : 0.735371538)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.61786733e-08 : (dark_start_corner == 2 ? 3.2134576e-07 : 7.76677607e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.999986442 : (dark_start_corner == 2 ? 0.99991605 : 0.999979204)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.99996432 : (dark_start_corner == 2 ? 0.999864278 : 0.999945158)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000160730656 : (dark_start_corner == 2 ? 0.00135787734 : 0.000407979519)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.00024768247 : (dark_start_corner == 2 ? 0.000449217066 : 0.000574927243)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000173484268 : (dark_start_corner == 2 ? 0.000442081129 : 0.000404706055)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.33624048e-07 : (dark_start_corner == 2 ? 2.41254905e-06 : 7.19073099e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.999986894 : (dark_start_corner == 2 ? 0.999952849 : 0.999981236)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? -1.30456897e-05 : (dark_start_corner == 2 ? 1.79643281e-06 : 3.97074138e-07)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.470544526 : (dark_start_corner == 2 ? 0.456621392 : 0.446513832)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -6.02987903e-06 : (dark_start_corner == 2 ? 3.19995538e-08 : 2.37142173e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -5.94434717e-06 : (dark_start_corner == 2 ? 2.74268642e-08 : 2.22718062e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -5.61075107e-06 : (dark_start_corner == 2 ? 2.28547764e-08 : 2.01779208e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -5.02220333e-06 : (dark_start_corner == 2 ? 1.82831878e-08 : 1.74338741e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -4.17227328e-06 : (dark_start_corner == 2 ? 1.37120118e-08 : 1.40414943e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -3.05514017e-06 : (dark_start_corner == 2 ? 9.1411489e-09 : 1.00031189e-08)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.66575658e-06 : (dark_start_corner == 2 ? 4.57051261e-09 : 5.32149319e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? 1.20349757e-08 : (dark_start_corner == 2 ? 9.79922502e-12 : -1.11237333e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -3.8682407e-10 : (dark_start_corner == 2 ? 5.32941961e-16 : -6.03900768e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 4.03435441e-08 : (dark_start_corner == 2 ? 5.59512384e-07 : 2.80890599e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? 3.04071922e-09 : (dark_start_corner == 2 ? 6.3253711e-07 : 3.66028664e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.80019391e-06 : (dark_start_corner == 2 ? 8.45414206e-06 : 5.32357865e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 6.67592654e-06 : (dark_start_corner == 2 ? 8.31683993e-06 : 5.19817041e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73114615e-08 : (dark_start_corner == 2 ? 1.55466197e-07 : 5.22509704e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000240474352 : (dark_start_corner == 2 ? 9.97079002e-10 : -3.67830618e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -5.87453103e-06 : (dark_start_corner == 2 ? 3.65729321e-08 : 2.45043552e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? 2.94127084e-09 : (dark_start_corner == 2 ? 6.31915904e-07 : 3.66006163e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? 2.94066001e-09 : (dark_start_corner == 2 ? 6.31295333e-07 : 3.65983676e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.0399943651 : (dark_start_corner == 2 ? 0.000552255217 : 0.00331666577)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? -9.61555196e-08 : (dark_start_corner == 2 ? 3.51633864e-06 : 5.24705073e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000240474352 : (dark_start_corner == 2 ? 9.97079002e-10 : -3.67830618e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 0.000209619304 : (dark_start_corner == 2 ? 0.00176252072 : 0.000596051692)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 0.000139631713 : (dark_start_corner == 2 ? 0.00116499845 : 0.000396157126)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 6.97588086e-05 : (dark_start_corner == 2 ? 0.00057761408 : 0.000197478994)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 0.00027911625 : (dark_start_corner == 2 ? 0.00235705519 : 0.000794824896)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 0.000279747039 : (dark_start_corner == 2 ? 0.00237104801 : 0.000797271914)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 0.000279722173 : (dark_start_corner == 2 ? 0.00237056922 : 0.000797180347)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.99998272 : (dark_start_corner == 2 ? 0.99992341 : 0.999968884)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.702126087 : (dark_start_corner == 2 ? 0.824552575 : 0.762004146)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.02770933e-05 : (dark_start_corner == 2 ? 0.000672213969 : 0.00020334794)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.262572986 : (dark_start_corner == 2 ? 0.322441893 : 0.279872987)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? -9.82822378e-06 : (dark_start_corner == 2 ? 1.3461157e-06 : 2.96802386e-07)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? -6.57315028e-06 : (dark_start_corner == 2 ? 8.96834543e-07 : 1.97388008e-07)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? -3.29288919e-06 : (dark_start_corner == 2 ? 4.48244448e-07 : 9.85494104e-08)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? -3.14393e-06 : (dark_start_corner == 2 ? 2.84827519e-06 : 4.07322805e-07)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? -6.47387506e-06 : (dark_start_corner == 2 ? 2.4957006e-06 : 4.03091348e-07)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? -9.77859545e-06 : (dark_start_corner == 2 ? 2.14520239e-06 : 3.99610378e-07)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? -1.30456897e-05 : (dark_start_corner == 2 ? 1.79643281e-06 : 3.97074137e-07)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 1.98698783e-07 : (dark_start_corner == 2 ? 3.20327327e-06 : 4.12105486e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.5347675e-05 : (dark_start_corner == 2 ? 8.98432701e-05 : 0.000114480406)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 9.17790659e-05 : (dark_start_corner == 2 ? 0.000179686574 : 0.000229087123)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.000140344037 : (dark_start_corner == 2 ? 0.000269529942 : 0.000343946178)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000192021823 : (dark_start_corner == 2 ? 0.000359373431 : 0.000459184246)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.0001625082 : (dark_start_corner == 2 ? 0.000300733124 : 0.000383101103)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 8.05604528e-05 : (dark_start_corner == 2 ? 0.000152249373 : 0.000191699004)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.49714904e-05 : (dark_start_corner == 2 ? 8.84147485e-05 : 7.97487048e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.25013905e-05 : (dark_start_corner == 2 ? 0.00017682987 : 0.000159795759)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.50603094e-05 : (dark_start_corner == 2 ? 0.00026524573 : 0.000240439505)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000124857012 : (dark_start_corner == 2 ? 0.000353662702 : 0.000321977401)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 2.18037882e-07 : (dark_start_corner == 2 ? 3.76578706e-06 : 5.09135187e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.00024768247 : (dark_start_corner == 2 ? 0.000449217066 : 0.000574927243)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 2.18037881e-07 : (dark_start_corner == 2 ? 3.76578706e-06 : 5.09135185e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000173484268 : (dark_start_corner == 2 ? 0.000442081129 : 0.000404706055)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999986805 : (dark_start_corner == 2 ? 0.999944273 : 0.999980848)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07831563e-10 : (dark_start_corner == 2 ? 9.78230305e-07 : 1.22356351e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.882535713 : (dark_start_corner == 2 ? 0.979006975 : 0.981785717)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415140141 : (dark_start_corner == 2 ? 0.978995458 : 0.981785052)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999986586 : (dark_start_corner == 2 ? 0.999933504 : 0.999979947)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.60628648e-08 : (dark_start_corner == 2 ? 4.80515251e-07 : 7.99397687e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.30294755e-08 : (dark_start_corner == 2 ? 1.86543515e-07 : 3.90813316e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999986809 : (dark_start_corner == 2 ? 0.99994411 : 0.999980864)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 8.11270911e-13 : (dark_start_corner == 2 ? 1.13534011e-11 : 7.15217571e-13)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999966939 : (dark_start_corner == 2 ? 0.99985556 : 0.999947549)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00824998942 : (dark_start_corner == 2 ? 0.0103164936 : 0.00901524383)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205724208 : (dark_start_corner == 2 ? 0.0255008821 : 0.0224103167)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.0456547453 : (dark_start_corner == 2 ? 0.0553238747 : 0.0492704934)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.000228978241 : (dark_start_corner == 2 ? 0.00238340744 : 0.000734061052)}
.nodeset v(xdut.xref.diode_copy)={dark_start_corner == 1 ? 0.268405716 : (dark_start_corner == 2 ? 0.188622176 : 0.221078358)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.118498829 : (dark_start_corner == 2 ? 0.195154537 : 0.141113066)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.0543880774 : (dark_start_corner == 2 ? 0.0779681479 : 0.0613495967)}
.nodeset v(xdut.xref.ptat_1)={dark_start_corner == 1 ? 0.0769745981 : (dark_start_corner == 2 ? 0.105886773 : 0.086076448)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.148452601 : (dark_start_corner == 2 ? 0.276296344 : 0.184872074)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.983217832 : (dark_start_corner == 2 ? 0.978288852 : 0.981392956)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999980846 : (dark_start_corner == 2 ? 0.997557359 : 0.999852109)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000228931174 : (dark_start_corner == 2 ? 0.00238166112 : 0.000733848246)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.118507686 : (dark_start_corner == 2 ? 0.195189352 : 0.141127577)}
.nodeset v(xdut.xref.vref_copy)={dark_start_corner == 1 ? 0.469289293 : (dark_start_corner == 2 ? 0.472075527 : 0.446510834)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999980846 : (dark_start_corner == 2 ? 0.997557359 : 0.999852109)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.999986894 : (dark_start_corner == 2 ? 0.999952849 : 0.999981236)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999966939 : (dark_start_corner == 2 ? 0.99985556 : 0.999947549)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999986606 : (dark_start_corner == 2 ? 0.999944533 : 0.999979868)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.000583525231 : (dark_start_corner == 2 ? 0.0100888168 : 0.00237606246)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.866993684 : (dark_start_corner == 2 ? 0.915912247 : 0.886356387)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252771898 : (dark_start_corner == 2 ? 0.0302686814 : 0.0271108159)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000577734056 : (dark_start_corner == 2 ? 0.00987308982 : 0.00234574136)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755641576 : (dark_start_corner == 2 ? 0.897277801 : 0.822795493)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755643607 : (dark_start_corner == 2 ? 0.897283065 : 0.822797988)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.279551083 : (dark_start_corner == 2 ? 0.164866289 : 0.274996221)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.15403896e-08 : (dark_start_corner == 2 ? 1.32691081e-06 : 2.30257007e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.78474009e-08 : (dark_start_corner == 2 ? 8.87486793e-07 : 1.54091656e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.483306565 : (dark_start_corner == 2 ? 0.978996709 : 0.981785258)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999986539 : (dark_start_corner == 2 ? 0.999918559 : 0.999979683)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.61855999e-10 : (dark_start_corner == 2 ? 1.95351687e-06 : 2.38843354e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999986634 : (dark_start_corner == 2 ? 0.999934758 : 0.999980187)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.00043303283 : (dark_start_corner == 2 ? 0.00232070921 : 0.00115910131)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612178e-08 : (dark_start_corner == 2 ? 4.79993647e-07 : 7.99291904e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999986799 : (dark_start_corner == 2 ? 0.999943697 : 0.99998082)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.00808214572 : (dark_start_corner == 2 ? 0.0102408678 : 0.00889153047)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200297756 : (dark_start_corner == 2 ? 0.0252597172 : 0.0220121563)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.0435276209 : (dark_start_corner == 2 ? 0.0544151931 : 0.0477340391)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.000107684587 : (dark_start_corner == 2 ? 0.000565801352 : 0.000285618563)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.000215749408 : (dark_start_corner == 2 ? 0.00114095383 : 0.000573969726)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000324197722 : (dark_start_corner == 2 ? 0.00172580196 : 0.000865110906)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.999986894 : (dark_start_corner == 2 ? 0.999952849 : 0.999981236)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.59927178e-08 : (dark_start_corner == 2 ? 4.77988655e-07 : 7.95870061e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999986889 : (dark_start_corner == 2 ? 0.999948664 : 0.999981141)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.0194209886 : (dark_start_corner == 2 ? 0.024708058 : 0.0211921978)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07539139e-07 : (dark_start_corner == 2 ? 3.15343146e-06 : 7.29085323e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.04755749e-07 : (dark_start_corner == 2 ? 1.59890151e-06 : 3.68956778e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999980613 : (dark_start_corner == 2 ? 0.999805298 : 0.999952797)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.0392003314 : (dark_start_corner == 2 ? 0.0520920505 : 0.0476160823)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 1.79351241e-06 : (dark_start_corner == 2 ? 0.000689790827 : 2.21275794e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.999986753 : (dark_start_corner == 2 ? 0.999942897 : 0.999980591)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.06677015e-06 : (dark_start_corner == 2 ? 0.000211767114 : 1.60936101e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.02045677e-06 : (dark_start_corner == 2 ? 0.000119906639 : 1.05547495e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 4.87662596e-07 : (dark_start_corner == 2 ? 2.73663491e-05 : 2.65145492e-06)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999986808 : (dark_start_corner == 2 ? 0.999944317 : 0.999980863)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 9.13480597e-10 : (dark_start_corner == 2 ? 5.88047752e-07 : 1.6950765e-08)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.000552858346 : (dark_start_corner == 2 ? 0.00158268462 : 0.000245786709)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.194912916 : (dark_start_corner == 2 ? 0.196077494 : 0.191375081)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.05921802e-06 : (dark_start_corner == 2 ? 0.000600577641 : 3.61278215e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.18510547e-08 : (dark_start_corner == 2 ? 2.82467361e-07 : 1.08496326e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 0.00138381447 : (dark_start_corner == 2 ? 6.57136048e-05 : 0.00021305699)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.166634642 : (dark_start_corner == 2 ? 0.164021555 : 0.163716458)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999986595 : (dark_start_corner == 2 ? 0.999943976 : 0.999979822)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.22737749e-08 : (dark_start_corner == 2 ? 1.38909362e-06 : 1.24954637e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 9.13480597e-10 : (dark_start_corner == 2 ? 5.88047752e-07 : 1.6950765e-08)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.26867708 : (dark_start_corner == 2 ? 0.184821 : 0.221079034)}
.nodeset v(xdut.xvref.feed_1)={dark_start_corner == 1 ? 0.973534511 : (dark_start_corner == 2 ? 0.96589773 : 0.970687939)}
.nodeset v(xdut.xvref.feed_2)={dark_start_corner == 1 ? 0.990120801 : (dark_start_corner == 2 ? 0.987151658 : 0.989028681)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
