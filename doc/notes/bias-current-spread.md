# Bias output currents spread beyond 30 % at the fast corner

The first bindr_bias (rppd of 74 µm) gave IB_OTA of 3.95 µA at the typical corner, 2.78 µA at slow and 5.43 µA at fast, which is −30 % and +36 % of the 4 µA nominal. IB_DRV and IB_SINK moved the same way.

The beta multiplier runs in weak to moderate inversion, where its current is about n·(kT/q)·ln K/R. Temperature alone scales it by 0.78 at −40 C and 1.19 at 85 C, and the rppd sheet resistance adds ±10 % (286 and 234 Ω/sq at wcs and bcs). The slow and fast corners combine both terms in the same direction. The inversion level hardly matters: cores with NMOS W/L from 4 to 40 all came out at 0.65 to 0.69 of the typical current at slow and 1.38 to 1.40 at fast.

The resistor is now 75 µm long, which sets the typical outputs about 3 % below nominal and centres the spread at about ±32 % (IB_OTA 3.88, 2.72 and 5.33 µA). A narrower spread needs a term that falls with temperature, such as a VGS/R branch, which this cell does not have. A constant-gm core keeps the OTA's gm steady, and that is the property the spread buys.
