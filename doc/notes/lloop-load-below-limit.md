# Limit-loop bench: 1.05 x the nominal limit did not reach the untrimmed limit

Seen: lloop bench, typical: at LIM 7 the return ratio was 4e-5 at 1 Hz (no loop).

Cause: the bench ran at trim 16, where the limit is about 8 % above nominal (trim bench,
src_pre_pct); a load drawing 1.05 x the nominal 40 mA stayed below it.

Fix: the bench finds each copy's DC limit first (1 Ohm load) and then sets the load to
1.05 x that limit before the AC analysis.
