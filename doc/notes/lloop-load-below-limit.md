# Light-overload cases below the untrimmed limit (limit-loop and step benches)

Seen: lloop bench, typical: at LIM 7 the return ratio was 4e-5 at 1 Hz (no loop); step
bench, case b (1.05 x the limit): the current rose to 21 mA and never met the limiter.

Cause: both benches run at trim 16, where the limit is about 8 % above nominal (trim
bench, src_pre_pct); a load drawing 1.05 x the nominal limit stayed below it, so the
light-overload case (R1) tested nothing.

Fix: both benches find the DC limit first (1 Ohm load, same corner and code) and set the
light-overload load to 1.05 x that limit before the AC or transient analysis. Step bench
at typical, 1 nF (`signoff sim ... step --corner typical --at cl=1n`, schematic,
2026-12-21): cases b and e now sit in limit (ripple 0.0005 % and 0.012 %, settle
1.11 and 1.03 us).
