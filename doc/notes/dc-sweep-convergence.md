# DC sweep convergence with mismatch

With 30 mismatch samples at tt and VIN of 1.8 V, ten runs of the dc bench stopped with 'timestep too small' at the second point of the load sweep, after a good operating point. ngspice gave up on the sweep step within its default iteration count and then fell back to gmin and source stepping, which failed.

Fix: raising the DC iteration limit (`.option itl2=500`) cured that sample, but the sweep failed again at the slow corner after later changes. The dc bench now takes the load sweep as twelve separate operating points. Nothing in the circuit was changed.
