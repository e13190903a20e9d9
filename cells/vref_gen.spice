* VREF generator

.subckt vref_gen vaux vss pbias vref

* Feed I_B
* A stack of three, each three pbias units (1u x 4u) wide. Its current mismatch
* moves VREF through R', so it gets nine times the unit's area.
xm1 vref pbias feed_1 vaux sg13_lv_pmos w=3u l=4u ng=3
xm1b feed_1 pbias feed_2 vaux sg13_lv_pmos w=3u l=4u ng=3
xm1c feed_2 pbias vaux vaux sg13_lv_pmos w=3u l=4u ng=3

* Add the PTAT term
* 493 segments of 50u: 80.9 Mohm, same width and segment as the reference's
* resistor, so R'/R = 3.94 holds over corners. VREF then sits 19 mV below 0.475 V
* at tt and as far above it at ff, 70 C.
xr1 vref diode vss rhigh w=0.5u l=50u b=492

* Set the diode near its zero-TC point
* Two 0.15u fingers at 200u: moderate inversion at 3 nA, which balances VREF
* between the slow cold and fast hot corners, at four times the area of 0.15u x 100u
xm2 diode diode vss vss sg13_lv_nmos w=0.3u l=200u ng=2

* Estimate the wire loads (written by tools/wire_load.py)
cwire_diode diode vss 2.9f
cwire_feed_1 feed_1 vss 2.6f
cwire_feed_2 feed_2 vss 2.6f
cwire_pbias pbias vss 3.4f
cwire_vaux vaux vss 1.8f
cwire_vref vref vss 2.3f

.ends vref_gen
