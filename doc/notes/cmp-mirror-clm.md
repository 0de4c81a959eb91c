# Comparator gain set by channel-length modulation

Seen: a block run of `gd_cmp` alone (benches/blk_cmp.sp, schematic, typical, 2026-12-22)
put the source half's trip 0.62 uA above the 100 uA preload and the sink half's 1.02 uA
above it, 0.40 % apart (0.30 % at slow_cold, 0.47 % at fast_hot), against the 0.5 % of the
cmp_trip row. The operating point at the trip showed the diode XMN1 at 2.62 uA and its
copies XMN2A and XMN2B at 3.17 and 28.6 uA, a gain of 12.1 where 10 was drawn.

Cause: the diode sits at 0.7 V and its copies' drains at 2.5 V. At L 1u that 1.8 V of Vds
raised the copies' current by 21 %, and the PMOS mirror of the sink half by another amount.

Fix: the diodes and their copies in both halves at L 2u with W doubled, so that the
comparison nodes keep their level. The same block run then gives 0.19 % at typical, 0.12 %
at slow_cold and 0.24 % at fast_hot.
