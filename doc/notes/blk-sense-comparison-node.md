# Sense block benches: comparison node too low

Seen: the crossing run of benches/blk_sense_snk.sp at ss, 3.0 V, -40 C
(`signoff sim build/cross/cross.toml blk_sense_snk`, a copy of the configuration with the
crossing corners, 2026-12-22, schematic) put the replica drain 92 mV below OUT at the range
top, OUT = VDD/2 + 0.3 V, while a block deck with the comparator's own node level had it
within 1 mV.

Cause: the bench's comparison node was a 20u/1u diode that carried the whole sensed
current, 100 uA, so it sat about 0.25 V further from its rail than the comparator's node
does in limit, where the DAC's preload takes most of the sensed current and the diode
carries only the floor and the excess. That left the sink cascode no Vds at the range top.

Fix: both sense benches load the cell with the comparator's diode (16u/2u PMOS for the
sink, 8u/2u NMOS for the source) and a 97 uA bench preload, so the diode carries 3 uA as in
limit. `signoff sim signoff/core.toml blk_sense_src blk_sense_snk --corner
typical,slow_cold,fast_hot` (extracted) then gives the sink's drain within 0.41 mV of OUT
at the range top at every corner, and every ratio row within -0.57 to +0.35 %.
