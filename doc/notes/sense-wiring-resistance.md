# Sense mirrors: wiring resistance at the ends of the sense range

The signed-off view of the drawn sense cells is extracted with capacitance only, and its
ratio reads the same as the schematic's (DC benches). Wiring resistance shows only on
Magic's extraction with resistance, which `signoff/sense_rc.toml` runs on both sense cells
at the three corners (record: `runs/sense-wiring.md`).

## The drawing

The slice pair and its replica are 21 single-finger units of the slices' unit (PMOS
4u/0.5u, NMOS 2.5u/0.9u), each on its own diffusion at one gate pitch (1.39 um for the
PMOS, 1.79 um for the NMOS), with the replica in the middle and a dummy unit at each end, all inside one guard
ring. Every unit, the replica included, reaches its tracks through the same drain and
source stubs and vias, and the pair's OUT, supply and RDS tracks are 2 um wide.

Three connections are made at the replica, so that the booster compares the replica's
drain with the pair's drains and none of them carries the pair's current:

| connection | where it is made |
|---|---|
| booster OUT input (gate of XMA2) | its own 0.4 um track and a metal4 riser to the pair's OUT track over the replica, the centre of the pair's drains |
| replica source | its own stub into the pair's supply track over the replica, the centre of the pair's sources |
| RDS port | on the RDS track at the replica's drain stub, so that BIN, which the top joins to RDS, reads the replica's drain |

## Figures

From `signoff run signoff/sense_rc.toml -j 2` (2026-12-22), extracted with resistance, in
percent at typical, slow_cold and fast_hot:

| point | old layout (commit a56d611) | redrawn (commit d6c72f5) | C view |
|---|---|---|---|
| source, OUT = VDD/2 | +0.24, +0.17, +0.28 | -0.02, -0.11, +0.05 | +0.01, -0.07, +0.08 |
| source, OUT = VDD-0.2 V | +1.84, +1.85, +1.78 | -0.69, -0.72, -0.76 | -0.50, -0.54, -0.57 |
| sink, OUT = VDD/2 | +0.31, +0.43, +0.20 | +0.01, +0.08, -0.04 | +0.05, +0.13, -0.01 |
| sink, OUT = 0.2 V | +1.81, +1.73, +2.17 | -0.17, -0.17, +0.18 | +0.01, +0.00, +0.35 |

The other two points (source at 1.0 V, sink at VDD/2 + 0.3 V) read as at VDD/2. Every
row now holds with resistance, at the limits of the signed-off rows.

The source's range top keeps -0.5 % on the C view, which is the booster's own error, and
wiring adds about -0.2 % to it. That part is the drop along the pair's 2 um tracks, which
the trunks feed from the left end: at the range top (typical) the pair's fingers see Vsd
from 189.0 to 191.5 mV across the row, and a source or drain tap at the centre reads the
track about 0.1 mV off the mean of a quadratic profile. These Vsd values come from the
operating point of the RC run's own deck with each finger's Vsd printed (`ngspice -b` on
the run folder of `signoff sim signoff/sense_rc.toml blk_sense_src --corner typical`,
commit dacbfdf, the same drawing as d6c72f5).

## How it got there

On the first layout, with 0.4 um tracks and 0.6 um trunks for every net, the range ends
read +25 % (source) and +22 % (sink), because the pair's 2 mA returned through the OUT and
supply tracks and trunks, and at the range ends the pair runs in triode with about 0.2 V
across it, where its current follows that voltage almost in proportion. Tracks and trunks
2 um wide for the pair's current brought the range ends to +1.7 to +2.2 % (the old layout
above). The rest was the drop between the pair's drains and the point where the booster's
OUT input met the OUT trunk, below the pair's row. The Kelvin tap of that input removed
it, and showed the replica's own drain drop, which the RDS port at the replica's drain
then removed (note "Sense mirrors: the replica's drain read through the RDS wiring").
