* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999988294 : (dark_start_corner == 2 ? 0.999948344 : 0.999982122)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 9.34619783e-06 : (dark_start_corner == 2 ? 4.18029406e-07 : 1.54932345e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.112205916 : (dark_start_corner == 2 ? -5.34565512e-09 : 0.0179455957)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 2.1805059e-07 : (dark_start_corner == 2 ? 3.76576349e-06 : 5.09082744e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165590851 : (dark_start_corner == 2 ? 0.0486361954 : 0.106932355)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.673444646 : (dark_start_corner == 2 ? 0.804488937 : 0.733918542)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.61787309e-08 : (dark_start_corner == 2 ? 3.21348116e-07 : 7.76681145e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.999988125 : (dark_start_corner == 2 ? 0.999919853 : 0.999981443)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.99996598 : (dark_start_corner == 2 ? 0.999869059 : 0.99994745)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000160579632 : (dark_start_corner == 2 ? 0.00137334493 : 0.000408632413)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.000243253743 : (dark_start_corner == 2 ? 0.000449713331 : 0.000578345097)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000174872619 : (dark_start_corner == 2 ? 0.000442470308 : 0.000404837697)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.33377201e-07 : (dark_start_corner == 2 ? 2.43571478e-06 : 7.20036684e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.999988577 : (dark_start_corner == 2 ? 0.999956652 : 0.999983476)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? -2.03930266e-05 : (dark_start_corner == 2 ? 1.80074517e-06 : 4.03961404e-07)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.497548941 : (dark_start_corner == 2 ? 0.461167471 : 0.464713424)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -4.21140768e-06 : (dark_start_corner == 2 ? 3.25856272e-08 : 2.40201988e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -4.4788679e-06 : (dark_start_corner == 2 ? 2.79294184e-08 : 2.25362899e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -4.48019504e-06 : (dark_start_corner == 2 ? 2.32737468e-08 : 2.03999902e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -4.20080817e-06 : (dark_start_corner == 2 ? 1.86185073e-08 : 1.76126764e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -3.62638996e-06 : (dark_start_corner == 2 ? 1.39636154e-08 : 1.4176238e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -2.74318345e-06 : (dark_start_corner == 2 ? 9.30896697e-09 : 1.00931599e-08)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.53829587e-06 : (dark_start_corner == 2 ? 4.65446242e-09 : 5.36650946e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? 9.40359784e-08 : (dark_start_corner == 2 ? 9.85341557e-12 : -1.08205559e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -8.29145533e-10 : (dark_start_corner == 2 ? 4.03725007e-15 : -5.87870752e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 3.65110717e-09 : (dark_start_corner == 2 ? 5.56033171e-07 : 2.80773804e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? -7.04116134e-08 : (dark_start_corner == 2 ? 6.27538587e-07 : 3.65843426e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.9115215e-06 : (dark_start_corner == 2 ? 8.60890098e-06 : 5.61383644e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 9.35768843e-06 : (dark_start_corner == 2 ? 8.46885133e-06 : 5.47969471e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73295547e-08 : (dark_start_corner == 2 ? 1.548048e-07 : 5.22335083e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000286043149 : (dark_start_corner == 2 ? 9.90973219e-10 : -3.70099234e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -3.69236944e-06 : (dark_start_corner == 2 ? 3.72424713e-08 : 2.48509527e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? -7.05592619e-08 : (dark_start_corner == 2 ? 6.26922302e-07 : 3.65820882e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? -7.05597061e-08 : (dark_start_corner == 2 ? 6.2630664e-07 : 3.65798408e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.0479988535 : (dark_start_corner == 2 ? 0.000559164812 : 0.00348666093)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? -1.99506201e-08 : (dark_start_corner == 2 ? 3.58065002e-06 : 5.38600823e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000286043149 : (dark_start_corner == 2 ? 9.90973219e-10 : -3.70099234e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 0.000273026701 : (dark_start_corner == 2 ? 0.00185663003 : 0.000714042304)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 0.000181769363 : (dark_start_corner == 2 ? 0.00122657198 : 0.000474204286)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 9.07610507e-05 : (dark_start_corner == 2 ? 0.00060783931 : 0.000236200586)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 0.00036374898 : (dark_start_corner == 2 ? 0.00248418741 : 0.000952911634)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 0.000364562309 : (dark_start_corner == 2 ? 0.00249896127 : 0.00095584635)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 0.000364534843 : (dark_start_corner == 2 ? 0.00249847119 : 0.000955746638)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.999984473 : (dark_start_corner == 2 ? 0.999927004 : 0.999971239)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.701569837 : (dark_start_corner == 2 ? 0.824880607 : 0.761692753)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.02018578e-05 : (dark_start_corner == 2 ? 0.000679782169 : 0.000203671959)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.285798432 : (dark_start_corner == 2 ? 0.326758604 : 0.29558831)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? -1.53696745e-05 : (dark_start_corner == 2 ? 1.34934482e-06 : 3.01943179e-07)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? -1.02822051e-05 : (dark_start_corner == 2 ? 8.98985181e-07 : 2.00801775e-07)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? -5.1518465e-06 : (dark_start_corner == 2 ? 4.49319198e-07 : 1.00251927e-07)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? -5.00287825e-06 : (dark_start_corner == 2 ? 2.84931828e-06 : 4.08983476e-07)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? -1.01829239e-05 : (dark_start_corner == 2 ? 2.49783007e-06 : 4.06477212e-07)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? -1.53200431e-05 : (dark_start_corner == 2 ? 2.14842091e-06 : 4.04737217e-07)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? -2.03930266e-05 : (dark_start_corner == 2 ? 1.80074517e-06 : 4.03961404e-07)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 1.98710811e-07 : (dark_start_corner == 2 ? 3.20323123e-06 : 4.12049708e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.4092201e-05 : (dark_start_corner == 2 ? 8.9942496e-05 : 0.000115162955)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 8.93583273e-05 : (dark_start_corner == 2 ? 0.000179885035 : 0.000230452624)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.000136940976 : (dark_start_corner == 2 ? 0.00026982766 : 0.000345995511)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000187918051 : (dark_start_corner == 2 ? 0.000359770408 : 0.000461917417)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.00015928929 : (dark_start_corner == 2 ? 0.000301063981 : 0.000385378581)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 7.88707071e-05 : (dark_start_corner == 2 ? 0.000152414796 : 0.000192837494)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.5254426e-05 : (dark_start_corner == 2 ? 8.84925732e-05 : 7.97743226e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.30730613e-05 : (dark_start_corner == 2 ? 0.000176985516 : 0.000159847269)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.59260243e-05 : (dark_start_corner == 2 ? 0.000265479213 : 0.000240517018)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000126007405 : (dark_start_corner == 2 ? 0.000353974025 : 0.000322081376)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 2.18050593e-07 : (dark_start_corner == 2 ? 3.76576349e-06 : 5.09082758e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.000243253743 : (dark_start_corner == 2 ? 0.000449713331 : 0.000578345097)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 2.18050592e-07 : (dark_start_corner == 2 ? 3.76576349e-06 : 5.09082757e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000174872619 : (dark_start_corner == 2 ? 0.000442470308 : 0.000404837697)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999988488 : (dark_start_corner == 2 ? 0.999948077 : 0.999983087)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07832379e-10 : (dark_start_corner == 2 ? 9.7822732e-07 : 1.22356032e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.98844599 : (dark_start_corner == 2 ? 0.979010779 : 0.981787956)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415144141 : (dark_start_corner == 2 ? 0.978999261 : 0.98178729)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999988269 : (dark_start_corner == 2 ? 0.999937307 : 0.999982187)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.60629238e-08 : (dark_start_corner == 2 ? 4.80510346e-07 : 7.99400812e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.30775693e-08 : (dark_start_corner == 2 ? 1.86544541e-07 : 3.90815037e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999988492 : (dark_start_corner == 2 ? 0.999947911 : 0.999983104)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 1.13354823e-12 : (dark_start_corner == 2 ? 1.13617037e-11 : 7.25103738e-13)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999968449 : (dark_start_corner == 2 ? 0.999857827 : 0.999949503)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00825006975 : (dark_start_corner == 2 ? 0.0103130915 : 0.00901503995)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205725967 : (dark_start_corner == 2 ? 0.025493803 : 0.0224098817)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.0456551068 : (dark_start_corner == 2 ? 0.0553118494 : 0.049269676)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.000228762901 : (dark_start_corner == 2 ? 0.00241088775 : 0.000735242913)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.125544493 : (dark_start_corner == 2 ? 0.196199379 : 0.147801328)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.0599624672 : (dark_start_corner == 2 ? 0.0847144913 : 0.0674253176)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.151993386 : (dark_start_corner == 2 ? 0.288845386 : 0.189908408)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.98319273 : (dark_start_corner == 2 ? 0.978266247 : 0.981364254)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999982764 : (dark_start_corner == 2 ? 0.997614566 : 0.999859762)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000228715833 : (dark_start_corner == 2 ? 0.00240914146 : 0.000735030106)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.125554024 : (dark_start_corner == 2 ? 0.196234457 : 0.147816739)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999982764 : (dark_start_corner == 2 ? 0.997614566 : 0.999859762)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.999988577 : (dark_start_corner == 2 ? 0.999956652 : 0.999983476)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999968449 : (dark_start_corner == 2 ? 0.999857827 : 0.999949503)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999988294 : (dark_start_corner == 2 ? 0.999948344 : 0.999982122)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.000642081186 : (dark_start_corner == 2 ? 0.0102612523 : 0.00248884571)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.867151145 : (dark_start_corner == 2 ? 0.916100617 : 0.886485686)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252774491 : (dark_start_corner == 2 ? 0.0302605232 : 0.0271102445)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000636591747 : (dark_start_corner == 2 ? 0.0100479468 : 0.00245972349)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755614741 : (dark_start_corner == 2 ? 0.897666834 : 0.822844958)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755616775 : (dark_start_corner == 2 ? 0.897672033 : 0.822847449)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.280022755 : (dark_start_corner == 2 ? 0.164880746 : 0.27499806)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.15404857e-08 : (dark_start_corner == 2 ? 1.326913e-06 : 2.30257461e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.7847466e-08 : (dark_start_corner == 2 ? 8.87488301e-07 : 1.54091963e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.491134572 : (dark_start_corner == 2 ? 0.979000514 : 0.981787497)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999988222 : (dark_start_corner == 2 ? 0.999922363 : 0.999981922)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.61856839e-10 : (dark_start_corner == 2 ? 1.95351085e-06 : 2.38842656e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999988318 : (dark_start_corner == 2 ? 0.999938562 : 0.999982426)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.000432609599 : (dark_start_corner == 2 ? 0.00234906157 : 0.0011610683)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612754e-08 : (dark_start_corner == 2 ? 4.79995146e-07 : 7.99295186e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999988483 : (dark_start_corner == 2 ? 0.999947495 : 0.999983059)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.00808220116 : (dark_start_corner == 2 ? 0.0102378001 : 0.00889136794)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200298725 : (dark_start_corner == 2 ? 0.0252536816 : 0.0220118518)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.0435276784 : (dark_start_corner == 2 ? 0.0544070123 : 0.0477337158)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.000107580228 : (dark_start_corner == 2 ? 0.000572506843 : 0.000286094971)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.000215539727 : (dark_start_corner == 2 ? 0.00115461072 : 0.000574932558)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000323881753 : (dark_start_corner == 2 ? 0.00174666963 : 0.000866570491)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.999988577 : (dark_start_corner == 2 ? 0.999956652 : 0.999983476)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.59927722e-08 : (dark_start_corner == 2 ? 4.77990101e-07 : 7.95873367e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999988572 : (dark_start_corner == 2 ? 0.999952467 : 0.99998338)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.019420992 : (dark_start_corner == 2 ? 0.0247080671 : 0.0211922025)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07538303e-07 : (dark_start_corner == 2 ? 3.1534158e-06 : 7.29082292e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.04755337e-07 : (dark_start_corner == 2 ? 1.59889407e-06 : 3.68955304e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999982298 : (dark_start_corner == 2 ? 0.9998091 : 0.999955038)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.0392007652 : (dark_start_corner == 2 ? 0.0520921268 : 0.0476161243)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 1.79347492e-06 : (dark_start_corner == 2 ? 0.000689724946 : 2.21263773e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.999988436 : (dark_start_corner == 2 ? 0.999946701 : 0.99998283)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.06678876e-06 : (dark_start_corner == 2 ? 0.000211768144 : 1.60937272e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.02046946e-06 : (dark_start_corner == 2 ? 0.000119907375 : 1.05548313e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 4.87665989e-07 : (dark_start_corner == 2 ? 2.73665546e-05 : 2.65147813e-06)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999988492 : (dark_start_corner == 2 ? 0.999948121 : 0.999983102)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 9.34015222e-10 : (dark_start_corner == 2 ? 5.86897033e-07 : 1.69498466e-08)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.000553103105 : (dark_start_corner == 2 ? 0.00159609467 : 0.000245867897)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.195095508 : (dark_start_corner == 2 ? 0.196068428 : 0.191375093)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.06528975e-06 : (dark_start_corner == 2 ? 0.000607042347 : 3.61845283e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.18860997e-08 : (dark_start_corner == 2 ? 2.81487202e-07 : 1.08472205e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 0.00138381986 : (dark_start_corner == 2 ? 6.57372278e-05 : 0.000213059013)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.167274422 : (dark_start_corner == 2 ? 0.163961186 : 0.163715361)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999988278 : (dark_start_corner == 2 ? 0.999947779 : 0.999982062)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.22739273e-08 : (dark_start_corner == 2 ? 1.38910084e-06 : 1.2495563e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 9.34015222e-10 : (dark_start_corner == 2 ? 5.86897033e-07 : 1.69498466e-08)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.282987413 : (dark_start_corner == 2 ? 0.189374929 : 0.230980656)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
