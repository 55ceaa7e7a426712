# Measurements after an aborted transient

When a transient stops early ('timestep too small'), the control block goes on. A meas whose window lies after the stop does not fail. It reads the short vectors and returns numbers. In the supply_order bench, the average VIN current and the highest VOUT after the loss of VCORE (window 75 to 90 µs, run stopped at 63.5 µs) came out as 0 at t = 0. Those rows would have read as met.

Every transient bench now reads the last time point before any meas. If it falls short of the stop time, the bench prints a line saying where the run stopped and no figure.
