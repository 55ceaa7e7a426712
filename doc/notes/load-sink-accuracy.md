# Load current of the benches' transistor sink

Every bench that loads VOUT draws its load through bindr_tb_sink (benches/bench_parts.inc), a 1:1 mirror of two hv NMOS of 200 um by 1 um fed with the set current. A transistor sink stops at 0 V and shows the pass device its true output resistance, which a resistor or an ideal source would not.

The mirror's output sits at VOUT, while its diode sits at its own VGS. At 0.1 mA the diode is at 0.60 to 0.78 V, so the output runs at a larger VDS and gives 6 to 7 % more than the set current. At 5 mA the diode is at 1.27 to 1.33 V, above the 1.2 V at the output, so the output gives 0.3 to 0.5 % less. With 5 mA set, the load_step bench stepped from 0.106 to 4.974 mA at slow, 4.868 mA instead of the 4.9 mA of the undershoot row (design review, finding G9), and the wake, psrr and function benches ran at 4.974 to 4.985 mA.

Fix: the benches set 5.05 mA for their 5 mA load (load_step, wake, psrr, function, loop and the model bench's fit and step; dc already did). pass_ron and the model bench's on-resistance deck keep 5 mA, because their output stands near VIN, above the diode, and they drew 5.013 to 5.104 mA and 5.026 to 5.088 mA at commit 32e581c. The sink then gives 5.023 mA or more at every corner and crossing. The crossings use the slow and fast devices and temperatures, so their sink currents equal those of slow and fast.

Sink output at 1.2 V, from operating points of bindr_tb_sink alone with the corners' models:

| Set current | tt | ss, -40 C (slow, ss_bcs, ss_cold_1v8) | ff, 85 C (fast, ff_wcs, ff_hot_1v5) |
|---|---|---|---|
| 0.1 mA | 0.1066 mA | 0.1062 mA | 0.1071 mA |
| 3 mA | 3.0065 mA | 3.0001 mA | 3.0134 mA |
| 5 mA | 4.9800 mA | 4.9755 mA | 4.9853 mA |
| 5.05 mA | 5.0292 mA | 5.0248 mA | 5.0344 mA |
| diode VGS at 5 mA | 1.299 V | 1.330 V | 1.267 V |

load_step now prints step_ma, the settled heavy load less the settled light load, beside iload_ma and iload_step_ma, and the model bench prints its step's two loads. The light level stays at 0.1 mA set (0.106 to 0.107 mA).

## Printed loads and figures

The 5 mA load each bench printed, and the figures of its rows, at commit 32e581c (5 mA set) and at commit 46f6da9 (5.05 mA set, with the merged junction areas of the extracted blocks corrected as well), `signoff sim signoff/bindr.toml BENCH --samples 0` at tt, slow and fast. The model bench is from commit 7dbd79b, and before it printed no load.

| Bench | Figure | tt | slow | fast |
|---|---|---|---|---|
| load_step | iload_step_ma | 4.979 to 5.028 | 4.974 to 5.023 | 4.985 to 5.034 |
| load_step | step, heavy less light load | 4.872 to 4.921 mA | 4.868 to 4.917 mA | 4.878 to 4.927 mA |
| load_step | undershoot | 140.40 to 140.84 mV | 143.14 to 143.62 mV | 141.18 to 141.45 mV |
| wake | iload_ma | 4.979 to 5.028 | 4.974 to 5.023 | 4.985 to 5.034 |
| wake | overshoot | 0.005 to 0.005 mV | 0.024 to 0.025 mV | 0.001 to 0.001 mV |
| psrr | iload_ma | 4.979 to 5.028 | 4.974 to 5.023 | 4.985 to 5.034 |
| psrr | psrr_10k | 47.21 to 47.16 dB | 44.58 to 44.50 dB | 48.11 to 48.06 dB |
| psrr | psrr_1m | 25.93 to 25.95 dB | 22.71 to 22.70 dB | 27.44 to 27.46 dB |
| function | iload_step_ma | 4.979 to 5.028 | 4.974 to 5.023 | 4.985 to 5.034 |
| function | error | 0.442 to 0.446 % | 0.756 to 0.757 % | 0.635 to 0.635 % |
| loop | last load | 4.999 to 5.028 | 4.994 to 5.023 | 5.005 to 5.034 |
| dc | iload_max_ma | 5.028 | 5.023 | 5.034 |
| model | iload_step_ma | 5.028 | 5.023 | 5.034 |
| model | undershoot_error | 6.24 to 6.27 mV | 14.32 to 14.40 mV | 13.26 to 13.49 mV |

At the crossings (`signoff sim signoff/crossings.toml`, commit 46f6da9) load_step, psrr, wake and loop printed 5.023 mA at ss_bcs and ss_cold_1v8 and 5.034 mA at ff_wcs and ff_hot_1v5, and load_step's step was 4.917 to 4.927 mA.
