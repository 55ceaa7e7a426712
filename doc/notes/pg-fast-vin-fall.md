# PG during a fast fall of VIN

PG is high with VOUT outside 1.200 V ±2 % when VIN falls at 0.6 V/us or faster from 1.65 V, at tt on the extracted blocks. Two effects add up. The VIN comparator's output lags VIN by about 0.15 us, so VIN_OK falls at 1.343, 1.303 and 1.267 V for falls at 0.3, 0.6 and 0.9 V/us instead of near 1.40 V. Meanwhile the fall of VIN reaches VOUT through the supply path and the dropout, and VOUT leaves 2 % before the enables drop. The monitor's budget counts the comparator's settling only into the wake time, and neither the vin_arrival bench (VIN falls at 0.165 V/us) nor vin_ramp covers faster falls.

## Runs

Scratch copies of the vin_arrival deck from `signoff sim signoff/bindr.toml vin_arrival --corner tt --samples 0` on the tree of commit 935b82b, with the loss of VIN replaced by a fall from 1.65 to 1.2 V at 25 us, after PG, and the load changed. The decks were run alone in ngspice, with the kit's models loaded as scripts/ngspice_run.py does. The times are from VIN_OK falling through VCORE/2 and PG falling through VCORE/2 to VOUT crossing 1.176 V.

| Load | Fall of VIN | VIN as VIN_OK falls | VOUT at its lowest before VIN reaches 1.425 V | PG high with VOUT below 1.176 V |
|---|---|---|---|---|
| 0.1 mA | 0.3 V/us | 1.343 V | 1.1948 V | none, PG fell 15.6 ns earlier |
| 0.1 mA | 0.6 V/us | 1.303 V | 1.1871 V | none, PG fell 11.7 ns earlier |
| 0.1 mA | 0.9 V/us | 1.267 V | 1.1793 V | 43 ns |
| 1 mA | 0.3 V/us | 1.343 V | 1.1940 V | none, PG fell 8.9 ns earlier |
| 1 mA | 0.6 V/us | 1.303 V | 1.1900 V | none, PG fell 8.5 ns earlier |
| 1 mA | 0.9 V/us | 1.267 V | 1.1864 V | 17 ns |
| 5 mA | 0.3 V/us | 1.343 V | 1.1884 V | none, PG fell 6.4 ns earlier |
| 5 mA | 0.6 V/us | 1.303 V | 1.1846 V | 75 ns |
| 5 mA | 0.9 V/us | 1.267 V | 1.1815 V | 123 ns |

Where PG fell first, VOUT left 2 % only because the enables had dropped. Slow and fast were not run.

The Verilog-A model has no comparator delay but a supply rejection near 1 MHz about 3 dB worse than the transistors'. At 1 mA with its default parameters, a fall at 0.9 V/us takes its VOUT to 1.1638 V before VIN reaches 1.425 V, and the limit lies between 0.45 and 0.6 V/us. The sequencer bench therefore lets VIN fall at 0.3 V/us.

## Fix

Not made here, since it lies in the supply monitor or the datasheet. At 5 mA and 0.6 V/us the comparator must fall within about 90 ns of VIN crossing 1.40 V. Either the comparator is made that fast, for example with more current in its tail and second stage within the 5 µA budget, or the datasheet limits the fall of VIN to 0.3 V/us, which every load above holds at tt, after a check at slow and fast.

## With the drawn monitor

The extracted monitor's comparator is slower: on the monitor alone VIN_OK falls 261, 355 and 234 ns after VIN passes the falling trip at 0.6 V/us at tt, slow and fast, against 153, 185 and 141 ns with its schematic (doc/layout.md, "Supply monitor layout"). The window of review finding H1 also moved the falling trip from about 1.40 to 1.38 V. A scratch copy of the vin_arrival deck at tt and 5.05 mA, with the loss of VIN replaced by a fall from 1.65 to 1.2 V at 25 us, was run through a scratch configuration that includes signoff/bindr.toml (`signoff sim` at tt, commit a3c27f6, extracted blocks):

| Fall of VIN | VIN as VIN_OK falls | PG high with VOUT below 1.176 V |
|---|---|---|
| 0.3 V/us | 1.287 V | 79 ns |
| 0.2 V/us | 1.312 V | none, PG fell 6.4 ns earlier |

The vin_arrival bench, whose loss of VIN falls at 0.165, 0.15 and 0.18 V/us at tt, slow and fast, reads no time with PG high outside the band at every corner and both loads, so the datasheet now bounds the fall at 0.15 V/us. Slow and fast were not run at 0.2 and 0.3 V/us.
