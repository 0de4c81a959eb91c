# Swing bench read the output before the gain node had settled

Seen: swing bench, typical (`signoff sim ... swing --corner typical`, schematic,
2026-12-21): low_mv 484 mV after 10 us; with 40 us per phase, 119 mV (a run of the
longer deck by hand).

Cause: once the output NMOS is in triode the output barely moves, so the Miller capacitor
is charged from the gate side alone, by the few uA the summing branch has to spare: the
gate's last volt takes tens of microseconds.

Fix: 40 us per phase in benches/swing.sp. The figure is a static one (output held by a
20 mA source), so the bench waits for it.
