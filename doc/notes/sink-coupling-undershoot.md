# Undershoot at ff_wcs with the bias, compensation and divider drawn

The undershoot at the crossing ff_wcs kept 3.2 mV of margin with the bias, divider and compensation as schematic. Entered one at a time on their extraction, the three blocks took it to 150.11 mV, over the 150 mV limit, although none of them cost more than 2 mV or 2 degrees alone (doc/layout.md, section "Margins of the top").

The largest step came from the bias (+1.69 mV). With the bias's extraction and one capacitor taken out of it, the 40 fF from IB_SINK to NB, the undershoot was 144.70 mV against 148.45 mV with it (`signoff sim signoff/crossings.toml load_step --corner ff_wcs` at commit 34b184c, the capacitor removed from build/extracted/bindr_bias.merged.spice in a scratch copy). IB_SINK is VOUT in the top, and NB is the gate of every NMOS mirror of the core, IB_OTA among them, so the fall of VOUT at the load step reaches the OTA's bias. The sink rows' gate bar lay 0.86 µm from the drain bar of the next row over their whole length. The outer phase margin fell by 1.1 degrees at fast and at ss_bcs on the same extraction.

Fix: a Metal2 VSS line between the sink rows, 0.38 µm wide so that it is no wide line of the spacing rule, brings the coupling to 24.6 fF, and the undershoot at ff_wcs to 148.49 mV with all three blocks drawn (commit a26c2ff). The remaining coupling lies inside the fingers, between the gate poly and the drain strips. A gate filter between the core and the sink, which would keep VOUT off the OTA's bias, was not tried.
