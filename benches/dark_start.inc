* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999986387 : (dark_start_corner == 2 ? 0.999944367 : 0.999979663)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 8.65816334e-06 : (dark_start_corner == 2 ? 4.19984544e-07 : 1.52422213e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.10398698 : (dark_start_corner == 2 ? -1.4932224e-08 : 0.0176407148)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 2.18039369e-07 : (dark_start_corner == 2 ? 3.76578198e-06 : 5.09136986e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165484064 : (dark_start_corner == 2 ? 0.0489058482 : 0.106855102)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.673601052 : (dark_start_corner == 2 ? 0.804281238 : 0.734063445)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.61786639e-08 : (dark_start_corner == 2 ? 3.21345639e-07 : 7.76677282e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.999986219 : (dark_start_corner == 2 ? 0.999915854 : 0.999978989)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.999964159 : (dark_start_corner == 2 ? 0.999864445 : 0.999945085)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000161168698 : (dark_start_corner == 2 ? 0.00136353623 : 0.000409609501)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.00024824331 : (dark_start_corner == 2 ? 0.000449203224 : 0.000575377664)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000173493893 : (dark_start_corner == 2 ? 0.000442151791 : 0.000404756562)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.34214163e-07 : (dark_start_corner == 2 ? 2.42100783e-06 : 7.21511436e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.999986671 : (dark_start_corner == 2 ? 0.999952653 : 0.999981021)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? -1.26586115e-05 : (dark_start_corner == 2 ? 1.7962925e-06 : 4.04659407e-07)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.474374647 : (dark_start_corner == 2 ? 0.456310064 : 0.448669212)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -6.09289126e-06 : (dark_start_corner == 2 ? 3.20355996e-08 : 2.33095503e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -5.99750021e-06 : (dark_start_corner == 2 ? 2.74569827e-08 : 2.1876135e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -5.65399144e-06 : (dark_start_corner == 2 ? 2.28792091e-08 : 1.98075095e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -5.05568162e-06 : (dark_start_corner == 2 ? 1.83021907e-08 : 1.71048051e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -4.19634396e-06 : (dark_start_corner == 2 ? 1.37258371e-08 : 1.37698548e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -3.07036251e-06 : (dark_start_corner == 2 ? 9.15007211e-09 : 9.80520266e-09)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.6728906e-06 : (dark_start_corner == 2 ? 4.5748189e-09 : 5.21396564e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? 5.99341501e-09 : (dark_start_corner == 2 ? -4.77255474e-12 : -1.13230309e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -3.7303718e-10 : (dark_start_corner == 2 ? -1.87164734e-14 : -6.15765852e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 4.23531502e-08 : (dark_start_corner == 2 ? 5.58188438e-07 : 2.80744983e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? 6.9096142e-09 : (dark_start_corner == 2 ? 6.30644106e-07 : 3.65791235e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.82915978e-06 : (dark_start_corner == 2 ? 8.46531523e-06 : 5.37518633e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 6.59212631e-06 : (dark_start_corner == 2 ? 8.32762059e-06 : 5.2479886e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73465008e-08 : (dark_start_corner == 2 ? 1.55209687e-07 : 5.22276485e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000240494492 : (dark_start_corner == 2 ? 9.43338977e-10 : -3.62308113e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -5.94715513e-06 : (dark_start_corner == 2 ? 3.66151433e-08 : 2.4107317e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? 6.81276229e-09 : (dark_start_corner == 2 ? 6.30024733e-07 : 3.65768709e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? 6.81213462e-09 : (dark_start_corner == 2 ? 6.29406019e-07 : 3.65746237e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.0396438064 : (dark_start_corner == 2 ? 0.000551789131 : 0.00333621276)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? -9.74977783e-08 : (dark_start_corner == 2 ? 3.52102165e-06 : 5.36751454e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000240494492 : (dark_start_corner == 2 ? 9.43338978e-10 : -3.62308113e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 0.00021845386 : (dark_start_corner == 2 ? 0.00176450119 : 0.000611445471)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 0.000145504954 : (dark_start_corner == 2 ? 0.00116629164 : 0.00040634575)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 7.26872473e-05 : (dark_start_corner == 2 ? 0.000578247606 : 0.000202536863)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 0.000290893945 : (dark_start_corner == 2 ? 0.00235973595 : 0.000815438575)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 0.000291559919 : (dark_start_corner == 2 ? 0.00237374402 : 0.000817947725)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 0.000291534711 : (dark_start_corner == 2 ? 0.0023732661 : 0.000817855236)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.999982499 : (dark_start_corner == 2 ? 0.999923105 : 0.999968641)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.702126234 : (dark_start_corner == 2 ? 0.824711764 : 0.762085379)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.04954894e-05 : (dark_start_corner == 2 ? 0.000674983035 : 0.000204156894)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.265939874 : (dark_start_corner == 2 ? 0.322325215 : 0.281844642)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? -9.53639612e-06 : (dark_start_corner == 2 ? 1.34602759e-06 : 3.02611257e-07)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? -6.37786942e-06 : (dark_start_corner == 2 ? 8.96781858e-07 : 2.01314037e-07)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? -3.19502911e-06 : (dark_start_corner == 2 ? 4.48219546e-07 : 1.00527805e-07)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? -3.0460689e-06 : (dark_start_corner == 2 ? 2.84824641e-06 : 4.09302393e-07)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? -6.27859353e-06 : (dark_start_corner == 2 ? 2.49564534e-06 : 4.07018173e-07)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? -9.48676744e-06 : (dark_start_corner == 2 ? 2.14511299e-06 : 4.05419646e-07)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? -1.26586115e-05 : (dark_start_corner == 2 ? 1.7962925e-06 : 4.04659407e-07)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 1.98700147e-07 : (dark_start_corner == 2 ? 3.20326811e-06 : 4.12107078e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.54655365e-05 : (dark_start_corner == 2 ? 8.98404643e-05 : 0.000114570732)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 9.20136626e-05 : (dark_start_corner == 2 ? 0.000179680977 : 0.000229267582)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.000140692456 : (dark_start_corner == 2 ? 0.000269521577 : 0.000344217005)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000192479972 : (dark_start_corner == 2 ? 0.000359362299 : 0.00045954514)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.000162886218 : (dark_start_corner == 2 ? 0.0003007239 : 0.000383401221)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 8.07509966e-05 : (dark_start_corner == 2 ? 0.000152244761 : 0.000191849021)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.4972783e-05 : (dark_start_corner == 2 ? 8.84288602e-05 : 7.97587455e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.25040477e-05 : (dark_start_corner == 2 ? 0.000176858092 : 0.000159815918)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.50647985e-05 : (dark_start_corner == 2 ? 0.000265288066 : 0.000240469739)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000124863863 : (dark_start_corner == 2 ? 0.000353719171 : 0.000322017701)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 2.18039373e-07 : (dark_start_corner == 2 ? 3.76578198e-06 : 5.09137e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.00024824331 : (dark_start_corner == 2 ? 0.000449203224 : 0.000575377664)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 2.18039372e-07 : (dark_start_corner == 2 ? 3.76578198e-06 : 5.09136998e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000173493893 : (dark_start_corner == 2 ? 0.000442151791 : 0.000404756562)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999986582 : (dark_start_corner == 2 ? 0.999944077 : 0.999980632)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07831331e-10 : (dark_start_corner == 2 ? 9.78230421e-07 : 1.2235638e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.878060737 : (dark_start_corner == 2 ? 0.979006779 : 0.981785502)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415139703 : (dark_start_corner == 2 ? 0.978995262 : 0.981784836)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999986363 : (dark_start_corner == 2 ? 0.999933308 : 0.999979732)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.60628522e-08 : (dark_start_corner == 2 ? 4.80512812e-07 : 7.99396955e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.3029362e-08 : (dark_start_corner == 2 ? 1.86543463e-07 : 3.90813151e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999986586 : (dark_start_corner == 2 ? 0.999943913 : 0.999980649)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 7.97566141e-13 : (dark_start_corner == 2 ? 1.13526967e-11 : 7.07375537e-13)}
.nodeset v(xdut.xref.copy_1)={dark_start_corner == 1 ? 0.973475735 : (dark_start_corner == 2 ? 0.965807608 : 0.970619362)}
.nodeset v(xdut.xref.copy_2)={dark_start_corner == 1 ? 0.990098348 : (dark_start_corner == 2 ? 0.987118137 : 0.989002525)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999966415 : (dark_start_corner == 2 ? 0.999853872 : 0.999946904)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00824976189 : (dark_start_corner == 2 ? 0.0103152377 : 0.00901473004)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205719248 : (dark_start_corner == 2 ? 0.0254982672 : 0.0224092164)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.0456537397 : (dark_start_corner == 2 ? 0.055319423 : 0.0492684022)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.000229602544 : (dark_start_corner == 2 ? 0.00239346702 : 0.000737006196)}
.nodeset v(xdut.xref.diode_copy)={dark_start_corner == 1 ? 0.271195043 : (dark_start_corner == 2 ? 0.191677974 : 0.223955415)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.124060115 : (dark_start_corner == 2 ? 0.198705053 : 0.145999448)}
.nodeset v(xdut.xref.pbias_1)={dark_start_corner == 1 ? 0.973534137 : (dark_start_corner == 2 ? 0.965971916 : 0.970706085)}
.nodeset v(xdut.xref.pbias_2)={dark_start_corner == 1 ? 0.990113237 : (dark_start_corner == 2 ? 0.987160596 : 0.989024728)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.0543355329 : (dark_start_corner == 2 ? 0.0778673895 : 0.0612676978)}
.nodeset v(xdut.xref.ptat_1)={dark_start_corner == 1 ? 0.0769109517 : (dark_start_corner == 2 ? 0.105777643 : 0.0859846369)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.156496463 : (dark_start_corner == 2 ? 0.285558396 : 0.193167413)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.983193844 : (dark_start_corner == 2 ? 0.978255606 : 0.981365239)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999980878 : (dark_start_corner == 2 ? 0.99762246 : 0.9998567)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000229555477 : (dark_start_corner == 2 ? 0.00239172069 : 0.000736793391)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.124069502 : (dark_start_corner == 2 ? 0.198740764 : 0.146014614)}
.nodeset v(xdut.xref.vref_copy)={dark_start_corner == 1 ? 0.473341234 : (dark_start_corner == 2 ? 0.472229793 : 0.449141081)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999980878 : (dark_start_corner == 2 ? 0.99762246 : 0.9998567)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.999986671 : (dark_start_corner == 2 ? 0.999952653 : 0.999981021)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999966415 : (dark_start_corner == 2 ? 0.999853872 : 0.999946904)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999986387 : (dark_start_corner == 2 ? 0.999944367 : 0.999979663)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.000592764056 : (dark_start_corner == 2 ? 0.0101211598 : 0.00239733003)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.867003603 : (dark_start_corner == 2 ? 0.915946432 : 0.886382383)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252764732 : (dark_start_corner == 2 ? 0.0302656664 : 0.0271093505)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000587024976 : (dark_start_corner == 2 ? 0.00990543011 : 0.00236717326)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755718761 : (dark_start_corner == 2 ? 0.897420775 : 0.822919394)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755720786 : (dark_start_corner == 2 ? 0.897426015 : 0.822921878)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.279559626 : (dark_start_corner == 2 ? 0.164871485 : 0.275000394)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.15403801e-08 : (dark_start_corner == 2 ? 1.3269104e-06 : 2.30256957e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.78473944e-08 : (dark_start_corner == 2 ? 8.87486507e-07 : 1.54091621e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.482946191 : (dark_start_corner == 2 ? 0.978996513 : 0.981785043)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999986316 : (dark_start_corner == 2 ? 0.999918363 : 0.999979467)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.61855993e-10 : (dark_start_corner == 2 ? 1.95351711e-06 : 2.38843416e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999986412 : (dark_start_corner == 2 ? 0.999934562 : 0.999979971)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.000434265545 : (dark_start_corner == 2 ? 0.00233107718 : 0.00116401853)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612099e-08 : (dark_start_corner == 2 ? 4.79993585e-07 : 7.99291591e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999986577 : (dark_start_corner == 2 ? 0.999943499 : 0.999980604)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.0080819875 : (dark_start_corner == 2 ? 0.0102397366 : 0.00889112375)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200294994 : (dark_start_corner == 2 ? 0.0252574916 : 0.0220113943)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.0435274598 : (dark_start_corner == 2 ? 0.0544121761 : 0.0477332302)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.000107989033 : (dark_start_corner == 2 ? 0.000568253915 : 0.00028680957)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.000216360771 : (dark_start_corner == 2 ? 0.00114594859 : 0.000576376749)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000325118499 : (dark_start_corner == 2 ? 0.00173343343 : 0.000868759732)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.999986671 : (dark_start_corner == 2 ? 0.999952653 : 0.999981021)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.5992708e-08 : (dark_start_corner == 2 ? 4.77988581e-07 : 7.95869764e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999986666 : (dark_start_corner == 2 ? 0.999948468 : 0.999980925)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.0194209882 : (dark_start_corner == 2 ? 0.0247080575 : 0.0211921973)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07539249e-07 : (dark_start_corner == 2 ? 3.15343227e-06 : 7.29085614e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.04755803e-07 : (dark_start_corner == 2 ? 1.59890189e-06 : 3.6895692e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999980391 : (dark_start_corner == 2 ? 0.999805101 : 0.999952581)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.0392003307 : (dark_start_corner == 2 ? 0.0520920466 : 0.0476160783)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 1.79351695e-06 : (dark_start_corner == 2 ? 0.00068979424 : 2.21276956e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.99998653 : (dark_start_corner == 2 ? 0.999942701 : 0.999980376)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.06676762e-06 : (dark_start_corner == 2 ? 0.000211767063 : 1.60935989e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.02045505e-06 : (dark_start_corner == 2 ? 0.000119906603 : 1.05547417e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 4.87662154e-07 : (dark_start_corner == 2 ? 2.736634e-05 : 2.65145282e-06)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999986586 : (dark_start_corner == 2 ? 0.999944121 : 0.999980648)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 9.13408772e-10 : (dark_start_corner == 2 ? 5.87627014e-07 : 1.69486204e-08)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.000552709598 : (dark_start_corner == 2 ? 0.0015875992 : 0.000245993166)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.194912428 : (dark_start_corner == 2 ? 0.196073967 : 0.191374351)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.06746354e-06 : (dark_start_corner == 2 ? 0.000602944906 : 3.62700667e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.19266066e-08 : (dark_start_corner == 2 ? 2.82089536e-07 : 1.08469285e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 0.00138381431 : (dark_start_corner == 2 ? 6.5722059e-05 : 0.000213059347)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.166632307 : (dark_start_corner == 2 ? 0.163999236 : 0.163712957)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999986372 : (dark_start_corner == 2 ? 0.99994378 : 0.999979607)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.22737547e-08 : (dark_start_corner == 2 ? 1.38909325e-06 : 1.24954542e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 9.13408772e-10 : (dark_start_corner == 2 ? 5.87627014e-07 : 1.69486204e-08)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.271420262 : (dark_start_corner == 2 ? 0.187690763 : 0.223845551)}
.nodeset v(xdut.xvref.feed_1)={dark_start_corner == 1 ? 0.973503125 : (dark_start_corner == 2 ? 0.96585239 : 0.970651133)}
.nodeset v(xdut.xvref.feed_2)={dark_start_corner == 1 ? 0.990105328 : (dark_start_corner == 2 ? 0.987129693 : 0.989010653)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
