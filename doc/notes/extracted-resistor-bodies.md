# Floating nets at the rppd resistors

Magic's extraction of the driver holds one floating net (net_42_2, 6.6 fF in all, 4.7 fF of it to VSS), and that of the OTA holds twelve, one at each soft-start segment (net_547_76_1 and its neighbours since commit 6f24195, net_543_36_1 and on before it, 2.1 to 2.2 fF each, 1.8 to 1.9 fF of it to VSS). signoff ties each of them to ground through 1e15 ohm (Rfloat).

Cause: each of these nets is the body of an rppd resistor. Its name is the lower left corner of the PolyRes shape of the instance (42, 2 µm for xrdeg in the driver, and 547.76, 1 µm and on at a pitch of 2 µm for the OTA's segments), and Magic's flat.ext lists it as a node of type pres. The kit's Magic technology does not connect pres to poly, so the body is a node of its own. The device line names only the two heads, so the body's area and fringe capacitance end on a node that no device reaches. Nothing in the drawing is left unconnected. The resistor is between its heads in both extractions, and LVS matches.

Fix: none in the layout, since a resistor body cannot be tied. The capacitance that these nodes carry is lost in the top's simulation: 23 fF along the 100 kΩ soft-start resistor, whose node carries 3.9 pF, and 6.6 fF on the 195 Ω degeneration resistor. Folding each body's capacitance half into each head when the fingers are merged would keep it. That belongs in scripts/merge_fingers.py, and it has not been done. The substrate of the pass device (untied_substrate) is the only other floating net, because that cell has no substrate tie by design (section Latch-up of "Pass device layout").
