# Wake overshoot at ss devices with bcs passives

`make crossings` (commit ea3449a, JOBS=3) printed a wake_overshoot of 63.7 mV at ss_bcs (ss devices, bcs passives, 1.5 V, -40 C, 5 mA) against the limit of 60 mV. Every locked corner was under 1.1 mV.

Cause: the soft start is an RC of rppd and cap_cmim. With bcs passives it is 0.81 times its typical value (243 ns), while ss devices leave x as slow as at the slow corner, where the same RC is 1.21 times typical (363 ns). The reference then ramps 1.5 times faster than at the slow corner against the same slew of x.

Budget before the change, read from the wake bench:
- Overshoot: about proportional to the ramp rate at ss_bcs, so the RC must grow by 1.25 or more to bring 63.7 mV under 60 mV with some margin.
- Settling: VOUT must be within 2 % before PG, 2.6 us after RELEASE. At slow, band entry came 1.64 us after RELEASE, 4.5 time constants of 363 ns, so the RC may grow by at most 2.6/1.64 = 1.59.

Fix: xcss grows from 45 um to 51.3 um square (3 to 3.9 pF, the RC by 1.3). The drawn OTA grows to 63425 um² and passes DRC and LVS in `signoff run signoff/ota.toml`.

Result (`signoff sim signoff/crossings.toml wake` on the extracted blocks, this change): overshoot 49.0 mV at ss_bcs, at most 0.02 mV at tt, slow and fast; band entry 3.79 us after EN at slow, 0.41 us before PG; the function bench at slow 0.895 % (0.895 % before). With no load or 0.1 mA (review finding N1) the overshoot at slow fell from 90 to 109 mV to 51 to 64 mV; tt and fast stay at 298 to 588 mV.
