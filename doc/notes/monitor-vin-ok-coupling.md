# VIN_OK lifted by IB while VCORE is absent

With the drawn monitor extracted in the top, supply_order_vin_ok_early missed at slow with 0.89 µs, against 0 with the monitor's schematic at the same commit (`signoff sim signoff/bindr.toml supply_order --corner slow --samples 0` at commit a9ff061, once with the monitor's layout key and once without it). At fast both read 0.

In that bench VIN ramps to 1.5 V in 5 µs while VCORE is still 0 V. The NOR that drives VIN_OK then has no supply, and VIN_OK is held only by junction leakage, which is least at −40 C. The disabled comparator's IB node is pulled to VIN by xmoffb, so it follows the ramp. IB and VIN_OK were neighbouring tracks of the bus, with 8.8 fF between them against 24 fF of VIN_OK's own wiring, and the ramp lifted VIN_OK above a quarter of the core rail, the level at which the bench reads the sequencer's pins, while VIN was still below 1.30 V.

Fix: the bus's tracks are reordered so that VCORE lies between IB and VIN_OK, with low kept between IB and VCORE. The coupling from IB into VIN_OK falls to under 0.2 fF, and VIN_OK's largest coupling is now 9.3 fF to VCORE. IB lies beside ok instead, with 8.0 fF, as it lay beside VIN_OK before, and both switch only after the comparator has decided.
