# PG on the VCORE dip with the monitor extracted

With the supply monitor extracted in the top, vcore_sag_pg misses at slow: PG reads high for 0.239 µs while VOUT is outside 2 %, at both loads (the regulator's sign-off run in .ci/run at commit e6a1ad7, and `signoff sim signoff/bindr.toml vcore_sag --corner slow --samples 0` at the same commit). At tt and fast it reads 0. With the monitor's schematic in place of its extraction, and every other block extracted, the same slow deck reads 0 (the deck of that run with the monitor's subcircuit swapped, run by ngspice alone).

The dip takes VCORE to 0.3 V for 20 µs. With the schematic monitor the reset fires during the dip, and POR_N is low by 61.0 µs, before VCORE returns. With the extracted monitor POR_N stays at VCORE through the dip and falls only at 61.55 µs, when VCORE has come back to 0.728 V. The sequencer is therefore not cleared during the dip, and from 61.31 µs, where VCORE passes 0.54 V, its PG output (still high, at the level of VCORE) counts as high while the regulator is off.

At 0.3 V on VCORE every device of the reset runs in weak inversion. det is lifted only by the subthreshold current of xdetp, and dly is emptied only through xdlyn with det as its gate. The extraction adds the drain and source junctions that the schematic leaves out, and 17 fF of wiring on det (5.7 fF to VSS, 4.7 fF to dly). Which of these keeps det from rising was not taken apart.

Not fixed yet. The reset must fire on a dip to 0.3 V without relying on weak-inversion currents that the junctions outweigh, for example by emptying dly straight from VCORE's fall instead of through det, and the change must keep por_vcore_on (0.966 V at slow against 0.98 V) and por_dip_reset. The row stays in signoff/pending until then.
