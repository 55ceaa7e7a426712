# The sequencer bench with VIN_OK

The `sequencer` command bench (scripts/sequencer_bench.py) co-simulates rtl/bindr_seq.sv through Verilator with the regulator's Verilog-A model at 1 mA (benches/sequencer.sp) and prints `failures`, the number of failed checks (row sequencer_bench, 0). VIN_OK comes from the model, so it is high only while EN_BIAS is high and VIN is above 1.404 V, the model's single threshold between the comparator's trips of 1.423 and 1.385 V. POR_N comes from a source, which places the clears at chosen times. The model's own POR_N is left open.

## Stimulus

The clock runs at 10 MHz, VCORE is 1.2 V and the load is 1.2 kohm.

| Time (us) | Event | Purpose |
|---|---|---|
| 0 to 0.42 | POR_N low | power-on reset |
| 1.03 | EN rises with VIN at 0 V | EN_BIAS, then the hold |
| 2.0 to 2.5 | VIN rises to 1.65 V, VIN_OK at 2.43 | the sequence after the hold, PG at 6.40 |
| 7.03 | EN falls | clear after PG |
| 8.03 to 10.03 | EN high | clear before PG |
| 10.53 | EN rises | PG at 14.70 |
| 15.4 to 18.9 | VIN falls to 1.2 V and returns, VIN_OK low from 16.22 to 18.08 | loss of VIN after PG, restart |
| 20.0 to 22.4 | VIN falls to 1.35 V and returns, VIN_OK low from 20.82 to 21.58 | loss of VIN between RELEASE and PG, restart, PG at 25.50 |
| 26.53 to 27.03 | POR_N low | reset after PG |
| 29.53 to 29.83 | POR_N low | reset before PG, PG at 34.00 |

VIN falls at 0.3 V/us. Each fall of VIN_OK comes about 20 ns after a clock edge, so an output cleared at the next clock edge misses the bench's 2 ns limit by about 80 ns. The stimulus is checked against the deck by tests/test_sequencer_bench.py, and a run whose EN, POR_N or VIN does not match it (five lifts of the clear, two falls each of EN and POR_N, three rises of VIN past 1.423 V and two falls past 1.385 V) fails with exit status 1.

## Checks

A wake-up runs from a rise of the clear (EN and POR_N both high) to its next fall. A run starts at a rise of VIN_OK with the clear lifted and ends at VIN_OK's next fall or the clear's next fall. Edges are counted from the wake-up's or the run's start, and an edge counts when the output rises after it.

| Check | Limit |
|---|---|
| no output rises while EN or POR_N is low | |
| EN_OTA, RELEASE and PG never rise while VIN_OK is low | |
| EN_BIAS rises once in each wake-up | second clock edge |
| EN_BIAS never falls inside a wake-up | |
| EN_OTA, RELEASE and PG rise once in each run, in that order | second, 14th and 40th clock edge |
| EN_OTA rises after each arrival of VIN past 1.423 V | by the third clock edge |
| EN_OTA, RELEASE and PG fall when VIN_OK falls | within 2 ns |
| every output falls when EN or POR_N falls | before the second clock edge |
| PG is never high while VOUT is outside 1.200 V ±2 % | one failure each stretch, with its worst VOUT |

EN_BIAS and EN_OTA are the second flops of their synchronisers, and RELEASE and PG follow EN_OTA by the RTL's RELEASE_COUNT and PG_COUNT (12 and 38 periods). The synchroniser of VIN_OK is held clear until EN_BIAS is high, so EN_OTA comes two edges or more after EN_BIAS even when VIN_OK is already high. The model raises VIN_OK only after EN_BIAS, so in this bench a run always starts after EN_BIAS. The arrival check allows one edge more than a run's EN_OTA, so VIN_OK may rise up to a period after VIN passes 1.423 V.

## Runs

`signoff sim signoff/bindr.toml sequencer` gave failures = 0. The co-simulation takes about 2 s. The worst VOUT while PG is high was 1.1858 V, 14 mV low, at 15.54 us, early in the fall of VIN to 1.2 V and 0.7 us before VIN_OK fell (see the note on PG during a fast fall of VIN).

The planted fault tests/faults/pg_at_release_count.patch applies to the RTL (`patch -p1 --dry-run`). On a patched copy the bench gave failures = 36: PG at the 14th edge of each of the seven runs and no later than RELEASE, and 22 stretches of PG high with VOUT outside 2 %.

tests/test_sequencer_bench.py feeds the checks with a sample-by-sample copy of the RTL and of the model's VIN_OK. Each of these faults is named: PG at the RELEASE count or at twice its count, one flop fewer in either synchroniser, a count that ignores VIN_OK, a clear by VIN_OK at the next clock edge, EN_BIAS dropped with VIN, EN_OTA and RELEASE swapped (EN_OTA at RELEASE's count, RELEASE straight from the synchroniser), VOUT 3 % high or low at PG, a dip of VOUT with PG high (its worst value in either order), a clear by EN or POR_N on the second edge, a POR_N that is ignored and an output that no clear reaches.
