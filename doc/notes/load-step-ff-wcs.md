# Load step at the crossing ff_wcs

The load_step bench is not among the benches of `make crossings`. Run at the crossings, it misses the undershoot row at ff_wcs (ff devices, wcs passives, 1.8 V, 85 C):

| Run | ss_bcs | ff_wcs | ff_hot_1v5 | ss_cold_1v8 |
|---|---|---|---|---|
| commit 32e581c, 4.87 to 4.88 mA step | 109.34 mV | 174.46 mV | 146.85 mV | 131.60 mV |
| commit 46f6da9, 4.92 to 4.93 mA step | 109.69 mV | 175.01 mV | 147.14 mV | 132.03 mV |

Both runs are `signoff sim signoff/crossings.toml load_step --corner ss_bcs,ff_wcs,ff_hot_1v5,ss_cold_1v8 --samples 0` on the extracted blocks. The limit is 150 mV, and the locked fast corner, with the same devices and temperature but bcs passives, gives 141.45 mV.

With wcs passives the loop is slower. At 0.1 mA the outer unity-gain frequency is 1.30 MHz at ff_wcs against 1.92 MHz at fast, and the inner one 3.8 MHz against 4.9 MHz (loop bench at commit 46f6da9). The pass current meets the load 167 ns after the ramp starts, against 95 ns at fast, and the largest deficit is 0.30 mA against 0.26 mA.

No fix is made here. The limit is locked, so the loop must be made faster with wcs passives, and load_step should join the benches of `make crossings`.
