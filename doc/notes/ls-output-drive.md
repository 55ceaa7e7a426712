# Level shifter too slow into the release load

The first bindr_ls drove OUT straight from its latch node. The heaviest enable is RELEASE, whose OUT drives the driver's release switch (hv NMOS 40 µm by 0.45 µm), the gate clamp (hv PMOS 10 µm by 0.45 µm) and the OTA's inverter, about 130 fF in all. With 20 fF of wire added, the rising edge took 10.5 ns at the typical corner and 12.2 ns at the slow corner, too close to the 20 ns allowed.

The rising edge is pulled up by the latch PMOS alone (0.5 µm by 1 µm), which is kept weak so that the pull-downs win at the slow corner with VCORE of 1.08 V.

Inverters on VIN now buffer both latch nodes to OUT and OUTB (4 µm by 0.4 µm PMOS for OUT). Into the same load the delay from IN to OUT is 0.73 and 3.1 ns at the typical corner, 0.95 and 3.8 ns at slow and 0.61 and 2.7 ns at fast (rising and falling).
