# Output swing at the slow corner and 5 mA

At ss, 1.5 V and -40 C with 5 mA, VOUT sat at 1.161 V with x at 1.24 V. The driver with 500 ohm of source degeneration needed more gate drive than the OTA output could give, and the x-side PMOS cascode was in triode because the adaptive current had pulled the cascode gate bias pc too low.

Fix: the pass device grew from 2.0 to 2.4 mm, so its gate sits higher at 5 mA. The driver is 60 um wide with 250 ohm of degeneration. The pc diode is wider and takes a quarter of the sense current in place of a half. VOUT at slow and 5 mA is now 1.194 V.
