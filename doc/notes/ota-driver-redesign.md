# OTA and driver redesign

The first cut ran the whole folding current of the OTA through its PMOS mirror and through adaptive sinks of 20 um2, so the mirror and sinks set both the offset (VOUT sigma 46 to 82 mV) and the top of the output window, and the x-side PMOS sources ran out of headroom at the slow corner (r_op about 0.2 Mohm, PSRR at 10 kHz 20.7 dB). The revision changes the structure as follows.

| Part | First cut | Revision | Reason |
|---|---|---|---|
| Driver | 60 um NMOS, 250 ohm, N = 15 | 480 um NMOS, 195 ohm, N = 8 | x at slow and 5 mA falls from 1.07 to 1.00 V with G2 still near 25 mS, and the gate pole moves up by about 1.8 times |
| Output side | folded, cascoded PMOS mirror | pair, mirror output and sinks meet at x, no cascode | x swings from 0.38 V (fast, no load) to 1.00 V (slow, 5 mA), which leaves no room for a cascode at either end |
| Folding current | through the mirror | standing bleed (static gate) into the mirror input | the CC-side cascode keeps its current for the folding pole while the mirror carries only the signal current |
| Sinks | 3.5 um and 0.5 um long | 16 um and 8 um long, strong inversion | gm of each sink well under the pair's gm |
| Adaptive sinks | gate on the sense diode | own diode (ga), the tail follows ga too | the adaptive currents enter both sides together, and x is never pulled up ahead of its pull-down during wake |
| Sense current | unbounded | capped by a PMOS on IB's gate | the adaptive bias cannot run away while the pass device starts; at slow the cap is about 8 uA (3 IB), reached near 2 mA of load |
| C_x | 2 pF | 1.5 pF through 4 kohm | a zero near 26 MHz returns the phase that the smaller mirror costs in the Cc loop, and the smaller C_x gives back the undershoot that the drawn blocks' wiring on x took (171 mV at slow with 2 pF, 138 mV with 1.5 pF) |

## Budgets and the operating point

Figures from scripts run on the schematic with the scratch operating-point dump (not part of the project), at the corner where each one is worst.

| Budget | Limit | Worst figure | Where |
|---|---|---|---|
| x below VIN | 0.45 V or more | 0.50 V (x at 1.001 V) | slow, 1.5 V, 5 mA |
| saturation margin on the output branch (xmp2, xmp4, xmn2, xmna2) | 0.1 V or more | 0.102 V (xmp2) | fast, 5 mA |
| saturation margin on the output branch | 0.1 V or more | 0.112 V (xmn2) | fast, no load |
| r_op, x-side PMOS alone | 2.5 Mohm or more | 3.7 Mohm (xmp4, 12.3 uA) | slow, 5 mA |
| G2 = N / (1/gm_drv + R) | about 20 mS | 25.7 mS (gm_drv 11.4 mS, R 223 ohm with the switch) | slow, 5 mA |
| mirror pole over the Cc crossing | 3 or more | gm 0.146 mS at 12 uA | slow, 5 mA |
| CC-side cascode current (folding pole) | 15 uA or more | 17 to 35 uA | every corner |

The offset budget counts each device's threshold sigma (7 mV um for hv NMOS, 4.5 mV um for hv PMOS, over the square root of its area) times its gm over the pair's gm, for one side, and takes the root sum of squares over both sides. At slow and 5 mA the pair's gm is 0.15 mS: pair 0.69 mV, mirror 1.1 mV, adaptive sinks 0.38 mV, fixed sinks 0.12 mV, bleed 0.08 mV, about 1.4 mV at the input. At fast with no load the pair's gm is only 0.04 mS: mirror 1.5 mV, CC-side fixed sink 0.53 mV, bleed 0.33 mV, pair 0.69 mV, about 1.8 mV at the input, which is 4.3 mV at VOUT. The 30-sample dc bench gives the figure that counts.

## Attempts on the way

The inner loop margin was the hard part. A small mirror (8 um by 1 um) and a bleed driven from the adaptive bias left the Cc loop with 0 to 8 degrees at 0.5 and 5 mA, because the bleed and the adaptive sinks answered the load at different speeds and the mirror pole fell to about 30 MHz. Moving the adaptive bleed out, raising the mirror current with load, a zero resistor of 4 kohm in series with C_x and the N = 8 driver brought the Cc loop to 46 to 68 degrees over the corners.

Without the x-side cascode the pair's drain sits on x. During wake FB is still near 0 V, the tail sits only 0.5 V up at the fast corner, and with the CC node at 0.6 V the Cc current of the rising VOUT flowed back through the pair into x, so VOUT peaked at 1.74 V. A narrower-swing cascode gate (CC at 0.46 to 0.50 V at fast, 0.27 to 0.29 V at slow) and an adaptive tail that follows the sinks' gate removed the overshoot at every corner at 5 mA. With no load the overshoot remains (doc/notes/wake-light-load.md).
