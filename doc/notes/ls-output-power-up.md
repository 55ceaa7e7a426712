# Level shifter output rising with VIN before the latch resets

Once OUT was buffered by an inverter, VIN ramped from 0 to 1.5 V in 5 µs with VCORE at 0 V at the slow corner brought EN of the bias block up to 0.5 V, at VIN of 0.72 V. Both latch nodes sat near VIN/2 until the detector had reset the latch, which left the output inverter at its switching point.

An extra hv NMOS gated by DET (1 µm by 0.45 µm) now pulls OUT low directly, beside the one that resets the latch. The highest EN during the ramp is now 0.36 V at slow, at VIN of 0.58 V, where no device of the bias block conducts. It is 0.25 and 0.15 V at the typical and fast corners.
