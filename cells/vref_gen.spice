* VREF generator

.subckt vref_gen vaux vss pbias vref

* Feed I_B
* 1u x 4u: the pbias unit
xm1 vref pbias vaux vaux sg13_lv_pmos w=1u l=4u ng=1

* Add the PTAT term
* 507 segments of 50u: 83.2 Mohm, same width and segment as the reference's
* resistor, so R'/R = 3.67 holds over corners
xr1 vref diode vss rhigh w=0.5u l=50u b=506

* Set the diode near its zero-TC point
* 0.15u x 100u: moderate inversion at 3 nA, which balances VREF between the
* slow cold and fast hot corners
xm2 diode diode vss vss sg13_lv_nmos w=0.15u l=100u ng=1

* Estimate the wire loads (written by tools/wire_load.py)
cwire_diode diode vss 2.5f
cwire_pbias pbias vss 1.5f
cwire_vaux vaux vss 1.5f
cwire_vref vref vss 2.0f

.ends vref_gen
