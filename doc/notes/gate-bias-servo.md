# Bias servo of the gate measurement

The gate measurement (scripts/gate.py) biases each copy of bindr_pass with a behavioural source that sets the gate from the error in drain current. The source reaches the gate through a 1e9 H choke with 1 F to ground, so the loop is closed at DC and open during the .ac sweep.

The first servo was linear, V(gate) = VIN − 0.6 V + 1e7 V/A × (I_D − 80 µA). At the typical corner the operating point came out with the gate at 710 V and 151 µA in the drain, and ngspice reported no error. That point solves the circuit: the model still conducts 151 µA with the gate far above the supply, and an unbounded source lets Newton's iteration settle there. With a gain of 1e5 V/A the servo found the intended point but missed the current by 0.6%.

The servo is now bounded between 0 V and VIN by a tanh of the relative current error, with a gain of 1e4, and the script fails when a drain current is more than 0.1% from its target. It settles within 0.01% at 0.08, 0.18, 0.58 and 5.08 mA at the typical, slow and fast corners.
