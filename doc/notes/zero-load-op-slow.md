# Zero-load operating point at the slow corner

At ss, 1.5 V and -40 C with no load current, the operating point of the quiescent bench failed. Gmin stepping, source stepping and the transient operating point all failed, the last with 'timestep too small' at gate_drv. The dc bench, whose sweep starts at 0 mA, fails in the same way at the slow corner. Runs at 0.1 mA and above converged.

Fix: the quiescent bench sets `.option method=gear reltol=1e-4`, and its operating point then converges through the transient operating point. Because a failed operating point can leave the bias in its zero state without an error, the bench prints iq only when VOUT is within 1.200 V ±3 % over the averaging window, and it prints the bias core current beside it.

The same option was tried on a copy of the dc bench (with its `itl2=500`) at the slow corner. Its operating point then converged (VOUT 1.2005 V at 0 mA), but the load sweep stopped early with the same error after gmin and source stepping failed, so the option alone does not mend the dc bench.

The failure came back in the dc and loop benches after the OTA's offset fix, and single options fixed one deck only to fail after the next change. The configuration's spice options now start from gmin stepping (noopiter), with gmin of 1e-15 and gear integration, and the dc bench takes its load sweep as twelve separate operating points, since the dc sweep failed at its first point where the operating point itself had converged. The cause in the circuit is not found yet, so the margin of this workaround is not known.
