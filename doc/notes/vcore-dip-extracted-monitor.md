# PG on the VCORE dip with the monitor extracted

With the supply monitor extracted in the top, vcore_sag_pg misses at slow: PG reads high for 0.239 µs while VOUT is outside 2 %, at both loads (the regulator's sign-off run in .ci/run at commit e6a1ad7, and `signoff sim signoff/bindr.toml vcore_sag --corner slow --samples 0` at the same commit). At tt and fast it reads 0. With the monitor's schematic in place of its extraction, and every other block extracted, the same slow deck reads 0 (the deck of that run with the monitor's subcircuit swapped, run by ngspice alone).

The dip takes VCORE to 0.3 V for 20 µs. With the schematic monitor the reset fires during the dip, and POR_N is low by 61.0 µs, before VCORE returns. With the extracted monitor POR_N stays at VCORE through the dip and falls only at 61.55 µs, when VCORE has come back to 0.728 V. The sequencer is therefore not cleared during the dip, and from 61.31 µs, where VCORE passes 0.54 V, its PG output (still high, at the level of VCORE) counts as high while the regulator is off.

The reset's internal nodes were saved in the same slow deck at 5.05 mA, once with the extraction and once with the schematic (ngspice alone on the deck that signoff wrote, the monitor's subcircuit swapped for the second):

| Time | VCORE | det, schematic | dly, schematic | det, extracted | dly, extracted | POR_N, extracted |
|---|---|---|---|---|---|---|
| 40.5 µs | 0.690 V | 0.270 V | 0.851 V | 0.128 V | 0.847 V | 0.690 V |
| 40.8 µs | 0.456 V | 0.493 V | 0 V | 0.268 V | 0.793 V | 0.461 V |
| 41.0 µs | 0.300 V | 0.397 V | 0 V | 0.223 V | 0.759 V | 0.367 V |
| 60.9 µs | 0.300 V | 0.314 V | 0 V | 0.166 V | 0.530 V | 0.300 V |

As VCORE falls through about 0.5 V, det must rise through xdetp while that device still conducts, so that xdlyn empties dly. In the schematic det reaches 0.49 V and dly is empty by 40.8 µs. In the extraction det reaches only 0.27 V, dly stays above VCORE for the whole dip, and POR_N follows VCORE. The extraction gives det 17 fF of wiring, of which 5.3 fF couple it to VCORE and pull it down as VCORE falls, 4.7 fF couple it to dly and 5.7 fF load it to VSS, against a few femtofarads of gates in the schematic, so the 0.15 µm wide xdetp cannot lift it in time.

Not fixed yet. The first repair to try is the drawing: det's track as short as its landings allow and kept away from VCORE and dly, as was done for VIN_OK (doc/notes/monitor-vin-ok-coupling.md). A wider xdetp would move the rising trip, whose 0.966 V at slow leaves 14 mV to the 0.98 V of por_vcore_on. Whatever the repair, por_vcore_on, por_delay and por_dip_reset must be run again with it, and the row stays in signoff/pending until then.
