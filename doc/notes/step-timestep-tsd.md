# Step bench: time step collapse after the light sink overload

Seen: in the CI run of commit 0e97cda the step bench at typical with 100 pF stopped at
75.3 us with "Timestep too small ... trouble with node ibias", just after the 1.05 x sink
overload is released, so `overload_settle_short` and `limit_loop_stability` had no value
there. The same deck had run at the CI run of the commit before, and it ran with the
thermal shutdown's pulls XMPU and XMND tied off (42 s of CPU), so the step came with the
change to gd_tsd's comparator, though the detector sits untripped at 27 C.

Cause: numerical. Nothing in the waveform moves at that instant but the release of the
load, and the deck passes at a tighter tolerance.

Fix: the bench's main transient runs at reltol 1e-4, as the start-up bench does
(`doc/notes/startup-timestep-shifters.md`): the same deck then ran to its end in 51 s of
CPU (`ngspice -b` on the CI run's deck), inside the 1 CPU-minute budget.
