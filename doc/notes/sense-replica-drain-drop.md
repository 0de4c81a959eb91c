# Sense mirrors: the replica's drain read through the RDS wiring

Seen: `signoff sim signoff/sense_rc.toml blk_sense_src --corner C` at typical, slow_cold
and fast_hot on the redrawn source cell with the Kelvin tap of the booster's OUT input
(commit 649f325, extracted with resistance): the ratio at OUT = VDD-0.2 V read -1.63,
-1.68 and -1.70 %, against -0.50 to -0.57 % on the capacitance-only view and the 1 %
range-end row. At VDD/2 and 1.0 V it was within 0.11 %.

The booster holds BIN at the tapped OUT, and BIN is joined to RDS at the cell's ports. The
RDS port was labelled on the RDS trunk, so the replica's 100 uA reached it through its
drain via, a 0.4 um RDS track with a single via2 and a via3 into the trunk, about 20 Ohm
in all. The replica's drain sat some 2 mV above BIN, a percent of the 0.2 V across it at
the range top, and the replica read low. Each pair finger's drain, on the 2 um OUT track,
has several via2 cuts and no such run.

Fix: the RDS port is labelled on the RDS track at the replica's drain stub, so that the
cascode's current path no longer lies between the replica and BIN, and RDS is drawn 2 um
wide like OUT, so that the replica's drain via is the same as a pair finger's. The same
runs then read -0.69, -0.72 and -0.76 % (commit dacbfdf), and the sink cell, drawn the
same way, -0.17 to +0.18 % at its ends.
