# DC sweep convergence with mismatch

With 30 mismatch samples at tt and VIN of 1.8 V, ten runs of the dc bench stopped with 'timestep too small' at the second point of the load sweep, after a good operating point. Raising the DC iteration limit cured that sample, but after later changes the operating point itself failed in 29 of the 180 mismatch runs (12 at tt and 1.8 V, 17 at slow), with the trouble named at vref, vout_pass, the level-shifter latches or the bias core. Load points taken as separate operating points, started from their neighbours, and nodesets on VOUT, x and the gate did not cure them.

Fix: the dc bench is now a transient. The supplies ramp from zero in 2 us, so the first operating point is trivial, and the load steps through plateaus of 0, 0.5, 1, 2.5 and 5.05 mA (500 ns edges, 3.5 us or more each). VOUT is averaged over the last microsecond of each plateau. On a sample that converged both ways, the plateau values agree with the operating points within 0.1 mV. Six slow-corner samples then stopped during the power-up ramp, as the supply-order bench had, and reltol of 1e-4 with trtol of 1 and a 5 ns step limit let all 180 runs finish. A run takes about 2 s at tt and 25 s of CPU at slow. Nothing in the circuit was changed, and the cause of the operating-point failures in the circuit is not found yet.
