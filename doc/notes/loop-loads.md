# Loads of the loop bench

The loop bench breaks the loop at FB and in the Cc branch and measures both with Tian's double injection, at each load in turn. It visited 0, 0.1, 0.5 and 5 mA, but the inner (Cc) loop's margin is lowest between 0.5 and 5 mA, near 1 to 1.5 mA, so the worst case fell between the loads (design review, finding G3). The rows phase_margin and inner_loop_margin hold at every load from 0 to 5 mA, so the bench now visits 0, 0.1, 0.25, 0.5, 1, 1.5, 2, 3 and 5 mA (5.05 mA set, see the note on the load sink).

The gate command (scripts/gate.py) reads the loop's unity-gain frequency and gate drive at each load of the loop bench, so its LOADS hold the same nine loads. It checks that the loop bench printed one load for each and that each lies within 5 % and 10 uA of its own, and fails otherwise. tests/test_gate.py reads benches/loop.sp and checks the two lists against each other.

## Margins

Lowest margins of `signoff sim signoff/bindr.toml loop` and of `signoff sim signoff/crossings.toml loop` on the extracted blocks, before (commit 32e581c, four loads) and after (commit 46f6da9, nine loads and the merged junction areas corrected):

| Corner | Inner margin, four loads | Inner margin, nine loads | Phase margin, four loads | Phase margin, nine loads |
|---|---|---|---|---|
| tt | 53.67 deg at 0.5 mA | 52.83 deg at 1.0 mA | 52.36 deg at 0 mA | 52.43 deg at 0 mA |
| slow | 54.13 deg at 0.5 mA | 53.84 deg at 1.0 mA | 56.41 deg at 0 mA | 56.49 deg at 0 mA |
| fast | 52.31 deg at 0.5 mA | 50.86 deg at 1.5 mA | 48.38 deg at 0 mA | 48.46 deg at 0 mA |
| ss_bcs | 49.35 deg at 0.5 mA | 48.44 deg at 1.0 mA | 51.98 deg at 0 mA | 52.07 deg at 0 mA |
| ff_wcs | 57.30 deg at 0.5 mA | 56.70 deg at 1.0 mA | 52.59 deg at 0 mA | 52.66 deg at 0 mA |
| ff_hot_1v5 | 52.78 deg at 0.5 mA | 51.79 deg at 1.0 mA | 49.70 deg at 0 mA | 49.79 deg at 0 mA |
| ss_cold_1v8 | 54.83 deg at 0.5 mA | 54.53 deg at 1.0 mA | 54.63 deg at 0 mA | 54.70 deg at 0 mA |

Both rows stay met at every corner and crossing. The gate pole at slow stays 20.06 times the loop's unity-gain frequency or more (gate, commit 46f6da9).

## Run time

Each load costs two operating points and four .ac sweeps, and each sweep solves its operating point again, so the bench solves 54 operating points per corner. At slow and at the ss crossings every one of them goes through ngspice's transient fallback, at 6 to 7 s each, and the gate command runs the loop bench's deck again. Wall time of one run on one core, on a shared machine:

| Bench | tt | slow | fast |
|---|---|---|---|
| loop, four loads (32e581c) | 72 s | 156 s | 60 s |
| loop, nine loads (46f6da9) | 161 s | 379 s | 62 s |
| gate, four loads (32e581c) | 64 s | 142 s | 55 s |
| gate, nine loads (46f6da9) | 192 s | 401 s | 86 s |

At the crossings the nine-load loop bench took 340 s at ss_bcs, 357 s at ss_cold_1v8, 69 s at ff_wcs and 116 s at ff_hot_1v5.
