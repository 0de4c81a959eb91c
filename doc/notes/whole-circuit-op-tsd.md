# Whole circuit with gd_tsd: the operating point falls back to a transient one

Seen: with gd_tsd in the top (commit ad30760), the model bench at typical took 280 s of CPU
(`signoff sim signoff/guepard.toml model --corner typical`, extracted core, before the
model had its shutdown), against 167 s on commit 3cc4443. Its ten limit sweeps, the trim
bench's DC decks, took 14 to 29 s each. In the source sweep at LIM 3, TRIM 16, dynamic
gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to
a transient operating point, which leaves latches (gd_tsd's own, the shifters') in a state
that depends on the ramp. At slow_cold five decks of the bench fell back: two limit
sweeps, both loop runs and the slew run.

Cause, as far as traced: the pull devices of gd_tsd on GP and GN (XMPU, XMND). The same
sweep deck, with the typical run's netlist, run alone by `ngspice -b`:

| gd_tsd in the deck | operating point | CPU |
|---|---|---|
| as in cells/gd_tsd.sp | transient, every stepping failed | 21.1 s |
| without XMPU and XMND | dynamic gmin stepping | 14.6 s |
| left out, its flag tied to VSS through 1 MOhm | dynamic gmin stepping | 11.1 s |
| as in the cell, .nodeset on TSD and tb at the untripped state | transient | 30.4 s |
| as in the cell, .nodeset on every gd_tsd node at its 27 C bias | transient | 33.2 s |

Fix: not made yet. The model's shutdown changed neither gd_tsd nor the trim bench's decks,
and the model bench stays at 283 s (typical), 292 s (slow_cold) and 156 s (fast_hot) of
CPU on commit 94616ed, over its budget of 3 minutes a corner at typical and slow_cold. The
shutdown's block run and temperature ramp account for about 2 s of that. A .nodeset table
of the whole circuit's bias, as the sense and lloop benches have, was not tried.
