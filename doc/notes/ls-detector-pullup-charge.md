# Level shifter detector pulled below ground at power-up

In the first cut of bindr_ls the VCORE-low detector node DET had no capacitor. With VCORE at 0 V and VIN ramped from 0 to 1.65 V in 5 µs (typical corner), DET went down to −0.39 V, and the latch output rose with VIN to 0.55 V (at VIN of 1.18 V) before the detector pulled it low.

The pull-up was an hv PMOS of 0.5 µm by 80 µm (now 110 µm) with its gate at VSS. As VIN rises the channel inverts, and part of its charge is drawn from the drain. DET has only junction and gate capacitance, so it was pulled below ground until the drain junction clamped it. The forcing NMOS stayed off, and the undriven latch node followed the rising well through the drain junctions of the latch PMOS.

A 150 fF cap_cmim from VIN to DET now lifts DET with VIN from the start. The highest OUT during the ramp is 0.08, 0.11 and 0.06 V at the typical, slow and fast corners, reached while VIN is below 0.65 V. The capacitor slows the detector. After VCORE drops to 0 V in 100 ns, OUT falls after 1.9, 3.0 and 1.2 µs.
