# Bench harness: its default parameters overrode the decks'

Seen: step bench, typical (first version, 2026-12-21, schematic): after the LIM 3 -> 4
change the output current stayed at 19.65 mA, the 20 mA code's limit, in a 10 Ohm
overload that asks for 25 mA.

Cause: benches/harness.sp defined `.param lim_b={lim} tlc=1` as defaults after the deck's
own `.param lim_b=4 tlc=101u`; the later definition won, so the code never changed.

Fix: the harness defines no parameter; every deck sets lim, trim, test, lim_b and tlc
before it includes the harness. The step bench now prints lim34_after_ma of about 25 mA.
