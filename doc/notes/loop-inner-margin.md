# Cc loop margin and the gate pole

The first sizing followed the plan's outer unity-gain frequency of 3 MHz or more at no load, with Cc and C_x both 1 pF. The inner loop through Cc then crossed at 3 to 5 MHz with 10 to 20 degrees of margin, and the outer loop had 10 to 40 degrees. Opening the outer loop showed the inner loop alone at 57 degrees, so the two loops were crossing too close together, under a gate pole near 6 MHz at no load (the diode carries only I_min/N there).

The gate pole at no load is the ceiling for both loops. The outer loop was slowed to about 1.1 MHz at no load (2 uA tail, Cc 1.5 pF), the inner loop placed near 2.6 MHz (C_x 2 pF), and the minimum-current sink raised from 70 to 100 uA to lift the gate pole. The folding-node pole was raised by a 19 uA cascode current, and the adaptive bias scales it with load. A 250 ohm rppd source resistor in the driver narrows the spread of G2 = N gm_drv from 0 to 5 mA.

The load step still benefits from the inner loop, so the undershoot stays near 120 mV with the slower outer loop. At the fast corner the inner margin at 5 mA is the lowest, near 43 degrees.

Three values of C_x were tried for the fast corner, with Cc at 1.5 pF. At 2 pF the inner margin is 42.7 degrees at 5 mA and the undershoot 121 mV. At 2.3 pF the inner margin at fast was 45.9 degrees and the undershoot 139 to 143 mV, but the operating point of the loop bench at the slow corner then failed to converge. At 2.6 pF the margin was 49 degrees and the undershoot 159 to 165 mV, over the limit. C_x stays at 2 pF and the inner_loop_margin row stays pending.
