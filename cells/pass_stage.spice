* Pass device and replica

.subckt pass_stage vin gate vout irep

* pass device
* 3 mm in 300 fingers at 0.45u: 500 uA at ss, 0 C, VIN 1.1 V with 50 mV dropout
xpass vout gate vin vin sg13_hv_pmos w=3000u l=0.45u ng=300

* replica, W/2000
* the amplifier holds irep near VOUT, so the replica follows the pass device into dropout
xreplica irep gate vin vin sg13_hv_pmos w=1.5u l=0.45u ng=1

* VIN bypass to the output
* the pass device's 3 mm well capacitance is not in the model, and without some capacitance
* on VIN the solver stalls there during the start-up inrush
xbypass vin vout cap_cmim w=120u l=120u

* Estimate the wire loads (written by tools/wire_load.py)
cwire_gate gate 0 32.0f
cwire_irep irep 0 1.5f
cwire_vin vin 0 32.5f
cwire_vout vout 0 32.0f

.ends pass_stage
