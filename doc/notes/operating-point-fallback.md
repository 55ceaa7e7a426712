# Operating points through the transient fallback (review F3 and N2)

At the slow corner the loop, load_step and bias_start benches reach their operating point only through ngspice's transient fallback, and at the crossing ss_bcs the psrr bench's operating point fails outright under the configuration's options (gmin=1e-15, gear, noopiter). Three attempts are recorded: the options themselves (doc/notes/zero-load-op-slow.md), nodesets on the supplies, x, the gate, the bias core and the level-shifter latches (first loop point only), and the experiments below, run on commit ea3449a with single decks at ss, 1.5 V, -40 C and 1 or 5 mA.

| Experiment | Result |
|---|---|
| bias core alone, level shifter alone | plain Newton converges |
| OTA, driver, pass device, divider and caps with ideal bias and enables, schematic | Newton fails, dynamic gmin stepping completes |
| the same with the extracted driver or the extracted OTA | every method fails, the transient fallback too |
| extracted, floating wiring nets (signoff's 1e15 ohm Rfloat) at 1 Mohm or 1 kohm | converges with gmin stepping in one variant, fails in another; the outcome follows the netlist's node order |
| itl1=2000, gminsteps and srcsteps of 100 | no change |
| rshunt=1e12 | source stepping completes in the single deck; loop, psrr and load_step at slow still fall back |
| nodesets on every node at the solution found by the fallback, psrr at 5 mA | Newton still fails, with rfmode=1 removed too; pivtol of 1e-22 lets dynamic gmin stepping complete |
| nodesets on the OTA's bias and adaptive nodes, x, gate, iadapt and the driver's source, near the 1 mA solution | the 1 mA deck converges with plain Newton; loop, psrr and load_step at slow still fall back |
| options method=gear only (no gmin=1e-15, no noopiter), all benches at tt, slow and fast | every figure as before within 0.05 dB; the fallback appears in seven runs at slow instead of three, and psrr at ss_bcs converges (46.9 dB at 10 kHz) |

Newton fails even when it starts at the solution, so the cause is not a basin of attraction that nodesets could fix but the conditioning of the DC matrix at slow, to which the PSP models' internal nodes and the extracted floating nets contribute. The configuration keeps gmin=1e-15, gear and noopiter, which give the fewest fallbacks at the locked corners; the psrr failure at ss_bcs stays on the pending list with the crossings. Figures that rest on a fallback are the same within 0.05 dB or 0.1 mV across every option set above.
