* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999988283 : (dark_start_corner == 2 ? 0.999948171 : 0.999982079)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 9.34618629e-06 : (dark_start_corner == 2 ? 4.18028186e-07 : 1.54930847e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.112205783 : (dark_start_corner == 2 ? 1.1317467e-08 : 0.0179454165)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 2.18052791e-07 : (dark_start_corner == 2 ? 3.76573545e-06 : 5.09082324e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165590835 : (dark_start_corner == 2 ? 0.0486361144 : 0.106932327)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.673444698 : (dark_start_corner == 2 ? 0.804488768 : 0.733918516)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.6178727e-08 : (dark_start_corner == 2 ? 3.21348009e-07 : 7.76681049e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.999988115 : (dark_start_corner == 2 ? 0.99991968 : 0.999981401)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.999965969 : (dark_start_corner == 2 ? 0.999868886 : 0.999947407)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000160579733 : (dark_start_corner == 2 ? 0.00137334747 : 0.00040863263)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.000243254357 : (dark_start_corner == 2 ? 0.000449713087 : 0.000578344735)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000174871963 : (dark_start_corner == 2 ? 0.00044247011 : 0.000404837798)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.3397651e-07 : (dark_start_corner == 2 ? 2.43593322e-06 : 7.20289908e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.999988567 : (dark_start_corner == 2 ? 0.999956479 : 0.999983433)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? -2.03928157e-05 : (dark_start_corner == 2 ? 1.80075987e-06 : 4.03730648e-07)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.497549033 : (dark_start_corner == 2 ? 0.461167316 : 0.464713199)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -4.21144074e-06 : (dark_start_corner == 2 ? 3.25873412e-08 : 2.4010505e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -4.4788897e-06 : (dark_start_corner == 2 ? 2.79310468e-08 : 2.25284772e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -4.48020701e-06 : (dark_start_corner == 2 ? 2.32752405e-08 : 2.03939162e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -4.20081294e-06 : (dark_start_corner == 2 ? 1.86198169e-08 : 1.76081581e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -3.62638918e-06 : (dark_start_corner == 2 ? 1.39646828e-08 : 1.41731688e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -2.74317907e-06 : (dark_start_corner == 2 ? 9.30973676e-09 : 1.00914287e-08)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.53829148e-06 : (dark_start_corner == 2 ? 4.65487804e-09 : 5.36585773e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? 9.40227903e-08 : (dark_start_corner == 2 ? 1.5329049e-11 : -1.08206577e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -8.29247857e-10 : (dark_start_corner == 2 ? 8.24755219e-15 : -5.87975024e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 3.65986069e-09 : (dark_start_corner == 2 ? 5.56039788e-07 : 2.80732982e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? -7.04041757e-08 : (dark_start_corner == 2 ? 6.27546681e-07 : 3.65793118e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.91151193e-06 : (dark_start_corner == 2 ? 8.60891915e-06 : 5.61383333e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 9.35763084e-06 : (dark_start_corner == 2 ? 8.46896613e-06 : 5.47953178e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73320748e-08 : (dark_start_corner == 2 ? 1.54806782e-07 : 5.22239251e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000286042852 : (dark_start_corner == 2 ? 1.02020721e-09 : -3.70124744e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -3.69241718e-06 : (dark_start_corner == 2 ? 3.72442222e-08 : 2.48391917e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? -7.05518314e-08 : (dark_start_corner == 2 ? 6.26930394e-07 : 3.65770585e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? -7.05522767e-08 : (dark_start_corner == 2 ? 6.26314723e-07 : 3.65748114e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.047998711 : (dark_start_corner == 2 ? 0.000559171695 : 0.00348656313)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? -1.99529273e-08 : (dark_start_corner == 2 ? 3.58065381e-06 : 5.38596565e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000286042852 : (dark_start_corner == 2 ? 1.02020721e-09 : -3.70124744e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 0.000273027484 : (dark_start_corner == 2 ? 0.0018566331 : 0.000714041444)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 0.000181769906 : (dark_start_corner == 2 ? 0.00122657399 : 0.000474203681)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 9.07613301e-05 : (dark_start_corner == 2 ? 0.000607840295 : 0.000236200269)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 0.000363752856 : (dark_start_corner == 2 ? 0.00248419154 : 0.000952910355)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 0.000364563299 : (dark_start_corner == 2 ? 0.00249896544 : 0.000955845268)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 0.000364535834 : (dark_start_corner == 2 ? 0.00249847536 : 0.000955745555)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.999984462 : (dark_start_corner == 2 ? 0.99992683 : 0.999971194)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.701569781 : (dark_start_corner == 2 ? 0.824880509 : 0.761692763)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.02019129e-05 : (dark_start_corner == 2 ? 0.000679783415 : 0.00020367205)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.285798525 : (dark_start_corner == 2 ? 0.326758546 : 0.295588141)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? -1.5369518e-05 : (dark_start_corner == 2 ? 1.34935226e-06 : 3.01761479e-07)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? -1.02821031e-05 : (dark_start_corner == 2 ? 8.98988748e-07 : 2.00677131e-07)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? -5.15179643e-06 : (dark_start_corner == 2 ? 4.49320621e-07 : 1.0018867e-07)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? -5.00282649e-06 : (dark_start_corner == 2 ? 2.84930272e-06 : 4.0891997e-07)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? -1.01828207e-05 : (dark_start_corner == 2 ? 2.49782232e-06 : 4.06352403e-07)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? -1.5319886e-05 : (dark_start_corner == 2 ? 2.14842269e-06 : 4.04555435e-07)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? -2.03928157e-05 : (dark_start_corner == 2 ? 1.80075987e-06 : 4.03730648e-07)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 1.98713068e-07 : (dark_start_corner == 2 ? 3.20320859e-06 : 4.12049376e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.40929493e-05 : (dark_start_corner == 2 ? 8.99425116e-05 : 0.000115163097)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 8.93597971e-05 : (dark_start_corner == 2 ? 0.000179885048 : 0.000230452819)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.000136942814 : (dark_start_corner == 2 ? 0.000269827647 : 0.000345995334)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000187919484 : (dark_start_corner == 2 ? 0.000359770314 : 0.000461917276)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.000159290253 : (dark_start_corner == 2 ? 0.000301063797 : 0.000385378334)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 7.88715311e-05 : (dark_start_corner == 2 ? 0.000152414691 : 0.000192837287)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.5255418e-05 : (dark_start_corner == 2 ? 8.84925309e-05 : 7.9774329e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.30747532e-05 : (dark_start_corner == 2 ? 0.000176985435 : 0.000159847361)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.59279257e-05 : (dark_start_corner == 2 ? 0.000265479087 : 0.000240517224)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000126008653 : (dark_start_corner == 2 ? 0.000353973856 : 0.000322081809)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 2.18052795e-07 : (dark_start_corner == 2 ? 3.76573545e-06 : 5.09082338e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.000243254357 : (dark_start_corner == 2 ? 0.000449713087 : 0.000578344735)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 2.18052794e-07 : (dark_start_corner == 2 ? 3.76573545e-06 : 5.09082336e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000174871963 : (dark_start_corner == 2 ? 0.00044247011 : 0.000404837798)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999988478 : (dark_start_corner == 2 ? 0.999947904 : 0.999983045)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07832405e-10 : (dark_start_corner == 2 ? 9.78227456e-07 : 1.22356039e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.988443823 : (dark_start_corner == 2 ? 0.979010605 : 0.981787914)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415143997 : (dark_start_corner == 2 ? 0.978999088 : 0.981787248)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999988259 : (dark_start_corner == 2 ? 0.999937134 : 0.999982144)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.60629228e-08 : (dark_start_corner == 2 ? 4.80510278e-07 : 7.99400745e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.30775645e-08 : (dark_start_corner == 2 ? 1.86544495e-07 : 3.90815e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999988482 : (dark_start_corner == 2 ? 0.999947737 : 0.999983061)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 1.13353442e-12 : (dark_start_corner == 2 ? 1.13616652e-11 : 7.25099831e-13)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999968439 : (dark_start_corner == 2 ? 0.999857654 : 0.999949461)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00825006971 : (dark_start_corner == 2 ? 0.0103130907 : 0.00901503977)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205725966 : (dark_start_corner == 2 ? 0.0254938013 : 0.0224098813)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.0456551065 : (dark_start_corner == 2 ? 0.0553118456 : 0.0492696751)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.000228763025 : (dark_start_corner == 2 ? 0.00241089157 : 0.000735243369)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.125544482 : (dark_start_corner == 2 ? 0.196199282 : 0.147801213)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.0599624568 : (dark_start_corner == 2 ? 0.0847144385 : 0.0674253018)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.151993323 : (dark_start_corner == 2 ? 0.288845306 : 0.189908294)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.983192722 : (dark_start_corner == 2 ? 0.978266074 : 0.981364211)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999982834 : (dark_start_corner == 2 ? 0.997614351 : 0.999859661)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000228715957 : (dark_start_corner == 2 ? 0.00240914528 : 0.000735030562)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.125554013 : (dark_start_corner == 2 ? 0.196234359 : 0.147816624)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999982834 : (dark_start_corner == 2 ? 0.997614351 : 0.999859661)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.999988567 : (dark_start_corner == 2 ? 0.999956479 : 0.999983433)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999968439 : (dark_start_corner == 2 ? 0.999857654 : 0.999949461)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999988283 : (dark_start_corner == 2 ? 0.999948171 : 0.999982079)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.000642087044 : (dark_start_corner == 2 ? 0.0102612563 : 0.00248881637)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.86714909 : (dark_start_corner == 2 ? 0.916100622 : 0.886487397)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252774489 : (dark_start_corner == 2 ? 0.0302605206 : 0.0271102439)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000636597538 : (dark_start_corner == 2 ? 0.0100479514 : 0.00245969475)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755614811 : (dark_start_corner == 2 ? 0.897666911 : 0.822844876)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755616844 : (dark_start_corner == 2 ? 0.89767211 : 0.822847367)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.28002277 : (dark_start_corner == 2 ? 0.164880737 : 0.27499805)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.15404841e-08 : (dark_start_corner == 2 ? 1.3269129e-06 : 2.30257451e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.78474649e-08 : (dark_start_corner == 2 ? 8.8748823e-07 : 1.54091956e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.491140775 : (dark_start_corner == 2 ? 0.979000341 : 0.981787455)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999988212 : (dark_start_corner == 2 ? 0.999922189 : 0.999981879)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.61856765e-10 : (dark_start_corner == 2 ? 1.95351113e-06 : 2.38842669e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999988308 : (dark_start_corner == 2 ? 0.999938388 : 0.999982383)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.000432609992 : (dark_start_corner == 2 ? 0.00234906636 : 0.00116106738)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612743e-08 : (dark_start_corner == 2 ? 4.79995079e-07 : 7.99295118e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999988472 : (dark_start_corner == 2 ? 0.999947322 : 0.999983016)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.00808220119 : (dark_start_corner == 2 ? 0.0102377995 : 0.00889136773)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200298726 : (dark_start_corner == 2 ? 0.0252536805 : 0.0220118513)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.0435276789 : (dark_start_corner == 2 ? 0.0544070108 : 0.0477337145)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.000107580337 : (dark_start_corner == 2 ? 0.000572507983 : 0.000286094701)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.000215539938 : (dark_start_corner == 2 ? 0.00115461303 : 0.000574932045)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000323882057 : (dark_start_corner == 2 ? 0.00174667316 : 0.00086656976)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.999988567 : (dark_start_corner == 2 ? 0.999956479 : 0.999983433)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.59927668e-08 : (dark_start_corner == 2 ? 4.77990035e-07 : 7.95873264e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999988562 : (dark_start_corner == 2 ? 0.999952294 : 0.999983337)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.019420992 : (dark_start_corner == 2 ? 0.0247080667 : 0.0211922024)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07538308e-07 : (dark_start_corner == 2 ? 3.15341651e-06 : 7.29082349e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.04755339e-07 : (dark_start_corner == 2 ? 1.59889441e-06 : 3.68955332e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999982285 : (dark_start_corner == 2 ? 0.999808926 : 0.999954992)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.0392007584 : (dark_start_corner == 2 ? 0.0520921233 : 0.0476161234)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 1.79347435e-06 : (dark_start_corner == 2 ? 0.000689727952 : 2.21264015e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.999988426 : (dark_start_corner == 2 ? 0.999946528 : 0.999982788)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.06678847e-06 : (dark_start_corner == 2 ? 0.000211768098 : 1.6093725e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.02046926e-06 : (dark_start_corner == 2 ? 0.000119907342 : 1.05548297e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 4.87665965e-07 : (dark_start_corner == 2 ? 2.73665452e-05 : 2.65147769e-06)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999988482 : (dark_start_corner == 2 ? 0.999947947 : 0.99998306)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 2.19220919e-08 : (dark_start_corner == 2 ? 1.2923859e-06 : 1.22885368e-07)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.000109078206 : (dark_start_corner == 2 ? 0.00035325882 : 5.11785373e-05)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.19509566 : (dark_start_corner == 2 ? 0.19606987 : 0.191375383)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.06529917e-06 : (dark_start_corner == 2 ? 0.000607072495 : 3.61849125e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.18911682e-08 : (dark_start_corner == 2 ? 2.81489599e-07 : 1.0845644e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 5.43209166e-05 : (dark_start_corner == 2 ? 4.96580785e-06 : 9.18694042e-06)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.16727484 : (dark_start_corner == 2 ? 0.163962219 : 0.163715653)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999988182 : (dark_start_corner == 2 ? 0.999945536 : 0.999981604)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.22739198e-08 : (dark_start_corner == 2 ? 1.38913858e-06 : 1.2495564e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 2.19220919e-08 : (dark_start_corner == 2 ? 1.2923859e-06 : 1.22885368e-07)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.282987427 : (dark_start_corner == 2 ? 0.189374886 : 0.230980609)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
