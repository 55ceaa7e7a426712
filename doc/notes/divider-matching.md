# Divider matching with 1 µm units

The first drawing of bindr_divider used the plan's units, rppd 1 µm wide and 38 µm long. On its extraction the divider_ratio bench gave a VOUT error with a sigma of 1.32 mV over 30 samples at tt, so 3.96 mV at 3 sigma against the 3.6 mV that the VOUT error budget gives the divider (`signoff sim signoff/divider.toml divider_ratio --corner tt --samples 30` on the working tree after commit d3986b1, a drawing that was not committed).

The budget assumed 0.29 % of mismatch a unit. The kit's card gives a unit 1.5 %·µm on the sheet resistance (0.24 % for 38 µm²) and a width term on top, and the run shows 0.32 % a unit. The ratio error at VOUT is 1.2 V times 7/12 times the root sum of the two strings' relative errors, about 0.34 times the unit's sigma.

Fix: units of 1.5 µm by 56.9 µm, which keep the unit's 9.83 kΩ within 0.02 % and give each unit 2.25 times the area. On the extraction the sigma is 0.67 mV, and the divider_error row of signoff/divider.toml reads 1.85 mV above and 2.17 mV below the mean at 3 sigma (`signoff run -j 1 signoff/divider.toml` at commit f4f89cd). The cell grows from 1,341 to 2,349 µm². The units' larger capacitance to the substrate loads FB, and as schematic alone the wider units raised the undershoot at ff_wcs by 0.89 mV and took 0.6 degrees of the outer phase margin at ss_bcs and at fast (doc/layout.md, section "Margins of the top").
