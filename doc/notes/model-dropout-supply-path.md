# Model in dropout: the supply path outside the pass current

The first cut of `bindr_model` added the supply path, g_ps times VIN's departure from vin_fit, as a current of its own from VIN into VOUT, beside the pass current and its dropout limit (VIN - VOUT)/ron.

`tests/test_model_fit.py::test_model_in_dropout_follows_ron` (VIN 1.1 V, below the 1.2 V set point, 5 mA, ron 4 ohm, g_ps 5 mS, vin_fit 1.65 V) read a drop of 31 mV across the model in place of 20 mV. The supply path drew 5 mS x 0.55 V = 2.75 mA out of VOUT, which the pass device had to make up beyond its on-resistance.

Fix: the supply path adds to the pass current before the dropout limit, since it stands for the pass device's own output conductance. The test then read 20 mV, and the model bench's figures at tt were unchanged (undershoot_error 6.24 mV), since the load step runs at vin_fit.
