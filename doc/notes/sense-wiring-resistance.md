# Sense mirrors: wiring resistance at the ends of the sense range

The signed-off view of the drawn sense cells is extracted with capacitance only, whose
ratio reads the same as the schematic's (DC benches). As an own check, the block benches
were run once on Magic's extraction with wire resistance (`parasitics = "rc"`, every
finger its own device) in a copy of signoff/core.toml outside the project:
`signoff sim COPY blk_sense_src --corner typical` (2026-12-22).

Seen on the first layout, with 0.4 um tracks and 0.6 um trunks for every net: ratio
errors of +0.34 % (source, OUT = VDD/2), +25 % (source, OUT = VDD-0.2 V), +0.53 % (sink,
VDD/2) and +22 % (sink, OUT = 0.2 V), against -0.003 %, -0.52 %, +0.04 % and -0.06 % with
capacitance only.

Cause: the pair's 2 mA returns through the OUT and supply tracks and trunks, so its drains
and sources sit some 40 mV off the port voltages that the booster copies to the replica.
At the range ends the pair runs in triode with about 0.2 V across it, where the current
follows that voltage almost in proportion.

Fix: the pair's current paths (OUT and VDD on the source side, OUT and VSS on the sink
side) are drawn 2 um wide, tracks and trunks, with several vias at each finger. With
resistance, the same runs now read, at typical, slow_cold and fast_hot: source +0.22,
+0.15, +0.26 % at VDD/2 and +1.82, +1.83, +1.76 % at VDD-0.2 V; sink +0.30, +0.43,
+0.20 % at VDD/2 and +1.75, +1.72, +1.89 % at 0.2 V. The range ends are still outside 1 %
with wiring resistance. What remains is the drop between the pair's drains and the point
where the booster's OUT input taps the OUT trunk; a Kelvin tap of that input at the
centre of the pair's drain track is the next step.
