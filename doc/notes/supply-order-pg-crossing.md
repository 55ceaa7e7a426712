# PG crossing at the loss of VCORE

The supply_order bench first took PG's second rise as `rise=2` of PG at half the core rail. At the typical corner that crossing came at 62.5 µs, while VCORE was falling through 0.6 V, because PG follows VCORE down through its buffer and crossed the fixed threshold once more on the way. The start figure after VCORE returned read −70 µs.

Each PG rise is now measured from the moment VCORE crosses half its level on the same ramp (`td=` that time), so only the rise after VCORE returns counts.
