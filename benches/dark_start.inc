* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999988759 : (dark_start_corner == 2 ? 0.999955603 : 0.999984088)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 9.30925025e-06 : (dark_start_corner == 2 ? 3.0153264e-07 : 1.50206482e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.112085405 : (dark_start_corner == 2 ? -1.51854737e-09 : 0.0179298358)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 5.19164432e-08 : (dark_start_corner == 2 ? 2.88865847e-06 : 2.2834862e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165590907 : (dark_start_corner == 2 ? 0.0486360204 : 0.106932326)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.673444931 : (dark_start_corner == 2 ? 0.804491866 : 0.733919674)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.59519352e-08 : (dark_start_corner == 2 ? 3.15654078e-07 : 7.66626037e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.99998842 : (dark_start_corner == 2 ? 0.999922736 : 0.999982545)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.999966275 : (dark_start_corner == 2 ? 0.999871933 : 0.999948551)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000160579581 : (dark_start_corner == 2 ? 0.00137335634 : 0.000408634306)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.000243298979 : (dark_start_corner == 2 ? 0.000449856262 : 0.000578587365)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000174736302 : (dark_start_corner == 2 ? 0.000442000299 : 0.000404638422)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.33988011e-07 : (dark_start_corner == 2 ? 2.43594839e-06 : 7.20287951e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.999988872 : (dark_start_corner == 2 ? 0.999959536 : 0.999984577)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? -2.03852406e-05 : (dark_start_corner == 2 ? 1.3225762e-06 : 2.66091462e-07)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.498412895 : (dark_start_corner == 2 ? 0.46802468 : 0.46696251)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -4.23974701e-06 : (dark_start_corner == 2 ? 3.31849644e-08 : 2.39823986e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -4.50315554e-06 : (dark_start_corner == 2 ? 2.84431188e-08 : 2.250024e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -4.50030196e-06 : (dark_start_corner == 2 ? 2.37018231e-08 : 2.03669263e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -4.21667983e-06 : (dark_start_corner == 2 ? 1.89609712e-08 : 1.75837588e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -3.6380514e-06 : (dark_start_corner == 2 ? 1.42204659e-08 : 1.41527162e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -2.75074054e-06 : (dark_start_corner == 2 ? 9.48019754e-09 : 1.00761736e-08)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.54193839e-06 : (dark_start_corner == 2 ? 4.74007971e-09 : 5.35739784e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? 9.16578624e-08 : (dark_start_corner == 2 ? 1.01672245e-11 : -1.07496712e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -8.22441967e-10 : (dark_start_corner == 2 ? 4.38362704e-15 : -5.84433972e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 4.4185677e-09 : (dark_start_corner == 2 ? 5.56034912e-07 : 2.80722561e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? -6.89144987e-08 : (dark_start_corner == 2 ? 6.27540061e-07 : 3.65780308e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.91728523e-06 : (dark_start_corner == 2 ? 8.76898635e-06 : 5.64961254e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 9.31435067e-06 : (dark_start_corner == 2 ? 8.62611995e-06 : 5.51426412e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73388152e-08 : (dark_start_corner == 2 ? 1.54805513e-07 : 5.2221413e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000286059333 : (dark_start_corner == 2 ? 1.01449072e-09 : -3.69417404e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -3.72456011e-06 : (dark_start_corner == 2 ? 3.79274452e-08 : 2.48127057e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? -6.90612184e-08 : (dark_start_corner == 2 ? 6.26923778e-07 : 3.65757778e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? -6.90616675e-08 : (dark_start_corner == 2 ? 6.26308118e-07 : 3.65735308e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.0478848186 : (dark_start_corner == 2 ? 0.000569637684 : 0.00350802644)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? -2.04412413e-08 : (dark_start_corner == 2 ? 3.64719141e-06 : 5.40979628e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000286059333 : (dark_start_corner == 2 ? 1.01449072e-09 : -3.69417404e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 5.94646149e-07 : (dark_start_corner == 2 ? 3.61401101e-06 : 1.4664831e-06)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 4.74190155e-07 : (dark_start_corner == 2 ? 2.89382481e-06 : 1.17331518e-06)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 2.75973507e-07 : (dark_start_corner == 2 ? 1.68914455e-06 : 6.84484879e-07)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 6.38745986e-07 : (dark_start_corner == 2 ? 3.84937335e-06 : 1.56389862e-06)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 1.27483088e-05 : (dark_start_corner == 2 ? 2.39133188e-06 : 5.938138e-09)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 6.37339467e-07 : (dark_start_corner == 2 ? 3.84968542e-06 : 1.56398394e-06)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.999984768 : (dark_start_corner == 2 ? 0.999929996 : 0.999972355)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.701553243 : (dark_start_corner == 2 ? 0.824745447 : 0.76164953)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.02018516e-05 : (dark_start_corner == 2 ? 0.000679787756 : 0.000203672878)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.28654267 : (dark_start_corner == 2 ? 0.332652832 : 0.297525588)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? -1.53639127e-05 : (dark_start_corner == 2 ? 9.91014314e-07 : 1.98628404e-07)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? -1.02784031e-05 : (dark_start_corner == 2 ? 6.60239262e-07 : 1.31966592e-07)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? -5.14995766e-06 : (dark_start_corner == 2 ? 3.29988572e-07 : 6.58466775e-08)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? -5.12555353e-06 : (dark_start_corner == 2 ? 2.07260258e-06 : 1.64188445e-07)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? -1.02621472e-05 : (dark_start_corner == 2 ? 1.82110993e-06 : 1.97459765e-07)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? -1.53557888e-05 : (dark_start_corner == 2 ? 1.57118804e-06 : 2.31354588e-07)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? -2.03852406e-05 : (dark_start_corner == 2 ? 1.3225762e-06 : 2.66091462e-07)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 3.25766766e-08 : (dark_start_corner == 2 ? 2.32592686e-06 : 1.31312762e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.41044422e-05 : (dark_start_corner == 2 ? 8.99711333e-05 : 0.000115211282)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 8.93823045e-05 : (dark_start_corner == 2 ? 0.000179942297 : 0.000230549185)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.000136974536 : (dark_start_corner == 2 ? 0.000269913516 : 0.000346140079)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000187958815 : (dark_start_corner == 2 ? 0.000359884836 : 0.00046211078)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.000159267726 : (dark_start_corner == 2 ? 0.000300866887 : 0.000385446883)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 7.87782232e-05 : (dark_start_corner == 2 ? 0.000151877699 : 0.000192731318)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.52362655e-05 : (dark_start_corner == 2 ? 8.83986497e-05 : 7.9734873e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.30342293e-05 : (dark_start_corner == 2 ? 0.000176797646 : 0.000159768308)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.58618702e-05 : (dark_start_corner == 2 ? 0.000265197345 : 0.000240398559)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000125911072 : (dark_start_corner == 2 ? 0.000353598115 : 0.000321923095)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 5.19164467e-08 : (dark_start_corner == 2 ? 2.88865847e-06 : 2.28348634e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.000243298979 : (dark_start_corner == 2 ? 0.000449856262 : 0.000578587365)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 5.19164458e-08 : (dark_start_corner == 2 ? 2.88865847e-06 : 2.28348633e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000174736302 : (dark_start_corner == 2 ? 0.000442000299 : 0.000404638422)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999988783 : (dark_start_corner == 2 ? 0.99995096 : 0.999984189)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07832794e-10 : (dark_start_corner == 2 ? 9.78219638e-07 : 1.22355707e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.988438202 : (dark_start_corner == 2 ? 0.979013662 : 0.981789058)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415197947 : (dark_start_corner == 2 ? 0.979002144 : 0.981788392)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999988565 : (dark_start_corner == 2 ? 0.999940191 : 0.999983288)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.60629345e-08 : (dark_start_corner == 2 ? 4.80511512e-07 : 7.99402417e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.30775583e-08 : (dark_start_corner == 2 ? 1.86545317e-07 : 3.90815878e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999988788 : (dark_start_corner == 2 ? 0.999950794 : 0.999984205)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 1.12607108e-12 : (dark_start_corner == 2 ? 8.45340577e-12 : 7.04146079e-13)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999968751 : (dark_start_corner == 2 ? 0.999861397 : 0.999950638)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00825007015 : (dark_start_corner == 2 ? 0.0103130926 : 0.0090150405)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205725978 : (dark_start_corner == 2 ? 0.0254938081 : 0.0224098836)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.04565511 : (dark_start_corner == 2 ? 0.0553118748 : 0.0492696846)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.000228762859 : (dark_start_corner == 2 ? 0.00241091596 : 0.000735247846)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.125575287 : (dark_start_corner == 2 ? 0.197333251 : 0.147992644)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.0599625012 : (dark_start_corner == 2 ? 0.084714408 : 0.0674253116)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.151840947 : (dark_start_corner == 2 ? 0.28550524 : 0.189411679)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.983193017 : (dark_start_corner == 2 ? 0.978268815 : 0.981365323)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999983089 : (dark_start_corner == 2 ? 0.997617432 : 0.999860794)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000228715791 : (dark_start_corner == 2 ? 0.00240916967 : 0.000735035038)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.125584821 : (dark_start_corner == 2 ? 0.197368614 : 0.148008081)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999983089 : (dark_start_corner == 2 ? 0.997617432 : 0.999860794)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.999988872 : (dark_start_corner == 2 ? 0.999959536 : 0.999984577)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999968751 : (dark_start_corner == 2 ? 0.999861397 : 0.999950638)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999988759 : (dark_start_corner == 2 ? 0.999955603 : 0.999984088)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.00064413044 : (dark_start_corner == 2 ? 0.0103736255 : 0.00250347008)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.867155422 : (dark_start_corner == 2 ? 0.916226321 : 0.886504711)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252774513 : (dark_start_corner == 2 ? 0.0302605377 : 0.0271102507)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000638648578 : (dark_start_corner == 2 ? 0.0101632089 : 0.0024744743)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755614723 : (dark_start_corner == 2 ? 0.897665159 : 0.822844964)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755616756 : (dark_start_corner == 2 ? 0.897670358 : 0.822847454)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.280027077 : (dark_start_corner == 2 ? 0.164880124 : 0.274997916)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.1540471e-08 : (dark_start_corner == 2 ? 1.32686975e-06 : 2.30257242e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.78474492e-08 : (dark_start_corner == 2 ? 8.87457868e-07 : 1.54091736e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.491032704 : (dark_start_corner == 2 ? 0.979003397 : 0.981788599)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999988518 : (dark_start_corner == 2 ? 0.999925246 : 0.999983024)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.61857025e-10 : (dark_start_corner == 2 ? 1.95349539e-06 : 2.38841952e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999988613 : (dark_start_corner == 2 ? 0.999941445 : 0.999983528)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.000432610382 : (dark_start_corner == 2 ? 0.00234908001 : 0.00116107358)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612859e-08 : (dark_start_corner == 2 ? 4.79996256e-07 : 7.99296789e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999988778 : (dark_start_corner == 2 ? 0.999950379 : 0.999984161)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.00808220136 : (dark_start_corner == 2 ? 0.0102377974 : 0.00889136778)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200298729 : (dark_start_corner == 2 ? 0.0252536746 : 0.0220118515)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.043527679 : (dark_start_corner == 2 ? 0.054406992 : 0.0477337153)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.000107580449 : (dark_start_corner == 2 ? 0.00057251121 : 0.000286096181)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.000215540145 : (dark_start_corner == 2 ? 0.00115461961 : 0.000574935047)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000323882353 : (dark_start_corner == 2 ? 0.00174668321 : 0.000866574333)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.999988872 : (dark_start_corner == 2 ? 0.999959536 : 0.999984577)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.59928109e-08 : (dark_start_corner == 2 ? 4.78021293e-07 : 7.95882e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999988868 : (dark_start_corner == 2 ? 0.999955351 : 0.999984482)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.0194209926 : (dark_start_corner == 2 ? 0.024708074 : 0.0211922049)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07538158e-07 : (dark_start_corner == 2 ? 3.15333948e-06 : 7.29080547e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.04755266e-07 : (dark_start_corner == 2 ? 1.59885621e-06 : 3.68954453e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999986781 : (dark_start_corner == 2 ? 0.999908521 : 0.99997488)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.0340875031 : (dark_start_corner == 2 ? 0.0511373657 : 0.0466977143)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 6.36955231e-07 : (dark_start_corner == 2 ? 0.0014141739 : 2.85650478e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.999988731 : (dark_start_corner == 2 ? 0.999949584 : 0.999983932)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.06180258e-06 : (dark_start_corner == 2 ? 0.000211331311 : 1.60676322e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.0179854e-06 : (dark_start_corner == 2 ? 0.000119694767 : 1.05419897e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 2.07837596e-10 : (dark_start_corner == 2 ? 9.8303382e-07 : 1.2240613e-08)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999988786 : (dark_start_corner == 2 ? 0.999950968 : 0.999984198)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 2.19220417e-08 : (dark_start_corner == 2 ? 1.29239185e-06 : 1.22885874e-07)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.000109078715 : (dark_start_corner == 2 ? 0.000353259708 : 5.11785475e-05)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.195094948 : (dark_start_corner == 2 ? 0.196070259 : 0.191375533)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.06528215e-06 : (dark_start_corner == 2 ? 0.000607074138 : 3.61849185e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.19049512e-08 : (dark_start_corner == 2 ? 2.81488479e-07 : 1.08452377e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 5.43209696e-05 : (dark_start_corner == 2 ? 4.96583628e-06 : 9.18696021e-06)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.167272287 : (dark_start_corner == 2 ? 0.163962603 : 0.163715804)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999988488 : (dark_start_corner == 2 ? 0.999948593 : 0.999982748)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.22739477e-08 : (dark_start_corner == 2 ? 1.38914436e-06 : 1.24956146e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 2.19220417e-08 : (dark_start_corner == 2 ? 1.29239185e-06 : 1.22885874e-07)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.283166711 : (dark_start_corner == 2 ? 0.191067779 : 0.231483843)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
