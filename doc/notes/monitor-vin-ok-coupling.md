# VIN_OK lifted by its neighbours while VCORE ramps or is absent

With the drawn monitor extracted in the top, supply_order_vin_ok_early missed at slow with 0.89 µs, against 0 with the monitor's schematic at the same commit (`signoff sim signoff/bindr.toml supply_order --corner slow --samples 0` at commit a9ff061, once with the monitor's layout key and once without it). At fast both read 0.

In that bench VIN ramps to 1.5 V in 5 µs while VCORE is still 0 V. The NOR that drives VIN_OK then has no supply, and VIN_OK is held only by junction leakage, which is least at −40 C. The disabled comparator's IB node is pulled to VIN by xmoffb, so it follows the ramp. IB and VIN_OK were neighbouring tracks of the bus, with 8.8 fF between them against 24 fF of VIN_OK's own wiring, and the ramp lifted VIN_OK above a quarter of the core rail, the level at which the bench reads the sequencer's pins, while VIN was still below 1.30 V.

The first fix put VCORE between IB and VIN_OK (commit fab834d). supply_order then read 0 at slow, but vin_arrival_vin_ok_early missed at slow with 0.030 µs at both loads, where it had read 0 before. In that bench VCORE ramps in 1 µs with VIN at 0 V, while the NOR's devices are still in weak inversion, and the 9.3 fF from VCORE lifted VIN_OK. A second try that also moved IB away from the comparator's output ok left VIN_OK beside VCORE and missed in the same way.

Fix: VIN_OK lies between okp and POR_N (commit a3c27f6). POR_N rises only after the reset's delay, once the NOR is driven, and falls whenever VIN_OK must fall. The coupling into VIN_OK is 1.2 fF from IB and 0.6 fF from VCORE, and both rows read 0 at slow.
