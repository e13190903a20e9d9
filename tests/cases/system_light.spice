* Light and sensor load for the system testbench
* light is in units of full light (1 gives the string's 1 mA); 70e-6 is dim light.
* enable scales the sensor load from its standby 10 uA (0) to 500 uA (1).
* bright 0 to 30 ms, loaded 30 to 50 ms, dark 50 to 80 ms, bright again to 120 ms

vlight light 0 pwl(0 0 1m 1 50m 1 51m 70e-6 80m 70e-6 81m 1)
venable enable 0 pwl(0 0 30m 0 30.01m 1)
