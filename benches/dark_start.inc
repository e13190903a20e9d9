* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999988282 : (dark_start_corner == 2 ? 0.999948164 : 0.999982076)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 9.33685293e-06 : (dark_start_corner == 2 ? 4.17021968e-07 : 1.54818513e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.112094267 : (dark_start_corner == 2 ? -2.54665094e-08 : 0.0179321888)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 2.18052176e-07 : (dark_start_corner == 2 ? 3.76425005e-06 : 5.09066259e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165590917 : (dark_start_corner == 2 ? 0.0486360022 : 0.106932312)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.673444628 : (dark_start_corner == 2 ? 0.804488856 : 0.733918491)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.61787317e-08 : (dark_start_corner == 2 ? 3.21347999e-07 : 7.76681063e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.999988114 : (dark_start_corner == 2 ? 0.999919663 : 0.999981397)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.999965968 : (dark_start_corner == 2 ? 0.99986886 : 0.999947403)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000160579356 : (dark_start_corner == 2 ? 0.00137334927 : 0.000408632965)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.000243379281 : (dark_start_corner == 2 ? 0.000450397129 : 0.000578758584)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000174876545 : (dark_start_corner == 2 ? 0.000442721594 : 0.000404863486)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.33986817e-07 : (dark_start_corner == 2 ? 2.43592775e-06 : 7.20324253e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.999988566 : (dark_start_corner == 2 ? 0.999956462 : 0.999983429)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? -2.03117859e-05 : (dark_start_corner == 2 ? 1.75743044e-06 : 4.05636242e-07)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.498412806 : (dark_start_corner == 2 ? 0.468024504 : 0.466962341)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -4.23508318e-06 : (dark_start_corner == 2 ? 3.31881116e-08 : 2.40212736e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -4.49923569e-06 : (dark_start_corner == 2 ? 2.84456389e-08 : 2.25362916e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -4.49712495e-06 : (dark_start_corner == 2 ? 2.37037687e-08 : 2.03993456e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -4.21423044e-06 : (dark_start_corner == 2 ? 1.89624025e-08 : 1.76117517e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -3.63629731e-06 : (dark_start_corner == 2 ? 1.42214432e-08 : 1.4175322e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -2.74963615e-06 : (dark_start_corner == 2 ? 9.48078396e-09 : 1.00925543e-08)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.54142264e-06 : (dark_start_corner == 2 ? 4.74033454e-09 : 5.36630884e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? 9.11652055e-08 : (dark_start_corner == 2 ? 3.68806522e-12 : -1.08209953e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -8.23238295e-10 : (dark_start_corner == 2 ? -1.88170263e-16 : -5.87139057e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 4.37225709e-09 : (dark_start_corner == 2 ? 5.56008103e-07 : 2.80852371e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? -6.90059323e-08 : (dark_start_corner == 2 ? 6.27509249e-07 : 3.65952164e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.91724072e-06 : (dark_start_corner == 2 ? 8.76896518e-06 : 5.64970384e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 9.31779499e-06 : (dark_start_corner == 2 ? 8.62597831e-06 : 5.51431697e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73384279e-08 : (dark_start_corner == 2 ? 1.54796916e-07 : 5.2248341e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000286125198 : (dark_start_corner == 2 ? 9.71699472e-10 : -3.69491427e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -3.71917022e-06 : (dark_start_corner == 2 ? 3.79312898e-08 : 2.48535229e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? -6.91527109e-08 : (dark_start_corner == 2 ? 6.26892989e-07 : 3.65929632e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? -6.9153159e-08 : (dark_start_corner == 2 ? 6.26277355e-07 : 3.65907149e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.0478939241 : (dark_start_corner == 2 ? 0.000569634512 : 0.0035080409)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? -2.04147143e-08 : (dark_start_corner == 2 ? 3.64719108e-06 : 5.40883693e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000286125198 : (dark_start_corner == 2 ? 9.71699472e-10 : -3.69491427e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 5.94758933e-07 : (dark_start_corner == 2 ? 3.62486201e-06 : 1.46745401e-06)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 4.74265442e-07 : (dark_start_corner == 2 ? 2.90103603e-06 : 1.17404726e-06)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 2.76010889e-07 : (dark_start_corner == 2 ? 1.69273868e-06 : 6.84893983e-07)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 6.38911708e-07 : (dark_start_corner == 2 ? 3.86406193e-06 : 1.56504737e-06)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 1.28717092e-05 : (dark_start_corner == 2 ? 3.22818901e-06 : 2.7101885e-07)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 6.37488563e-07 : (dark_start_corner == 2 ? 3.86419867e-06 : 1.56511075e-06)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.999984467 : (dark_start_corner == 2 ? 0.999926923 : 0.999971205)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.701552968 : (dark_start_corner == 2 ? 0.824742376 : 0.76164838)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.02017386e-05 : (dark_start_corner == 2 ? 0.000679784285 : 0.000203672257)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.286542582 : (dark_start_corner == 2 ? 0.332652659 : 0.297525441)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? -1.53088822e-05 : (dark_start_corner == 2 ? 1.316863e-06 : 3.0318917e-07)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? -1.02417446e-05 : (dark_start_corner == 2 ? 8.7733245e-07 : 2.01628826e-07)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? -5.13163686e-06 : (dark_start_corner == 2 ? 4.38493341e-07 : 1.00664606e-07)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? -4.98266739e-06 : (dark_start_corner == 2 ? 2.83735494e-06 : 4.09383679e-07)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? -1.01424625e-05 : (dark_start_corner == 2 ? 2.47541959e-06 : 4.07295955e-07)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? -1.52592504e-05 : (dark_start_corner == 2 ? 2.11556039e-06 : 4.05979057e-07)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? -2.03117859e-05 : (dark_start_corner == 2 ? 1.75743044e-06 : 4.05636242e-07)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 1.9871243e-07 : (dark_start_corner == 2 ? 3.20171297e-06 : 4.12033048e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.41181414e-05 : (dark_start_corner == 2 ? 9.00792675e-05 : 0.000115245501)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 8.94105454e-05 : (dark_start_corner == 2 ? 0.000180158575 : 0.000230617601)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.00013701872 : (dark_start_corner == 2 ? 0.000270237947 : 0.000346242809)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000188020289 : (dark_start_corner == 2 ? 0.000360317458 : 0.000462247602)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.000159373782 : (dark_start_corner == 2 ? 0.000301519332 : 0.000385654402)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 7.89130215e-05 : (dark_start_corner == 2 ? 0.000152641714 : 0.000192975318)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.52561798e-05 : (dark_start_corner == 2 ? 8.85428335e-05 : 7.97793072e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.30763907e-05 : (dark_start_corner == 2 ? 0.000177086033 : 0.000159857243)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.59305121e-05 : (dark_start_corner == 2 ? 0.000265629991 : 0.000240532297)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000126012212 : (dark_start_corner == 2 ? 0.000354175061 : 0.000322102083)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 2.1805218e-07 : (dark_start_corner == 2 ? 3.76425005e-06 : 5.09066273e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.000243379281 : (dark_start_corner == 2 ? 0.000450397129 : 0.000578758584)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 2.18052179e-07 : (dark_start_corner == 2 ? 3.76425005e-06 : 5.09066272e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000174876545 : (dark_start_corner == 2 ? 0.000442721594 : 0.000404863486)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999988477 : (dark_start_corner == 2 ? 0.999947887 : 0.999983041)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07832601e-10 : (dark_start_corner == 2 ? 9.78227457e-07 : 1.22356039e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.988442178 : (dark_start_corner == 2 ? 0.979010589 : 0.98178791)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415143986 : (dark_start_corner == 2 ? 0.978999071 : 0.981787244)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999988258 : (dark_start_corner == 2 ? 0.999937117 : 0.99998214)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.60629237e-08 : (dark_start_corner == 2 ? 4.80510332e-07 : 7.99400745e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.30775616e-08 : (dark_start_corner == 2 ? 1.8654449e-07 : 3.90815001e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999988481 : (dark_start_corner == 2 ? 0.999947721 : 0.999983057)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 1.12821059e-12 : (dark_start_corner == 2 ? 1.13693756e-11 : 7.25001545e-13)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999968444 : (dark_start_corner == 2 ? 0.999858323 : 0.99994949)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00825006999 : (dark_start_corner == 2 ? 0.0103130903 : 0.00901503984)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205725972 : (dark_start_corner == 2 ? 0.0254938009 : 0.0224098814)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.0456551077 : (dark_start_corner == 2 ? 0.0553118481 : 0.0492696754)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.0002287624 : (dark_start_corner == 2 ? 0.00241088849 : 0.000735243799)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.125575314 : (dark_start_corner == 2 ? 0.197332821 : 0.147992509)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.0599625041 : (dark_start_corner == 2 ? 0.0847143695 : 0.0674252891)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.151841014 : (dark_start_corner == 2 ? 0.285504408 : 0.189411569)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.983192711 : (dark_start_corner == 2 ? 0.978265744 : 0.981364174)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999982815 : (dark_start_corner == 2 ? 0.997614342 : 0.999859686)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000228715332 : (dark_start_corner == 2 ? 0.00240914221 : 0.000735030992)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.125584848 : (dark_start_corner == 2 ? 0.197368184 : 0.148007946)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999982815 : (dark_start_corner == 2 ? 0.997614342 : 0.999859686)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.999988566 : (dark_start_corner == 2 ? 0.999956462 : 0.999983429)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999968444 : (dark_start_corner == 2 ? 0.999858323 : 0.99994949)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999988282 : (dark_start_corner == 2 ? 0.999948164 : 0.999982076)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.000644138115 : (dark_start_corner == 2 ? 0.0103737525 : 0.00250349053)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.867154441 : (dark_start_corner == 2 ? 0.916222509 : 0.886502873)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252774496 : (dark_start_corner == 2 ? 0.0302605183 : 0.0271102437)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000638656179 : (dark_start_corner == 2 ? 0.0101633335 : 0.00247449448)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755614694 : (dark_start_corner == 2 ? 0.897667032 : 0.822844962)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755616727 : (dark_start_corner == 2 ? 0.897672231 : 0.822847452)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.280022758 : (dark_start_corner == 2 ? 0.164880739 : 0.274998054)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.15404849e-08 : (dark_start_corner == 2 ? 1.32691279e-06 : 2.30257451e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.78474654e-08 : (dark_start_corner == 2 ? 8.87488155e-07 : 1.54091956e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.491043018 : (dark_start_corner == 2 ? 0.979000324 : 0.981787451)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999988211 : (dark_start_corner == 2 ? 0.999922173 : 0.999981876)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.6185686e-10 : (dark_start_corner == 2 ? 1.95351113e-06 : 2.3884267e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999988307 : (dark_start_corner == 2 ? 0.999938372 : 0.99998238)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.000432605278 : (dark_start_corner == 2 ? 0.00234907373 : 0.00116106874)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612752e-08 : (dark_start_corner == 2 ? 4.79995073e-07 : 7.99295115e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999988471 : (dark_start_corner == 2 ? 0.999947305 : 0.999983013)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.00808220137 : (dark_start_corner == 2 ? 0.0102377987 : 0.00889136785)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200298729 : (dark_start_corner == 2 ? 0.0252536789 : 0.0220118516)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.0435276788 : (dark_start_corner == 2 ? 0.0544070087 : 0.0477337154)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.000107579242 : (dark_start_corner == 2 ? 0.000572509687 : 0.000286095159)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.0002155377 : (dark_start_corner == 2 ? 0.00115461653 : 0.000574932885)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000323878617 : (dark_start_corner == 2 ? 0.00174667855 : 0.000866570902)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.999988566 : (dark_start_corner == 2 ? 0.999956462 : 0.999983429)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.59927735e-08 : (dark_start_corner == 2 ? 4.7799003e-07 : 7.95873286e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999988561 : (dark_start_corner == 2 ? 0.999952277 : 0.999983334)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.019420992 : (dark_start_corner == 2 ? 0.0247080666 : 0.0211922024)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07538308e-07 : (dark_start_corner == 2 ? 3.15341658e-06 : 7.29082354e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.0475534e-07 : (dark_start_corner == 2 ? 1.59889444e-06 : 3.68955335e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999982287 : (dark_start_corner == 2 ? 0.99980891 : 0.999954992)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.0392007649 : (dark_start_corner == 2 ? 0.052092123 : 0.0476161234)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 1.79347544e-06 : (dark_start_corner == 2 ? 0.000689728226 : 2.2126402e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.999988425 : (dark_start_corner == 2 ? 0.999946511 : 0.999982784)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.0667887e-06 : (dark_start_corner == 2 ? 0.000211768091 : 1.60937248e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.02046941e-06 : (dark_start_corner == 2 ? 0.000119907338 : 1.05548296e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 4.87665966e-07 : (dark_start_corner == 2 ? 2.73665448e-05 : 2.65147766e-06)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999988481 : (dark_start_corner == 2 ? 0.999947931 : 0.999983056)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 2.19220905e-08 : (dark_start_corner == 2 ? 1.2923855e-06 : 1.22885372e-07)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.000109078955 : (dark_start_corner == 2 ? 0.000353259591 : 5.11790066e-05)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.19509566 : (dark_start_corner == 2 ? 0.196069865 : 0.191375382)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.06531595e-06 : (dark_start_corner == 2 ? 0.000607074183 : 3.61849754e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.19041988e-08 : (dark_start_corner == 2 ? 2.81476605e-07 : 1.08496569e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 5.43209293e-05 : (dark_start_corner == 2 ? 4.96580233e-06 : 9.18697465e-06)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.16727485 : (dark_start_corner == 2 ? 0.163962201 : 0.163715656)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999988181 : (dark_start_corner == 2 ? 0.99994552 : 0.9999816)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.22739199e-08 : (dark_start_corner == 2 ? 1.38913855e-06 : 1.24955639e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 2.19220905e-08 : (dark_start_corner == 2 ? 1.2923855e-06 : 1.22885372e-07)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.283166687 : (dark_start_corner == 2 ? 0.191067743 : 0.231483801)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
