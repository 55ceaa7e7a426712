# Wide-metal spacing missed notches

The first version of scripts/rules.py measured the wide-metal spacing as a separation check between a metal layer and its own wide parts. The generated test case of a U shape, whose two arms are 0.5 µm wide with a 0.23 µm notch between them, reported no violation on Metal2 to Metal5. KLayout's two-layer separation check does not pair edges of one merged polygon, so a gap inside one shape was never measured.

Fix: the script now takes every space and notch pair of the layer under the rule's space with a parallel run above the rule's run, and keeps a pair where one of its edges lies on the outline of a wide part for more than the run. Separate lines and notches give the same count in the test cases.
