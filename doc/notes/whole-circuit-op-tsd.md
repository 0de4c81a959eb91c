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

Cause, found by taking gd_tsd apart in the source sweep at LIM 3 and the first SAR trial
(typical, extracted core, decks of a trim run rerun alone by `ngspice -b`): only XMPU, the
PMOS that pulls GP to VDD, spoils the stepping. With its gate tied to VDD both decks converge
by dynamic gmin stepping (13.1 and 12.3 s); with XMND's gate tied off instead they still fail.
Under the large gmin of the first steps every weakly driven node sits near VSS, TSD among
them, and tb, the output of a 1u/0.5u inverter of TSD, cannot rise against gmin either, so
XMPU conducts and holds GP at VDD. The output stage is then off while the deck's load
(the tester's 20 mA sink in a SAR trial, the source sweep's resistor) pulls OUT, and the
solution jumps when tb finally rises as gmin falls. Stronger flag inverters throughout
(TSD's as well) still failed, since TSD then rose early too; XMPU at 2u converged but
cannot carry the class-AB pair's 0.3 mA.

Fix, first part: tb's pull-up XMP4 is 32u/0.5u (four fingers of 8u), so tb, and with it
XMPU's gate, reaches VDD while gmin is still large and TSD's inverter is undecided. The
source sweep at typical then converged by dynamic gmin stepping in 14.1 s (30 s before) and
the SAR trial in 11.7 s (29 s before). The same holds XMPU off at power-up.

A sign-off run that followed (commit 003a79d, with the hysteresis switch XMNH moved from tb
to c after the block's review) still fell back on 70 of 94 decks of the trim bench, most
of them SAR trials and source sweeps of the mismatch seeds at -40 C. Runs of the block
alone with a conductance from every node to ground in place of gmin showed why: with
1 uA of pull-up, the comparator node c reads tripped for any gmin above about 1e-7 S (c at
0.2 V at 1e-5 S, 1.1 V at 1e-6 S, VDD at 1e-7 S), so the search crosses the detector's
switching point late, when the rest of the circuit has nearly settled. Driven from c, XMNH
closes the hysteresis right there, and the detector snaps, with XMPU and GP, inside the
search. With XMNH's gate on VSS (no hysteresis) the same SAR trial converged in 10 s, with
XMNH back on tb in 6.6 s.

Fix, second part: XMNH is driven from tb again, and XMND from tb through an inverter of its
own (tn), so that both pulls and the hysteresis follow the strongly driven tb and none of
them follows c. The flag inverter is 1u/4u, which keeps its crossover current near the trip
to a few uA. Seventeen decks that had fallen back in that run, taken from every kind of
trim deck, corner and seed, then converged by dynamic gmin stepping with the new cell (SAR
trials 6.6 to 7.6 s, source sweeps about 12 s, rerun alone by `ngspice -b`). The trip,
release and hysteresis of the block moved by under 1 C.

The CI run of the next commit (d90aa59, with that cell) still lost the sense bench at
slow_cold and one limit-loop case at slow_cold to a failed transient operating point, and
the sense bench's range top missed its aim (OUT 2.718 V for 2.8 V) when its stale nodeset
table was left out. With XMPU's gate tied off, the same sense deck reached every point by
gmin stepping, so the detector still read tripped somewhere in the search: with its 1 uA
reference, c falls under any gmin above about 1e-7 S whatever drives the pulls.

Fix, third part: the comparator's reference is 5 uA (XMPC 10u/2u) and XMNC five times wider
(80u/4u), at the same current density, so the trip is where it was and c stays high under
five times more gmin, early in the search, while the rest of the circuit is still soft.
XMPC carries its current only once XMNC conducts, near the trip, so the block still draws
1.8 uA at 27 C. The sense deck at slow_cold then reached every point with no transient
fallback, as did the limit-loop case, a SAR trial and a source sweep of a -40 C seed that had
fallen back before (`ngspice -b` on the CI run's decks with the new extracted cell). The
nodeset tables of the sense and lloop benches were written again from record runs of this
cell.
