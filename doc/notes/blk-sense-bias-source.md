# Sense block benches: the bias source pointed the wrong way

Seen: `signoff sim signoff/core.toml blk_sense_src --corner typical` (first version of
benches/blk_sense_src.sp, 2026-12-22, extracted): ratio_err_pct = -100, the replica
drain at VDD and no current out of ISRC. The schematic read -0.08 % in the same deck.

Cause: the deck drew the 10 uA IBIAS out of gd_bias (a source from IBIAS to ground) where
gd_bias sinks it from the bench. VBN settled at -0.8 V, the booster had no tail current,
and the operating point fell into a different state on each view.

Fix: the bench source runs from VDD into IBIAS with 10 MOhm and 1 pF in parallel, as in
benches/harness.sp. The source block then reads -0.003 % at OUT = VDD/2 (typical,
extracted).
