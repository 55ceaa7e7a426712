# Wake time with EN just after a clock edge

EN is asynchronous to CLK, and a user who drives it from a flip-flop on the same 10 MHz clock presents it just after a rising edge. With ss devices, wcs passives, VIN 1.5 V, VCORE 1.08 V and 85 C and EN 2 ns after an edge, PG rose 5.098 us after EN, against the specification's 5 us (5.002 us with EN at the edge, the wake bench's phase).

## Cause

PG came a fixed 38 periods after EN_OTA, and EN_OTA waited for EN's synchroniser, the bias start-up and the VIN comparator, and VIN_OK's synchroniser. Each synchroniser spent three edges: EN_BIAS and EN_OTA were each registered one edge after the second flip-flop. At this corner VIN_OK rose 0.76 us after EN_BIAS, so with EN 2 ns after an edge it missed one more edge, and PG came 100 ns later.

## Fix

EN_BIAS is the second flip-flop of EN's synchroniser and EN_OTA the second flip-flop of VIN_OK's, so both synchronisers keep two stages and every event comes 200 ns earlier at every corner. VIN_OK's synchroniser is held clear until EN_BIAS is high, so EN_OTA still follows EN_BIAS by two edges or more, and RELEASE and PG stay 12 and 38 periods after EN_OTA. PG therefore keeps its distance from the soft start, and VOUT is within 2 % before PG at every corner run.
