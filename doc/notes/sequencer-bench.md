# The sequencer bench with VIN_OK

The `sequencer` command bench (scripts/sequencer_bench.py) co-simulates rtl/bindr_seq.sv through Verilator with the regulator's Verilog-A model at 1 mA (benches/sequencer.sp) and prints `failures`, the number of failed checks (row sequencer_bench, 0). VIN_OK comes from the model, so it rises only while EN_BIAS is high and falls when VIN falls through 1.425 V. POR_N comes from a source, which places the clears at chosen times. The model's own POR_N is left open.

## Stimulus

The clock runs at 10 MHz, VCORE is 1.2 V and the load is 1.2 kohm.

| Time (us) | Event | Purpose |
|---|---|---|
| 0 to 0.42 | POR_N low | power-on reset |
| 1.03 | EN rises with VIN at 0 V | EN_BIAS, then the hold |
| 2.0 to 2.5 | VIN rises to 1.65 V, VIN_OK at 2.43 | the sequence after the hold, PG at 6.50 |
| 7.03 | EN falls | clear after PG |
| 8.03 to 10.03 | EN high | clear before PG |
| 10.53 | EN rises | PG at 14.90 |
| 15.4 to 18.9 | VIN falls to 1.2 V and returns, VIN_OK low from 16.15 to 18.15 | loss of VIN after PG, restart |
| 20.0 to 22.4 | VIN falls to 1.35 V and returns, VIN_OK low from 20.75 to 21.65 | loss of VIN between RELEASE and PG, restart, PG at 25.70 |
| 26.53 to 27.03 | POR_N low | reset after PG |
| 29.53 to 29.83 | POR_N low | reset before PG, PG at 34.20 |

VIN falls at 0.3 V/us. Each fall of VIN_OK lies near the middle of a clock period, so an output cleared at the next clock edge misses the bench's 2 ns limit by about 50 ns. The stimulus is checked against the deck by tests/test_sequencer_bench.py, and a run whose EN, POR_N or VIN does not match it (five lifts of the clear, two falls each of EN and POR_N, three rises of VIN past 1.45 V and two falls past 1.40 V) fails with exit status 1.

## Checks

A wake-up runs from a rise of the clear (EN and POR_N both high) to its next fall. A run starts at a rise of VIN_OK with the clear lifted and ends at VIN_OK's next fall or the clear's next fall. Edges are counted from the wake-up's or the run's start, and an edge counts when the output rises after it.

| Check | Limit |
|---|---|
| no output rises while EN or POR_N is low | |
| EN_OTA, RELEASE and PG never rise while VIN_OK is low | |
| EN_BIAS rises once in each wake-up | third clock edge |
| EN_BIAS never falls inside a wake-up | |
| EN_OTA, RELEASE and PG rise once in each run, in that order | third, 15th and 41st clock edge |
| EN_OTA rises after each arrival of VIN past 1.45 V | by the fourth clock edge |
| EN_OTA, RELEASE and PG fall when VIN_OK falls | within 2 ns |
| every output falls when EN or POR_N falls | before the second clock edge |
| PG is never high while VOUT is outside 1.200 V ±2 % | one failure each stretch, with its worst VOUT |

The third edge of a run is count 0, the first edge at which the synchronised VIN_OK is high, so EN_OTA, RELEASE and PG follow the RTL's counts of 0, 12 and 38.

## Runs

`signoff sim signoff/bindr.toml sequencer --corner tt --samples 0 -j 2` gave failures = 0. The co-simulation takes about 2 s. The worst VOUT while PG is high was 1.1858 V, 14 mV low, at 15.54 us, early in the fall of VIN to 1.2 V and 0.6 us before VIN_OK fell (see the note on PG during a fast fall of VIN).

The planted fault tests/faults/pg_at_release_count.patch applies to the RTL with VIN_OK (`patch --dry-run`). On a patched copy the bench gave failures = 33: PG at the 15th edge of each of the seven runs and no later than RELEASE, and 19 stretches of PG high with VOUT outside 2 %.

tests/test_sequencer_bench.py feeds the checks with a sample-by-sample copy of the RTL and of the model's VIN_OK. Each of these faults is named: PG at the RELEASE count or at twice its count, one flop fewer in either synchroniser, a count that ignores VIN_OK, a clear by VIN_OK at the next clock edge, EN_BIAS dropped with VIN, swapped counts of EN_OTA and RELEASE, VOUT 3 % high or low at PG, a dip of VOUT with PG high (its worst value in either order), a clear by EN or POR_N on the second edge, a POR_N that is ignored and an output that no clear reaches.
