# Start-up bench: timestep too small as VDDD rises

Seen: the CI run of commit 88d71df (fresh clone, empty HOME) stopped the start-up bench at
typical with `Timestep too small; time = 1.85035e-05 ... trouble with node "ibias"`, while
VDDD ramped from 15 to 20 us and the twelve shifters of the split codes (three more than
before) decided their states. slow_cold and fast_hot ran. With no run the row
read as not measured and the sign-off failed.

Cause: the shifters' latches flip within a few ns of each other as VDDD crosses their
threshold, and ngspice's step control at the default reltol rejected steps there down to
2.5e-20 s. The node it names, IBIAS, is the bias mirror's input, which every shifter's
crossing current disturbs.

Fix: the deck sets `reltol=1e-4`, as the sense, lloop and function benches do.
`signoff sim signoff/guepard.toml startup --corner typical,slow_cold,fast_hot` then ran at
all three corners (settle 14.36, 15.38 and 13.23 us, the 5 mA short with no VDDD at 5.02,
4.99 and 5.03 mA), at about 62 s of CPU a run against the 33 s before, over the 0.5 minute
budget.
