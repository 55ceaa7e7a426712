# Power-on reset detector without a threshold

The first cut of bindr_por compared VCORE against the detector node DET with a thin-oxide PMOS pull-up (gate at VSS) and a pull-down of two thin-oxide NMOS, the upper one with its gate on VCORE and the lower one diode-connected. DC sweeps of VCORE from 0 to 1.4 V at the typical, slow and fast corners, with pull-down widths from 0.15 to 3 µm and pull-up lengths from 1 to 20 µm, gave no usable trip. DET stayed at a near-constant fraction of VCORE over the whole sweep (0.2 to 0.4 of VCORE with the weak pull-up, 0.9 or more with the stronger ones), because the currents of both branches grow alike with VCORE. In the transient at the typical corner POR_N rose at VCORE of 0.92 V only because the delay stage's inverter switched, and a dip of VCORE to 0.5 V did not reset it.

The pull-down is now a thick-oxide sg13_hv_nmos (0.3 µm by 2 µm) with its gate on VCORE against a thin-oxide pull-up of 0.15 µm by 10 µm. The thin-oxide PMOS holds DET up from about 0.4 V, and the thick-oxide NMOS takes over near its own threshold. Without hysteresis the DC sweep put the trip at 0.555, 0.67 and 0.785 V at the fast, typical and slow corners. A second thick-oxide NMOS, switched in by POR_N, adds hysteresis.

The por bench, run with `signoff sim signoff/bindr.toml por --corner tt,slow,fast`, prints the VCORE at which POR_N rises on a 5 µs ramp (0.76, 0.85 and 0.93 V at fast, typical and slow), the VCORE at which it falls on a 10 µs ramp down (0.47, 0.60 and 0.73 V), and the time that POR_N stays low after a 100 ns step of VCORE (0.19, 0.23 and 0.29 µs).

## Dip to 0.3 V

During a dip of VCORE to 0.3 V the delay capacitor discharges only through an NMOS whose gate is at VCORE, so at the typical and slow corners POR_N stays at VCORE until VCORE returns. It then goes low for 0.12 µs as VCORE passes the detector's trip on its way up, which clears the sequencer's flip-flops through their asynchronous clear. At the fast corner POR_N goes low 1.3 µs into the dip and stays low for 0.93 µs.
