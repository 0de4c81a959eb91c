# Sink sense range ends near VDD - 1.15 V, not VDD - 1.0 V

Seen: sense bench, typical (`signoff sim ... sense --corner typical`, schematic,
2026-12-21; the same in the CI run of runs/cpu.md at every corner): at OUT = VDD - 1.0 V with 20 mA sunk (50 Ohm to VDD) the sink
cascode's gate sits at VDD, its booster is saturated and the replica drain stays 0.13 V
below OUT; the loop has no unity crossing there, so `snk_pm_deg` is not printed and the
row sense_stability_sink is on the open list.

Cause: two limits meet there. The NMOS cascode's source is at OUT, so body effect lifts
its Vt to about 1 V, and its gate can rise no higher than VDD; and its drain is the
comparator's node XK, a PMOS diode about 0.9 V below VDD, which leaves it no Vds at
OUT = VDD - 1.0 V.

Not fixed yet. Ways out: a PMOS pass device with a booster that drives its gate (no body
effect; drain headroom then set by XK), or a comparator input that sits lower (a
cascoded diode); either changes gd_cmp's sink half. The replica reads low there (its
drain below OUT), so the limit can only act late, never falsely.
