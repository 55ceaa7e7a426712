# VIN_OK lifted by IB while the bias is off

With the drawn monitor extracted in the top, supply_order_vin_ok_early missed at slow with 0.89 µs, against 0 with the monitor's schematic at the same commit (`signoff sim signoff/bindr.toml supply_order --corner slow --samples 0` at commit a9ff061, once with the monitor's layout key and once without it). At fast both read 0.

In that bench VIN ramps to 1.5 V in 5 µs while VCORE is still 0 V. The NOR that drives VIN_OK then has no supply, and VIN_OK is held only by junction leakage, which is least at −40 C. The disabled comparator's IB node is pulled to VIN by xmoffb, so it follows the ramp. IB and VIN_OK were neighbouring tracks of the bus, with 8.8 fF between them against 24 fF of VIN_OK's own wiring, and the ramp lifted VIN_OK above a quarter of the core rail, the level at which the bench reads the sequencer's pins, while VIN was still below 1.30 V.

The first fix put VCORE between IB and VIN_OK, and IB beside ok (commit fab834d). supply_order then read 0 at slow, but vin_arrival_vin_ok_early missed at slow with 0.030 µs at both loads. There VCORE is up while VIN ramps, and the comparator's output ok, weakly held by its inverter at low VIN, was lifted by IB through 8.0 fF far enough to turn on xmcross, so VIN_OK rose early.

Fix: IB lies only beside nets that may rise with it, dlyb and low, since either pulls VIN_OK low. VCORE lies between ok and VIN_OK, and okp and dlyb between VIN_OK and IB. The coupling from IB is 1.1 fF into VIN_OK and 0.7 fF into ok.
