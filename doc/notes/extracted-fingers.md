# Extracted blocks in the top's benches

The first sign-off with the drawn pass device, driver and OTA in signoff/bindr.toml ran each dc sample for about ten minutes, against 20 s on the schematic, so the 180 runs of the dc bench alone would have taken hours on eight cores. Magic writes each finger as a device of its own, and the three blocks came out as 513 transistors (240 in the pass device alone) in place of about 60.

Fix: `make extracted` runs `signoff extract` on each drawn block and scripts/merge_fingers.py merges the fingers that share model, length and terminals into instances of 20 fingers at most, summing widths and junction areas and keeping every extracted capacitor. signoff/bindr.toml simulates these netlists through `extracted`. The analog configurations of the blocks still simulate Magic's netlist as it is.

One further failure came with it. One instance of 240 rf fingers sent the gate measurement's bias servo to ngspice's transient fallback, where it settled at 15.65 mA instead of 0.11 mA; twelve instances of 20 fingers, as in the schematic, and a nodeset near the threshold let it converge.

With the drawn blocks the undershoot at slow rose from 142 to 171 mV, because the wiring on x adds to C_x. C_x went from 2 to 1.5 pF, which gave 138 mV at slow with the inner loop at 52 degrees or more (signoff sim of load_step at slow and of loop at every corner, extracted).
