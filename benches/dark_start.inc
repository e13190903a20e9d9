* Dark start state of the whole macro
* Written by benches/dark_start.py (make dark-start) from a power-up at each corner with
* nominal matching, the backup cell fitted and VIN at zero. Do not edit.

* Pick the corner by the kit's oxide factor (1.04 at ss, 0.96 at ff)
.param dark_start_corner = {sg13g2_lv_nmos_toxo > 1.03 ? 1 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 0)}

.nodeset v(xdut.bias_ok)={dark_start_corner == 1 ? 0.999986606 : (dark_start_corner == 2 ? 0.999944498 : 0.999979867)}
.nodeset v(xdut.gate)={dark_start_corner == 1 ? 8.67574363e-06 : (dark_start_corner == 2 ? 4.20277266e-07 : 1.53006351e-06)}
.nodeset v(xdut.irep)={dark_start_corner == 1 ? 0.104195099 : (dark_start_corner == 2 ? -5.95262273e-08 : 0.0177079654)}
.nodeset v(xdut.ltop)={dark_start_corner == 1 ? 2.1939005e-07 : (dark_start_corner == 2 ? 3.76747208e-06 : 5.10614275e-07)}
.nodeset v(xdut.nbias)={dark_start_corner == 1 ? 0.165563528 : (dark_start_corner == 2 ? 0.0490624788 : 0.106983471)}
.nodeset v(xdut.pbias)={dark_start_corner == 1 ? 0.675019445 : (dark_start_corner == 2 ? 0.805383379 : 0.73537191)}
.nodeset v(xdut.q)={dark_start_corner == 1 ? 2.61786768e-08 : (dark_start_corner == 2 ? 3.21345735e-07 : 7.76677612e-08)}
.nodeset v(xdut.qb)={dark_start_corner == 1 ? 0.999986442 : (dark_start_corner == 2 ? 0.999916015 : 0.999979204)}
.nodeset v(xdut.reset)={dark_start_corner == 1 ? 0.999964319 : (dark_start_corner == 2 ? 0.999864243 : 0.999945158)}
.nodeset v(xdut.set)={dark_start_corner == 1 ? 0.000160729333 : (dark_start_corner == 2 ? 0.00135787862 : 0.000407981745)}
.nodeset v(xdut.tap_connect)={dark_start_corner == 1 ? 0.000247758806 : (dark_start_corner == 2 ? 0.000449222797 : 0.000575032394)}
.nodeset v(xdut.tap_release)={dark_start_corner == 1 ? 0.000173502692 : (dark_start_corner == 2 ? 0.000442084271 : 0.000404712322)}
.nodeset v(xdut.test_copy)={dark_start_corner == 1 ? 2.33646538e-07 : (dark_start_corner == 2 ? 2.41253316e-06 : 7.19059198e-07)}
.nodeset v(xdut.vaux)={dark_start_corner == 1 ? 0.999986894 : (dark_start_corner == 2 ? 0.999952814 : 0.999981236)}
.nodeset v(xdut.vfb)={dark_start_corner == 1 ? 3.0689022e-06 : (dark_start_corner == 2 ? 1.80366243e-05 : 5.90603633e-06)}
.nodeset v(xdut.vref)={dark_start_corner == 1 ? 0.470611263 : (dark_start_corner == 2 ? 0.456673383 : 0.446533452)}
.nodeset v(xdut.xamp.bleed1)={dark_start_corner == 1 ? -6.11165595e-06 : (dark_start_corner == 2 ? 1.1934611e-07 : 2.10891186e-08)}
.nodeset v(xdut.xamp.bleed2)={dark_start_corner == 1 ? -6.01350716e-06 : (dark_start_corner == 2 ? 1.02291679e-07 : 1.99916109e-08)}
.nodeset v(xdut.xamp.bleed3)={dark_start_corner == 1 ? -5.66718747e-06 : (dark_start_corner == 2 ? 8.5239495e-08 : 1.82525793e-08)}
.nodeset v(xdut.xamp.bleed4)={dark_start_corner == 1 ? -5.06604893e-06 : (dark_start_corner == 2 ? 6.81892065e-08 : 1.5873166e-08)}
.nodeset v(xdut.xamp.bleed5)={dark_start_corner == 1 ? -4.20391376e-06 : (dark_start_corner == 2 ? 5.11404649e-08 : 1.28552311e-08)}
.nodeset v(xdut.xamp.bleed6)={dark_start_corner == 1 ? -3.07522465e-06 : (dark_start_corner == 2 ? 3.40929151e-08 : 9.20142035e-09)}
.nodeset v(xdut.xamp.bleed7)={dark_start_corner == 1 ? -1.67520422e-06 : (dark_start_corner == 2 ? 1.70462114e-08 : 4.91496078e-09)}
.nodeset v(xdut.xamp.casc)={dark_start_corner == 1 ? -3.50906761e-07 : (dark_start_corner == 2 ? 2.27691236e-10 : -1.12311564e-06)}
.nodeset v(xdut.xamp.cascmid)={dark_start_corner == 1 ? -2.13993473e-10 : (dark_start_corner == 2 ? 6.04781151e-14 : -6.10847603e-11)}
.nodeset v(xdut.xamp.fixlow)={dark_start_corner == 1 ? 7.62120501e-08 : (dark_start_corner == 2 ? 5.5946631e-07 : 2.80806014e-07)}
.nodeset v(xdut.xamp.fixmid)={dark_start_corner == 1 ? 7.47183431e-08 : (dark_start_corner == 2 ? 6.32484517e-07 : 3.6590026e-07)}
.nodeset v(xdut.xamp.fold1)={dark_start_corner == 1 ? 1.92776199e-06 : (dark_start_corner == 2 ? 2.48877632e-05 : 6.01037001e-06)}
.nodeset v(xdut.xamp.fold2)={dark_start_corner == 1 ? 5.04317525e-07 : (dark_start_corner == 2 ? 3.10486523e-05 : 2.50668186e-06)}
.nodeset v(xdut.xamp.limit)={dark_start_corner == 1 ? 1.73261138e-08 : (dark_start_corner == 2 ? 1.5545111e-07 : 5.22385003e-08)}
.nodeset v(xdut.xamp.nrep)={dark_start_corner == 1 ? 0.000239328399 : (dark_start_corner == 2 ? 3.13298606e-09 : -3.64618509e-06)}
.nodeset v(xdut.xamp.out)={dark_start_corner == 1 ? -5.96859485e-06 : (dark_start_corner == 2 ? 1.36403144e-07 : 2.15446921e-08)}
.nodeset v(xdut.xamp.pbias_in)={dark_start_corner == 1 ? 7.4665636e-08 : (dark_start_corner == 2 ? 6.3186336e-07 : 3.65877717e-07)}
.nodeset v(xdut.xamp.repmid)={dark_start_corner == 1 ? 7.46647251e-08 : (dark_start_corner == 2 ? 6.3124284e-07 : 3.65855239e-07)}
.nodeset v(xdut.xamp.tail)={dark_start_corner == 1 ? 0.112941854 : (dark_start_corner == 2 ? 0.0535861879 : 0.0700813748)}
.nodeset v(xdut.xamp.upper)={dark_start_corner == 1 ? 6.48268371e-08 : (dark_start_corner == 2 ? 1.0346089e-05 : 9.99318412e-07)}
.nodeset v(xdut.xamp.xrepcap.1)={dark_start_corner == 1 ? 0.000239328399 : (dark_start_corner == 2 ? 3.13298606e-09 : -3.64618509e-06)}
.nodeset v(xdut.xclamp.mid1)={dark_start_corner == 1 ? 0.000209703255 : (dark_start_corner == 2 ? 0.0017633493 : 0.000596157552)}
.nodeset v(xdut.xclamp.mid2)={dark_start_corner == 1 ? 0.00013968757 : (dark_start_corner == 2 ? 0.00116554088 : 0.000396227194)}
.nodeset v(xdut.xclamp.mid3)={dark_start_corner == 1 ? 6.97866848e-05 : (dark_start_corner == 2 ? 0.000577880501 : 0.000197513771)}
.nodeset v(xdut.xclamp.out)={dark_start_corner == 1 ? 0.000279204089 : (dark_start_corner == 2 ? 0.00235817986 : 0.000794968417)}
.nodeset v(xdut.xclamp.sense)={dark_start_corner == 1 ? 0.000279859211 : (dark_start_corner == 2 ? 0.00237217354 : 0.000797414064)}
.nodeset v(xdut.xclamp.tail)={dark_start_corner == 1 ? 0.000279834345 : (dark_start_corner == 2 ? 0.00237169463 : 0.000797322491)}
.nodeset v(xdut.xconnect.first)={dark_start_corner == 1 ? 0.999982722 : (dark_start_corner == 2 ? 0.999923375 : 0.999968885)}
.nodeset v(xdut.xconnect.mirror)={dark_start_corner == 1 ? 0.702124436 : (dark_start_corner == 2 ? 0.824551544 : 0.762003885)}
.nodeset v(xdut.xconnect.stack)={dark_start_corner == 1 ? 8.02764633e-05 : (dark_start_corner == 2 ? 0.000672214574 : 0.000203349024)}
.nodeset v(xdut.xconnect.tail)={dark_start_corner == 1 ? 0.262630178 : (dark_start_corner == 2 ? 0.322486599 : 0.279890038)}
.nodeset v(xdut.xdivider.nbot1)={dark_start_corner == 1 ? 2.31548166e-06 : (dark_start_corner == 2 ? 1.3526258e-05 : 4.42999029e-06)}
.nodeset v(xdut.xdivider.nbot2)={dark_start_corner == 1 ? 1.55029211e-06 : (dark_start_corner == 2 ? 9.01692901e-06 : 2.95355003e-06)}
.nodeset v(xdut.xdivider.nbot3)={dark_start_corner == 1 ? 7.77150201e-07 : (dark_start_corner == 2 ? 4.50829158e-06 : 1.47684251e-06)}
.nodeset v(xdut.xdivider.ntop1)={dark_start_corner == 1 ? 9.27123547e-07 : (dark_start_corner == 2 ? 6.90958633e-06 : 1.78672531e-06)}
.nodeset v(xdut.xdivider.ntop2)={dark_start_corner == 1 ? 1.65024346e-06 : (dark_start_corner == 2 ? 1.06166377e-05 : 3.15999302e-06)}
.nodeset v(xdut.xdivider.ntop3)={dark_start_corner == 1 ? 2.36544807e-06 : (dark_start_corner == 2 ? 1.43257661e-05 : 4.53316812e-06)}
.nodeset v(xdut.xdivider.xcbot.1)={dark_start_corner == 1 ? 3.0689022e-06 : (dark_start_corner == 2 ? 1.80366243e-05 : 5.90603633e-06)}
.nodeset v(xdut.xdivider.xctop.1)={dark_start_corner == 1 ? 2.00050921e-07 : (dark_start_corner == 2 ? 3.20495866e-06 : 4.13584579e-07)}
.nodeset v(xdut.xdivider.xrbot1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrbot4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xdivider.xrtop4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xladder.c1)={dark_start_corner == 1 ? 4.53713185e-05 : (dark_start_corner == 2 ? 8.98444007e-05 : 0.000114501742)}
.nodeset v(xdut.xladder.c2)={dark_start_corner == 1 ? 9.18244806e-05 : (dark_start_corner == 2 ? 0.000179688837 : 0.000229129745)}
.nodeset v(xdut.xladder.c3)={dark_start_corner == 1 ? 0.000140406845 : (dark_start_corner == 2 ? 0.000269533356 : 0.000344009975)}
.nodeset v(xdut.xladder.c4)={dark_start_corner == 1 ? 0.000192096057 : (dark_start_corner == 2 ? 0.000359377983 : 0.000459269163)}
.nodeset v(xdut.xladder.c6)={dark_start_corner == 1 ? 0.000162565338 : (dark_start_corner == 2 ? 0.000300737536 : 0.000383171777)}
.nodeset v(xdut.xladder.c7)={dark_start_corner == 1 ? 8.05913439e-05 : (dark_start_corner == 2 ? 0.000152252433 : 0.000191735129)}
.nodeset v(xdut.xladder.r1)={dark_start_corner == 1 ? 2.49756526e-05 : (dark_start_corner == 2 ? 8.84153642e-05 : 7.97501592e-05)}
.nodeset v(xdut.xladder.r2)={dark_start_corner == 1 ? 5.25097241e-05 : (dark_start_corner == 2 ? 0.000176831099 : 0.000159798663)}
.nodeset v(xdut.xladder.r3)={dark_start_corner == 1 ? 8.50728082e-05 : (dark_start_corner == 2 ? 0.000265247584 : 0.000240443538)}
.nodeset v(xdut.xladder.r4)={dark_start_corner == 1 ? 0.000124873062 : (dark_start_corner == 2 ? 0.00035366517 : 0.000321982477)}
.nodeset v(xdut.xladder.xcca.1)={dark_start_corner == 1 ? 2.19390054e-07 : (dark_start_corner == 2 ? 3.76747208e-06 : 5.10614289e-07)}
.nodeset v(xdut.xladder.xccb.1)={dark_start_corner == 1 ? 0.000247758806 : (dark_start_corner == 2 ? 0.000449222797 : 0.000575032394)}
.nodeset v(xdut.xladder.xcra.1)={dark_start_corner == 1 ? 2.19390053e-07 : (dark_start_corner == 2 ? 3.76747208e-06 : 5.10614288e-07)}
.nodeset v(xdut.xladder.xcrb.1)={dark_start_corner == 1 ? 0.000173502692 : (dark_start_corner == 2 ? 0.000442084271 : 0.000404712322)}
.nodeset v(xdut.xlatch.clear)={dark_start_corner == 1 ? 0.999986804 : (dark_start_corner == 2 ? 0.999944239 : 0.999980847)}
.nodeset v(xdut.xlatch.clear_mid)={dark_start_corner == 1 ? 2.07831404e-10 : (dark_start_corner == 2 ? 9.78230332e-07 : 1.22356352e-08)}
.nodeset v(xdut.xlatch.gate_mid)={dark_start_corner == 1 ? 0.876067429 : (dark_start_corner == 2 ? 0.97900694 : 0.981785717)}
.nodeset v(xdut.xlatch.q_mid)={dark_start_corner == 1 ? 0.415133174 : (dark_start_corner == 2 ? 0.978995423 : 0.981785051)}
.nodeset v(xdut.xlatch.qb_mid)={dark_start_corner == 1 ? 0.999986586 : (dark_start_corner == 2 ? 0.999933469 : 0.999979947)}
.nodeset v(xdut.xlatch.reset_n)={dark_start_corner == 1 ? 2.6062865e-08 : (dark_start_corner == 2 ? 4.80515237e-07 : 7.99397688e-08)}
.nodeset v(xdut.xlatch.set_gated)={dark_start_corner == 1 ? 1.30293232e-08 : (dark_start_corner == 2 ? 1.86543505e-07 : 3.90813317e-08)}
.nodeset v(xdut.xlatch.set_n)={dark_start_corner == 1 ? 0.999986809 : (dark_start_corner == 2 ? 0.999944075 : 0.999980864)}
.nodeset v(xdut.xpass.xbypass.1)={dark_start_corner == 1 ? 2.10710286e-12 : (dark_start_corner == 2 ? 1.91186182e-10 : 7.33240542e-12)}
.nodeset v(xdut.xref.detect)={dark_start_corner == 1 ? 0.999966939 : (dark_start_corner == 2 ? 0.999855526 : 0.999947548)}
.nodeset v(xdut.xref.detect_1)={dark_start_corner == 1 ? 0.00824999026 : (dark_start_corner == 2 ? 0.0103164932 : 0.00901524304)}
.nodeset v(xdut.xref.detect_2)={dark_start_corner == 1 ? 0.0205724226 : (dark_start_corner == 2 ? 0.0255008813 : 0.022410315)}
.nodeset v(xdut.xref.detect_3)={dark_start_corner == 1 ? 0.0456547489 : (dark_start_corner == 2 ? 0.0553238731 : 0.0492704903)}
.nodeset v(xdut.xref.detect_n)={dark_start_corner == 1 ? 0.00022897621 : (dark_start_corner == 2 ? 0.00238340969 : 0.000734065204)}
.nodeset v(xdut.xref.diode_copy)={dark_start_corner == 1 ? 0.268405967 : (dark_start_corner == 2 ? 0.188622147 : 0.221078002)}
.nodeset v(xdut.xref.hyst)={dark_start_corner == 1 ? 0.118499513 : (dark_start_corner == 2 ? 0.195154448 : 0.141112313)}
.nodeset v(xdut.xref.ptat)={dark_start_corner == 1 ? 0.05438823 : (dark_start_corner == 2 ? 0.0779681248 : 0.06134949)}
.nodeset v(xdut.xref.ptat_1)={dark_start_corner == 1 ? 0.0769747476 : (dark_start_corner == 2 ? 0.10588675 : 0.0860763442)}
.nodeset v(xdut.xref.sense)={dark_start_corner == 1 ? 0.148453483 : (dark_start_corner == 2 ? 0.276296043 : 0.184871095)}
.nodeset v(xdut.xref.sense_mid)={dark_start_corner == 1 ? 0.983217826 : (dark_start_corner == 2 ? 0.978288821 : 0.981392963)}
.nodeset v(xdut.xref.start)={dark_start_corner == 1 ? 0.999980872 : (dark_start_corner == 2 ? 0.997557308 : 0.999852131)}
.nodeset v(xdut.xref.starve)={dark_start_corner == 1 ? 0.000228929143 : (dark_start_corner == 2 ? 0.00238166337 : 0.000733852398)}
.nodeset v(xdut.xref.valid)={dark_start_corner == 1 ? 0.118508371 : (dark_start_corner == 2 ? 0.195189262 : 0.141126824)}
.nodeset v(xdut.xref.vref_copy)={dark_start_corner == 1 ? 0.469290701 : (dark_start_corner == 2 ? 0.472075309 : 0.446509206)}
.nodeset v(xdut.xref.xc1.1)={dark_start_corner == 1 ? 0.999980872 : (dark_start_corner == 2 ? 0.997557308 : 0.999852131)}
.nodeset v(xdut.xref.xc2.1)={dark_start_corner == 1 ? 0.999986894 : (dark_start_corner == 2 ? 0.999952814 : 0.999981236)}
.nodeset v(xdut.xref.xc3.1)={dark_start_corner == 1 ? 0.999966939 : (dark_start_corner == 2 ? 0.999855526 : 0.999947548)}
.nodeset v(xdut.xref.xc4.1)={dark_start_corner == 1 ? 0.999986606 : (dark_start_corner == 2 ? 0.999944498 : 0.999979867)}
.nodeset v(xdut.xref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr2.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr3.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xref.xr4.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
.nodeset v(xdut.xrelease.first)={dark_start_corner == 1 ? 0.000583577928 : (dark_start_corner == 2 ? 0.0100895759 : 0.00237614614)}
.nodeset v(xdut.xrelease.mirror)={dark_start_corner == 1 ? 0.866996754 : (dark_start_corner == 2 ? 0.915913367 : 0.886357525)}
.nodeset v(xdut.xrelease.stack)={dark_start_corner == 1 ? 0.0252771922 : (dark_start_corner == 2 ? 0.0302686804 : 0.0271108138)}
.nodeset v(xdut.xrelease.tail)={dark_start_corner == 1 ? 0.000577788281 : (dark_start_corner == 2 ? 0.00987387422 : 0.00234582712)}
.nodeset v(xdut.xselect.common)={dark_start_corner == 1 ? 0.755641351 : (dark_start_corner == 2 ? 0.897277868 : 0.822795578)}
.nodeset v(xdut.xselect.extra_bat)={dark_start_corner == 1 ? 0.755643382 : (dark_start_corner == 2 ? 0.897283132 : 0.822798073)}
.nodeset v(xdut.xselect.extra_out)={dark_start_corner == 1 ? 0.279555443 : (dark_start_corner == 2 ? 0.164866292 : 0.274996217)}
.nodeset v(xdut.xselect.gate_bat)={dark_start_corner == 1 ? 7.15403907e-08 : (dark_start_corner == 2 ? 1.32691079e-06 : 2.30257007e-07)}
.nodeset v(xdut.xselect.gate_bat_low)={dark_start_corner == 1 ? 4.78474016e-08 : (dark_start_corner == 2 ? 8.87486778e-07 : 1.54091656e-07)}
.nodeset v(xdut.xselect.gate_bat_mid)={dark_start_corner == 1 ? 0.483339449 : (dark_start_corner == 2 ? 0.978996674 : 0.981785258)}
.nodeset v(xdut.xselect.gate_out)={dark_start_corner == 1 ? 0.999986539 : (dark_start_corner == 2 ? 0.999918524 : 0.999979682)}
.nodeset v(xdut.xselect.gate_out_low)={dark_start_corner == 1 ? 2.6185597e-10 : (dark_start_corner == 2 ? 1.95351693e-06 : 2.38843356e-08)}
.nodeset v(xdut.xselect.gate_out_mid)={dark_start_corner == 1 ? 0.999986634 : (dark_start_corner == 2 ? 0.999934724 : 0.999980186)}
.nodeset v(xdut.xselect.sense)={dark_start_corner == 1 ? 0.000433028659 : (dark_start_corner == 2 ? 0.00232071203 : 0.00115910586)}
.nodeset v(xdut.xselect.sense_buf)={dark_start_corner == 1 ? 2.60612183e-08 : (dark_start_corner == 2 ? 4.79993633e-07 : 7.99291906e-08)}
.nodeset v(xdut.xselect.sense_n)={dark_start_corner == 1 ? 0.999986799 : (dark_start_corner == 2 ? 0.999943662 : 0.999980819)}
.nodeset v(xdut.xselect.sinkbat1)={dark_start_corner == 1 ? 0.00808214636 : (dark_start_corner == 2 ? 0.0102408675 : 0.00889152976)}
.nodeset v(xdut.xselect.sinkbat2)={dark_start_corner == 1 ? 0.0200297768 : (dark_start_corner == 2 ? 0.0252597166 : 0.0220121549)}
.nodeset v(xdut.xselect.sinkbat3)={dark_start_corner == 1 ? 0.043527622 : (dark_start_corner == 2 ? 0.0544151924 : 0.0477340369)}
.nodeset v(xdut.xselect.sinkout1)={dark_start_corner == 1 ? 0.00010768365 : (dark_start_corner == 2 ? 0.000565801958 : 0.000285619608)}
.nodeset v(xdut.xselect.sinkout2)={dark_start_corner == 1 ? 0.000215747465 : (dark_start_corner == 2 ? 0.00114095511 : 0.000573971876)}
.nodeset v(xdut.xselect.sinkout3)={dark_start_corner == 1 ? 0.000324194702 : (dark_start_corner == 2 ? 0.00172580397 : 0.000865114224)}
.nodeset v(xdut.xselect.xhold.1)={dark_start_corner == 1 ? 0.999986894 : (dark_start_corner == 2 ? 0.999952814 : 0.999981236)}
.nodeset v(xdut.xswitch.bat_off)={dark_start_corner == 1 ? 2.59927225e-08 : (dark_start_corner == 2 ? 4.77988637e-07 : 7.95870067e-08)}
.nodeset v(xdut.xswitch.bat_on)={dark_start_corner == 1 ? 0.999986889 : (dark_start_corner == 2 ? 0.999948629 : 0.99998114)}
.nodeset v(xdut.xswitch.bat_stack)={dark_start_corner == 1 ? 0.0194209886 : (dark_start_corner == 2 ? 0.0247080579 : 0.0211921978)}
.nodeset v(xdut.xswitch.gate_bat)={dark_start_corner == 1 ? 2.07539139e-07 : (dark_start_corner == 2 ? 3.15343161e-06 : 7.29085323e-07)}
.nodeset v(xdut.xswitch.gate_bat_mid)={dark_start_corner == 1 ? 1.04755749e-07 : (dark_start_corner == 2 ? 1.59890158e-06 : 3.68956778e-07)}
.nodeset v(xdut.xswitch.gate_out)={dark_start_corner == 1 ? 0.999980616 : (dark_start_corner == 2 ? 0.999805259 : 0.999952795)}
.nodeset v(xdut.xswitch.gate_out_mid)={dark_start_corner == 1 ? 0.039200184 : (dark_start_corner == 2 ? 0.0520920498 : 0.0476160823)}
.nodeset v(xdut.xswitch.middle)={dark_start_corner == 1 ? 1.79351308e-06 : (dark_start_corner == 2 ? 0.000689791489 : 2.21275806e-05)}
.nodeset v(xdut.xswitch.out_off)={dark_start_corner == 1 ? 0.999986753 : (dark_start_corner == 2 ? 0.999942863 : 0.999980591)}
.nodeset v(xdut.xswitch.out_on)={dark_start_corner == 1 ? 3.06677029e-06 : (dark_start_corner == 2 ? 0.000211767114 : 1.60936102e-05)}
.nodeset v(xdut.xswitch.out_stack)={dark_start_corner == 1 ? 2.02045688e-06 : (dark_start_corner == 2 ? 0.000119906637 : 1.05547495e-05)}
.nodeset v(xdut.xswitch.ready_mid)={dark_start_corner == 1 ? 4.87662598e-07 : (dark_start_corner == 2 ? 2.73663472e-05 : 2.65145492e-06)}
.nodeset v(xdut.xswitch.ready_n)={dark_start_corner == 1 ? 0.999986808 : (dark_start_corner == 2 ? 0.999944282 : 0.999980863)}
.nodeset v(xdut.xtest.cascode)={dark_start_corner == 1 ? 9.13482079e-10 : (dark_start_corner == 2 ? 5.88047666e-07 : 1.69507616e-08)}
.nodeset v(xdut.xtest.fold)={dark_start_corner == 1 ? 0.00055287057 : (dark_start_corner == 2 ? 0.00158268568 : 0.00024578625)}
.nodeset v(xdut.xtest.head)={dark_start_corner == 1 ? 0.194912905 : (dark_start_corner == 2 ? 0.196077489 : 0.19137508)}
.nodeset v(xdut.xtest.mirror)={dark_start_corner == 1 ? 3.05922681e-06 : (dark_start_corner == 2 ? 0.000600578217 : 3.61280024e-05)}
.nodeset v(xdut.xtest.pull)={dark_start_corner == 1 ? 4.1880609e-08 : (dark_start_corner == 2 ? 2.82447545e-07 : 1.08475836e-07)}
.nodeset v(xdut.xtest.switched)={dark_start_corner == 1 ? 0.00138381454 : (dark_start_corner == 2 ? 6.57135851e-05 : 0.000213056978)}
.nodeset v(xdut.xtest.tail)={dark_start_corner == 1 ? 0.16663463 : (dark_start_corner == 2 ? 0.164021544 : 0.163716453)}
.nodeset v(xdut.xtest.test_n)={dark_start_corner == 1 ? 0.999986595 : (dark_start_corner == 2 ? 0.999943941 : 0.999979822)}
.nodeset v(xdut.xtest.test_on)={dark_start_corner == 1 ? 2.2273775e-08 : (dark_start_corner == 2 ? 1.38909356e-06 : 1.24954637e-07)}
.nodeset v(xdut.xtest.xc1.1)={dark_start_corner == 1 ? 9.13482079e-10 : (dark_start_corner == 2 ? 5.88047666e-07 : 1.69507616e-08)}
.nodeset v(xdut.xvref.diode)={dark_start_corner == 1 ? 0.268691671 : (dark_start_corner == 2 ? 0.184833936 : 0.221083565)}
.nodeset v(xdut.xvref.feed_1)={dark_start_corner == 1 ? 0.97353451 : (dark_start_corner == 2 ? 0.965897708 : 0.970687952)}
.nodeset v(xdut.xvref.feed_2)={dark_start_corner == 1 ? 0.990120798 : (dark_start_corner == 2 ? 0.987151627 : 0.989028687)}
.nodeset v(xdut.xvref.xr1.dt)={dark_start_corner == 1 ? 0 : (dark_start_corner == 2 ? 0 : 0)}
