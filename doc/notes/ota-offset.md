# OTA offset from the folding currents

With 30 mismatch samples at tt the dc bench gave a VOUT sigma of 45 mV (1.11 to 1.28 V at no load), against the plus or minus 36 mV at 3 sigma of the specification. VOUT is 2.4 times the OTA's input offset, so the input-referred sigma was about 19 mV.

The cause is the ratio of the folding currents to the input pair current. The folding-node pole needs 19 uA in each cascode, while the outer loop needs a pair of only 1 uA a side (30 uS). Each load device's mismatch reaches the input scaled by its gm over the pair's gm, which was about 13 for the 20 um2 PMOS mirror and about 10 for the sinks. The kit also draws W and L with a 3 nm sigma whatever the area, which is a 0.6 % current error at L of 0.5 um.

A mirror ratio of 4 to 1 was tried first and gave no relief, because the same ratio divides the compensation current through Cc, so Cc must grow and the folding pole falls with it.

Attempt: static PMOS bleed sources (560 um2 each, on their own bias diode of the same length) carried 16 of the 19 uA into the mirror drains, so the cascodes kept their current while the mirror devices carried 3 uA. The sinks became long devices in strong inversion, and most of the adaptive current went into bleed sources and sinks, whose gates are static. With 30 samples at tt the VOUT sigma fell to about 8 mV at both ends of VIN (3-sigma band 1.175 to 1.233 V), and both loop margins stayed at 47 degrees or more with C_x of 2.5 pF.

The same change broke the load step and the wake at light load. The current that pulls x up is the mirror's output current, now 3 uA at light load in place of 19 uA, so x slewed at about 1.2 V/us. The whole-run sign-off of that version gave an undershoot of 168 to 186 mV against the limit of 150 mV, and the function bench at the slow corner read 37 % error just after PG, because VOUT had not yet come up into 0.1 mA. The bleed version was therefore not kept. The next attempt must keep the pull-up current of x, for example with a class-AB or slew-boosted output side, while the mirror carries little standing current. The vout_low and vout_high rows stay pending.
