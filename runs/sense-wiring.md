# Sense ratios with wiring resistance

`signoff/sense_rc.toml` judges the two sense cells on Magic's extraction with wire
resistance (`parasitics = "rc"`, `extracted = ""`, so every finger is its own device and
no finger merge is applied). It runs the six sense-ratio rows of `signoff/core.toml`, with
the same limits, at typical, slow_cold and fast_hot: the ratio error
100 (20 I_replica - I_pair) / I_pair with the pair at 2 mA, at OUT = VDD/2 (within
+-0.5 %) and at the ends of each sense range (within +-1 %). It also runs DRC and LVS of
both cells. `make test` runs it after the other two configurations.

## Runs

| run | command | tree | result | CPU |
|---|---|---|---|---|
| RC, old layout | `signoff run signoff/sense_rc.toml -j 2` | commit a56d611 (each device of a group in its own ring, the booster's OUT input on the OUT trunk) | SIGNOFF FAIL: two range-end rows missed | 84 s (49 s wall) |
| C view, old layout | `signoff run signoff/core.toml -j 2 --only spec` | commit a56d611 | every row met | 49 s |
| RC, first cut of the redraw, source cell only | `signoff sim signoff/sense_rc.toml blk_sense_src --corner C`, each corner | commit 649f325 (units in one ring, Kelvin tap of the booster's OUT input) | range top missed | - |
| RC, redrawn | `signoff run signoff/sense_rc.toml -j 2` | commit d6c72f5 (units in one ring, Kelvin taps, RDS port on the replica's drain) | SIGNOFF PASS | 105 s (61 s wall) |
| C view, redrawn | `signoff run signoff/core.toml -j 2` | commit d6c72f5 | SIGNOFF PASS (DRC, LVS, ten rows, layout fault) | 94 s (58 s wall) |

CPU is user plus system time from `/usr/bin/time`, with DRC, LVS and extraction. All
runs were on 2026-12-22.

## Figures

Ratio error in percent. C is the capacitance-only view that `signoff/core.toml` signs
off; its figures were the same before and after the redraw to the digits given, since a
DC bench sees no capacitance.

| row | point | corner | C view | RC, old layout | RC, redrawn |
|---|---|---|---|---|---|
| sense_src_ratio | OUT = VDD/2 | typical | +0.01 | +0.24 | -0.02 |
| | | slow_cold | -0.07 | +0.17 | -0.11 |
| | | fast_hot | +0.08 | +0.28 | +0.05 |
| sense_src_ratio_ends_lo | OUT = 1.0 V | typical | +0.02 | +0.24 | -0.01 |
| | | slow_cold | -0.07 | +0.17 | -0.10 |
| | | fast_hot | +0.08 | +0.28 | +0.05 |
| sense_src_ratio_ends_hi | OUT = VDD-0.2 V | typical | -0.50 | +1.84 | -0.69 |
| | | slow_cold | -0.54 | +1.85 | -0.72 |
| | | fast_hot | -0.57 | +1.78 | -0.76 |
| sense_snk_ratio | OUT = VDD/2 | typical | +0.05 | +0.31 | +0.01 |
| | | slow_cold | +0.13 | +0.43 | +0.08 |
| | | fast_hot | -0.01 | +0.20 | -0.04 |
| sense_snk_ratio_ends_lo | OUT = 0.2 V | typical | +0.01 | +1.81 | -0.17 |
| | | slow_cold | +0.00 | +1.73 | -0.17 |
| | | fast_hot | +0.35 | +2.17 | +0.18 |
| sense_snk_ratio_ends_hi | OUT = VDD/2 + 0.3 V | typical | +0.06 | +0.32 | +0.02 |
| | | slow_cold | +0.14 | +0.44 | +0.10 |
| | | fast_hot | -0.00 | +0.21 | -0.03 |

The first cut of the redrawn source cell, with the Kelvin tap of the booster's OUT input
but BIN still joined to RDS on the RDS trunk, read -0.02, -0.11 and +0.04 % at VDD/2,
-0.02, -0.11 and +0.05 % at 1.0 V, and -1.63, -1.68 and -1.70 % at VDD-0.2 V (typical,
slow_cold, fast_hot). The cause and the fix are in the note "Sense mirrors: the replica's
drain read through the RDS wiring".

The other rows of `signoff/core.toml` on the redrawn cells (commit d6c72f5, C view):
cmp_trip +0.22, +0.19, +0.24 % (before: +0.19, +0.12, +0.24 %), dac_match +0.007,
+0.001, +0.046 % and dac_code_isolation +0.67, +0.69, -0.59 % (typical, slow_cold,
fast_hot), every one within its limit.

## What was run and what was not

On commit d6c72f5 two whole-circuit benches were run at typical with the redrawn cells
extracted (C view, fingers merged): `signoff sim signoff/guepard.toml iq --corner
typical` gives 0.868 mA, and `signoff sim signoff/guepard.toml lloop --corner typical
--at case=1 --at cl=1n` gives a limit-loop margin of 78.5 degrees. The form `--at
case=1,cl=1n` reads `cl=1n` as a second value of case and runs both values at both loads;
its case-1 runs gave the same 78.5 degrees at 1 nF and 74.5 degrees at 100 pF.

Not run: the whole `signoff/guepard.toml` configuration (trim, step, mismatch and the
other benches) on the redrawn cells, the RC extraction of gd_cmp (its row is judged on the
C view only), mismatch on any view, and CI in a fresh clone.
