# Instances placed with integer offsets

The first drawing of bindr_driver placed the rppd resistor and the substrate tie with `pya.DTrans(x, y)` where x and y were Python integers. KLayout then read the two arguments as a rotation code and a mirror flag, so both instances came out rotated about the origin and the cell measured 76 by 80 µm instead of 69 by 14 µm.

Fix: every instance is placed with `pya.DTrans(pya.DVector(x, y))`, which takes the offset whatever the type of its numbers.
