# OTA bias port left open

The first OTA netlist named its PMOS bias diode `pb` and never tied it to the IB port. The bias cell's sink then pulled IB to ground through nothing, every PMOS source in the OTA sat at zero current, and the loop bench reported a loop gain of 60 dB with the folding sinks in triode. An operating-point listing showed the bias diode at zero current while IB sank 4 uA.

Fix: the diode, tail and bias mirrors now sit on the IB port itself.
