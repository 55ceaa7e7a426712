# Model fit with no supply pole in the band

With Cc of 1.42 pF (commit e2fa229) the model bench stopped at fast, with ngspice refusing the model card's `p_ps=inf`. The fit of the supply path, Y_ps(s) = g_ps / (1 + s/p_ps) + s c_ps, had found no pole inside its band (1 kHz to 300 MHz), and the Levenberg-Marquardt search, which works on the logarithm of each parameter, walked p_ps up until it overflowed. Every step on the way lowered the cost a little, so the search took it. At e1803ad, with Cc of 1.5 pF, the same fit had put the pole at 441 MHz.

Fix: scripts/model_fit.py holds p_ps at 100 times the band's top (30 GHz), where it moves the fitted response by under 0.6 degrees. tests/test_model_fit.py fits a supply path without a pole and checks that the pole lands on that ceiling, with g_ps recovered. At commit 7a6f6e2 the model bench at fast gives a supply-path fit error of 48.2 % (50.0 % at e1803ad) and an undershoot error of 2.32 mV against the 20 mV limit (`signoff sim signoff/bindr.toml model --corner fast -j 1`). At slow and tt the pole stays under the ceiling and the fix changes nothing. There the undershoot errors were 15.54 and 4.48 mV at e2e3716 (`signoff sim signoff/bindr.toml model --corner slow,tt,fast -j 2`, the run that stopped at fast).
