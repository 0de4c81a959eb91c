# blk_dac: the per-half settling cases

Seen: the first cut of the settling cases with each half on its own code read 82 ns for
PRE_SRC on LIM_SRC 7 -> 0 at typical, where a reduced deck with the same case read 607 ns.
An earlier run of the same cut printed every settling figure as `settle_$name_src_ns`.

Cause: the cases were listed as one vector of before and after pairs a half, and the
listed pairs were 0 -> 7, 3 -> 7 and 0 -> 4, not 0 -> 7, 7 -> 0 and 3 -> 4. The names came
from `${name}` inside an echo, which ngspice does not expand.

Fix: each half and the trim have a vector of the codes before the edge and one of the codes
after it, indexed by the case's number, and the names are written as `{$name}`. A held
half's output that never leaves its band now reads 0 ns, not -100 ns.
