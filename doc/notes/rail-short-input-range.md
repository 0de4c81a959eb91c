# Rail-short sweep failed to converge at -40 C

Seen: the CI run of the drawn core (`bash .ci/run`, 2026-12-22): three of the 24 mismatch
runs of the trim bench at -40 C (seeds 4, 6 and 8) stopped in the source rail-short sweep,
"timestep too small, trouble with node ibias", at about 170 Ohm of the load sweep.

Cause: the first version swept the load from 1 kOhm to 1 Ohm with its far end at VSS and
INP at VDD, 1.1 V above the input pair's common-mode range. Moving INP to VDD/2 + 0.25 V
(`signoff sim signoff/guepard.toml trim --corner typical --samples 12`) still left seed 9
stopping at 76 Ohm, where the load first asks for more than the limit with OUT near 1.5 V.
The continuation then has to cross the limit's knee with OUT far from mid-supply, which the
limit measurement to VDD/2 never does.

Fix: the rail short is reached from the limit. One DC sweep takes the load to VDD/2 down to
1 Ohm, as the limit measurement does, and then moves the far end of that 1 Ohm from VDD/2
to the rail in 50 steps, while the loop is already in limit. The limit is read at the
sweep's last point. Seed 9 at -40 C then ran (by hand in a copy of its run folder):
+3.25 % to VSS and +3.61 % to VDD.
