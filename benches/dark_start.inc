* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999986376 : (dark_start_corner == 2 ? 0.999944175 : 0.999979617)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 8.65120603e-06 : (dark_start_corner == 2 ? 4.18944925e-07 : 1.52242432e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.103903721 : (dark_start_corner == 2 ? -4.84170556e-08 : 0.0176186044)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 2.18039926e-07 : (dark_start_corner == 2 ? 3.76432783e-06 : 5.09130894e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165483988 : (dark_start_corner == 2 ? 0.048905513 : 0.106855055)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.67360095 : (dark_start_corner == 2 ? 0.804281404 : 0.734063278)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.61786658e-08 : (dark_start_corner == 2 ? 3.21345518e-07 : 7.76677206e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.999986208 : (dark_start_corner == 2 ? 0.999915661 : 0.999978943)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.999964147 : (dark_start_corner == 2 ? 0.999864243 : 0.999945039)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000161169119 : (dark_start_corner == 2 ? 0.0013635455 : 0.000409610118)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.000248335649 : (dark_start_corner == 2 ? 0.00044992146 : 0.000575739757)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000173495026 : (dark_start_corner == 2 ? 0.000442409773 : 0.000404777856)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.34813022e-07 : (dark_start_corner == 2 ? 2.42122453e-06 : 7.21798713e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.99998666 : (dark_start_corner == 2 ? 0.99995246 : 0.999980975)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? -1.25853738e-05 : (dark_start_corner == 2 ? 1.75536663e-06 : 4.06189494e-07)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.475053241 : (dark_start_corner == 2 ? 0.463651959 : 0.450680431)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -6.09976849e-06 : (dark_start_corner == 2 ? 3.26676989e-08 : 2.32723172e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -6.00319102e-06 : (dark_start_corner == 2 ? 2.79981813e-08 : 2.18434427e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -5.65852187e-06 : (dark_start_corner == 2 ? 2.33296945e-08 : 1.97796676e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -5.05910047e-06 : (dark_start_corner == 2 ? 1.86621655e-08 : 1.7082416e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -4.19872591e-06 : (dark_start_corner == 2 ? 1.39955045e-08 : 1.37534308e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -3.07181002e-06 : (dark_start_corner == 2 ? 9.32963717e-09 : 9.795005e-09)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.67353222e-06 : (dark_start_corner == 2 ? 4.66449442e-09 : 5.20956007e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? 4.89942663e-09 : (dark_start_corner == 2 ? -2.46089743e-11 : -1.13275817e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -3.70548607e-10 : (dark_start_corner == 2 ? -3.34823903e-14 : -6.14221274e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 4.27737374e-08 : (dark_start_corner == 2 ? 5.58153515e-07 : 2.80841103e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? 7.74832023e-09 : (dark_start_corner == 2 ? 6.30601055e-07 : 3.65937637e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.83367829e-06 : (dark_start_corner == 2 ? 8.63435691e-06 : 5.40630727e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 6.57195912e-06 : (dark_start_corner == 2 ? 8.49335884e-06 : 5.27803371e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73471449e-08 : (dark_start_corner == 2 ? 1.55199514e-07 : 5.22416853e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000240562725 : (dark_start_corner == 2 ? 8.52275342e-10 : -3.61436119e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -5.95523178e-06 : (dark_start_corner == 2 ? 3.73383541e-08 : 2.40652358e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? 7.65201179e-09 : (dark_start_corner == 2 ? 6.29981705e-07 : 3.6591516e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? 7.65138085e-09 : (dark_start_corner == 2 ? 6.29363034e-07 : 3.65892678e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.0395739816 : (dark_start_corner == 2 ? 0.000562875954 : 0.00335478115)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? -9.76613627e-08 : (dark_start_corner == 2 ? 3.59131434e-06 : 5.38925247e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000240562725 : (dark_start_corner == 2 ? 8.52275343e-10 : -3.61436119e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 5.86327897e-07 : (dark_start_corner == 2 ? 3.63310715e-06 : 1.46775413e-06)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 4.68684692e-07 : (dark_start_corner == 2 ? 2.90773451e-06 : 1.1742393e-06)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 2.73241857e-07 : (dark_start_corner == 2 ? 1.69668815e-06 : 6.84985987e-07)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 6.26866359e-07 : (dark_start_corner == 2 ? 3.87262841e-06 : 1.56545088e-06)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 7.14076798e-06 : (dark_start_corner == 2 ? 3.22867877e-06 : 2.67352096e-07)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 6.26171311e-07 : (dark_start_corner == 2 ? 3.8727865e-06 : 1.56552724e-06)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.999982488 : (dark_start_corner == 2 ? 0.99992303 : 0.999968612)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.702112848 : (dark_start_corner == 2 ? 0.8245631 : 0.762044969)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.04957008e-05 : (dark_start_corner == 2 ? 0.000674987557 : 0.000204157224)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.266523964 : (dark_start_corner == 2 ? 0.328634536 : 0.283575755)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? -9.48125067e-06 : (dark_start_corner == 2 ? 1.31534476e-06 : 3.0373064e-07)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? -6.34099831e-06 : (dark_start_corner == 2 ? 8.76331425e-07 : 2.02053458e-07)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? -3.17656054e-06 : (dark_start_corner == 2 ? 4.37995655e-07 : 1.00896629e-07)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? -3.02759983e-06 : (dark_start_corner == 2 ? 2.83692916e-06 : 4.09666588e-07)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? -6.24172208e-06 : (dark_start_corner == 2 ? 2.47446654e-06 : 4.07754516e-07)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? -9.43162182e-06 : (dark_start_corner == 2 ? 2.11406614e-06 : 4.06537492e-07)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? -1.25853738e-05 : (dark_start_corner == 2 ? 1.75536663e-06 : 4.06189494e-07)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 1.98700814e-07 : (dark_start_corner == 2 ? 3.20180875e-06 : 4.12100883e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.54833986e-05 : (dark_start_corner == 2 ? 8.9984115e-05 : 0.000114642644)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 9.20491278e-05 : (dark_start_corner == 2 ? 0.000179968279 : 0.000229411689)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.000140745892 : (dark_start_corner == 2 ? 0.000269952522 : 0.0003444335)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000192552742 : (dark_start_corner == 2 ? 0.000359936896 : 0.000459834167)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.000162948184 : (dark_start_corner == 2 ? 0.000301202256 : 0.000383642349)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 8.07822268e-05 : (dark_start_corner == 2 ? 0.000152483221 : 0.000191969502)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.49742465e-05 : (dark_start_corner == 2 ? 8.84804706e-05 : 7.976295e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.25067152e-05 : (dark_start_corner == 2 ? 0.000176961308 : 0.000159824423)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.50680861e-05 : (dark_start_corner == 2 ? 0.00026544288 : 0.000240482261)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000124866624 : (dark_start_corner == 2 ? 0.00035392558 : 0.000322034445)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 2.1803993e-07 : (dark_start_corner == 2 ? 3.76432783e-06 : 5.09130908e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.000248335649 : (dark_start_corner == 2 ? 0.00044992146 : 0.000575739757)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 2.18039929e-07 : (dark_start_corner == 2 ? 3.76432783e-06 : 5.09130906e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000173495026 : (dark_start_corner == 2 ? 0.000442409773 : 0.000404777856)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999986571 : (dark_start_corner == 2 ? 0.999943885 : 0.999980586)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07831317e-10 : (dark_start_corner == 2 ? 9.78230572e-07 : 1.22356386e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.877901787 : (dark_start_corner == 2 ? 0.979006587 : 0.981785456)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415140162 : (dark_start_corner == 2 ? 0.978995069 : 0.98178479)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999986352 : (dark_start_corner == 2 ? 0.999933115 : 0.999979686)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.60628522e-08 : (dark_start_corner == 2 ? 4.80512797e-07 : 7.99396888e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.30293583e-08 : (dark_start_corner == 2 ? 1.86543411e-07 : 3.90813116e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999986575 : (dark_start_corner == 2 ? 0.999943721 : 0.999980603)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 7.9487922e-13 : (dark_start_corner == 2 ? 1.13612859e-11 : 7.06828571e-13)}
.nodeset v(xdut.xref.copy_1)={dark_start_corner == 1 ? 0.973475721 : (dark_start_corner == 2 ? 0.965807431 : 0.970619311)}
.nodeset v(xdut.xref.copy_2)={dark_start_corner == 1 ? 0.990098335 : (dark_start_corner == 2 ? 0.987117952 : 0.989002477)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999966404 : (dark_start_corner == 2 ? 0.999853681 : 0.999946858)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00824976167 : (dark_start_corner == 2 ? 0.0103152349 : 0.00901472988)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205719243 : (dark_start_corner == 2 ? 0.0254982612 : 0.022409216)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.0456537387 : (dark_start_corner == 2 ? 0.0553194118 : 0.0492684012)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.000229603139 : (dark_start_corner == 2 ? 0.00239348693 : 0.000737007157)}
.nodeset v(xdut.xref.diode_copy)={dark_start_corner == 1 ? 0.271194917 : (dark_start_corner == 2 ? 0.191677396 : 0.223955319)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.124059858 : (dark_start_corner == 2 ? 0.198703811 : 0.145999263)}
.nodeset v(xdut.xref.pbias_1)={dark_start_corner == 1 ? 0.973534123 : (dark_start_corner == 2 ? 0.96597174 : 0.970706034)}
.nodeset v(xdut.xref.pbias_2)={dark_start_corner == 1 ? 0.990113225 : (dark_start_corner == 2 ? 0.987160411 : 0.98902468)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.0543354869 : (dark_start_corner == 2 ? 0.0778671844 : 0.0612676669)}
.nodeset v(xdut.xref.ptat_1)={dark_start_corner == 1 ? 0.0769109051 : (dark_start_corner == 2 ? 0.105777439 : 0.0859846048)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.156496364 : (dark_start_corner == 2 ? 0.285556862 : 0.193167418)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.983193831 : (dark_start_corner == 2 ? 0.978255425 : 0.98136519)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999980857 : (dark_start_corner == 2 ? 0.997622264 : 0.999856693)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000229556072 : (dark_start_corner == 2 ? 0.0023917406 : 0.000736794353)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.124069245 : (dark_start_corner == 2 ? 0.198739522 : 0.146014429)}
.nodeset v(xdut.xref.vref_copy)={dark_start_corner == 1 ? 0.473340746 : (dark_start_corner == 2 ? 0.472227369 : 0.44914074)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999980857 : (dark_start_corner == 2 ? 0.997622264 : 0.999856693)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.99998666 : (dark_start_corner == 2 ? 0.99995246 : 0.999980975)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999966404 : (dark_start_corner == 2 ? 0.999853681 : 0.999946858)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999986376 : (dark_start_corner == 2 ? 0.999944175 : 0.999979617)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.000594171164 : (dark_start_corner == 2 ? 0.0102362955 : 0.00240887317)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.867002063 : (dark_start_corner == 2 ? 0.916071248 : 0.886394499)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252764725 : (dark_start_corner == 2 ? 0.0302656587 : 0.0271093497)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000588440744 : (dark_start_corner == 2 ? 0.0100238236 : 0.00237885994)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755718849 : (dark_start_corner == 2 ? 0.897421082 : 0.822919396)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755720874 : (dark_start_corner == 2 ? 0.897426322 : 0.82292188)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.279559799 : (dark_start_corner == 2 ? 0.164871482 : 0.275000387)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.15403803e-08 : (dark_start_corner == 2 ? 1.32691029e-06 : 2.30256948e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.78473944e-08 : (dark_start_corner == 2 ? 8.87486429e-07 : 1.54091614e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.482954376 : (dark_start_corner == 2 ? 0.978996321 : 0.981784997)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999986305 : (dark_start_corner == 2 ? 0.999918171 : 0.999979421)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.61856157e-10 : (dark_start_corner == 2 ? 1.95351741e-06 : 2.38843431e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999986401 : (dark_start_corner == 2 ? 0.99993437 : 0.999979925)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.000434266635 : (dark_start_corner == 2 ? 0.00233109846 : 0.00116402013)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612096e-08 : (dark_start_corner == 2 ? 4.79993511e-07 : 7.99291523e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999986566 : (dark_start_corner == 2 ? 0.999943307 : 0.999980558)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.00808198736 : (dark_start_corner == 2 ? 0.0102397342 : 0.00889112363)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200294992 : (dark_start_corner == 2 ? 0.0252574868 : 0.0220113941)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.0435274598 : (dark_start_corner == 2 ? 0.0544121696 : 0.0477332296)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.0001079893 : (dark_start_corner == 2 ? 0.000568258907 : 0.000286810029)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.000216361305 : (dark_start_corner == 2 ? 0.00114595878 : 0.000576377628)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000325119307 : (dark_start_corner == 2 ? 0.00173344905 : 0.00086876099)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.99998666 : (dark_start_corner == 2 ? 0.99995246 : 0.999980975)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.59927108e-08 : (dark_start_corner == 2 ? 4.77988505e-07 : 7.95869691e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999986655 : (dark_start_corner == 2 ? 0.999948276 : 0.999980879)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.0194209881 : (dark_start_corner == 2 ? 0.0247080571 : 0.0211921972)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07539255e-07 : (dark_start_corner == 2 ? 3.15343307e-06 : 7.29085676e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.04755806e-07 : (dark_start_corner == 2 ? 1.59890227e-06 : 3.6895695e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999980382 : (dark_start_corner == 2 ? 0.999804908 : 0.999952535)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.0392003252 : (dark_start_corner == 2 ? 0.0520920427 : 0.0476160774)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 1.79351774e-06 : (dark_start_corner == 2 ? 0.000689797583 : 2.21277204e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.999986519 : (dark_start_corner == 2 ? 0.999942509 : 0.99998033)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.0667676e-06 : (dark_start_corner == 2 ? 0.000211767013 : 1.60935965e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.02045504e-06 : (dark_start_corner == 2 ? 0.000119906566 : 1.055474e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 4.87662132e-07 : (dark_start_corner == 2 ? 2.73663296e-05 : 2.65145234e-06)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999986575 : (dark_start_corner == 2 ? 0.999943929 : 0.999980602)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 2.19031416e-08 : (dark_start_corner == 2 ? 1.29325067e-06 : 1.22882903e-07)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.000109009722 : (dark_start_corner == 2 ? 0.00035135361 : 5.12051333e-05)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.194912496 : (dark_start_corner == 2 ? 0.196075401 : 0.19137464)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.06747938e-06 : (dark_start_corner == 2 ? 0.000602978702 : 3.62705209e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.19279051e-08 : (dark_start_corner == 2 ? 2.82075913e-07 : 1.08492382e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 5.43215008e-05 : (dark_start_corner == 2 ? 4.95108065e-06 : 9.18840334e-06)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.166632435 : (dark_start_corner == 2 ? 0.164000236 : 0.163713251)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999986275 : (dark_start_corner == 2 ? 0.999941518 : 0.999979146)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.22737473e-08 : (dark_start_corner == 2 ? 1.38913095e-06 : 1.24954551e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 2.19031416e-08 : (dark_start_corner == 2 ? 1.29325067e-06 : 1.22882903e-07)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.271568002 : (dark_start_corner == 2 ? 0.189539276 : 0.224313131)}
.nodeset v(xdut.xvref.feed_1)={dark_start_corner == 1 ? 0.973503191 : (dark_start_corner == 2 ? 0.965853354 : 0.970651332)}
.nodeset v(xdut.xvref.feed_2)={dark_start_corner == 1 ? 0.990105335 : (dark_start_corner == 2 ? 0.987129802 : 0.989010669)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
