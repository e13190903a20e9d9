* Photovoltaic string, two series cells
* Single-diode model of each cell: photocurrent, diode, shunt and series resistance.
* The string gives 1 mA short-circuit current at light = 1 and 1.76 V open-circuit
* voltage at 27 C (0.88 V a cell, n = 1.5, IS = 1.39e-13 A).
* The light node is a voltage in units of full light, so 70e-6 is the 70 nA dim case.

.subckt pv_string plus minus light
xtop plus mid light pv_cell
xbottom mid minus light pv_cell
.ends pv_string

.subckt pv_cell plus minus light
* photocurrent, 1 mA per unit of light
gphoto minus junction light 0 1m
djunction junction minus pv_diode
rshunt junction minus 1g
rseries junction plus 10
.model pv_diode d(is=1.39e-13 n=1.5 eg=1.12 xti=3 cjo=10n)
.ends pv_cell
