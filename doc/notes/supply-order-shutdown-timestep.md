# Supply-order run stopped at the shutdown after VCORE is lost

The supply_order bench ramps VCORE to 0 V in 5 µs while the enable inputs are tied to VCORE, with the regulator running. When the VCORE-low detectors reset the three level shifters, ngspice stopped with 'timestep too small' (timestep near 1e-20 s) at 63.45 to 64.1 µs, which is where the three latches flip together. With gear integration and reltol of 1e-4 it failed at the typical corner with 20 ns steps, at the fast corner with 5 ns steps, and at the slow corner with first-order gear. The node that ngspice names changes from run to run (gate_drv, ota_on, enb, vref, ena), so it points nowhere useful.

A dump of every vector up to the stop showed the cause. In the last femtoseconds the internal nodes of the driver's PMOS diode xmdio (an rfmode=1 device, whose model card turns on the PSP NQS option, swnqs = 5) ran away. Its internal bulk node BS reached 4.8 V and the current in the VIN source reached 0.12 A, while its terminals were at ordinary voltages (gate_drv at 1.26 V, VIN at 1.8 V). Only the full shutdown triggered it. At the fast corner the same ramp ran through with EN_BIAS alone, RELEASE alone, EN_BIAS with EN_OTA, or EN_OTA with RELEASE held high.

Fix, in the bench only: `.option method=gear reltol=1e-4 trtol=1` with a 5 ns step limit. The tighter truncation tolerance takes short steps into the event. It ran through at the typical, slow and fast corners, about 45 s a corner. A 2 ns step limit also ran through at every corner, at about 60 s for 67 µs. The margin is not known, so a change of the driver or the level shifters can bring the failure back.
