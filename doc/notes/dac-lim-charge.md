# gd_dac: LIM switching kicks the mirror gate lines

Seen: blk_dac, LIM 0 -> 7 at TRIM 16: both preloads jumped to the bench's 260 uA ceiling and were
still 16 % (PRE_SRC) and 7 % (PRE_SNK) high 1 us after the edge.

Cause: a unit group switched in its drain goes from Vds = 0 (fully inverted channel) to
saturation (about 2/3 of that charge). The third it loses lands on the gate line: 0.06 V on xb and
yb, lines of 25 pF and 16 pF held by only 80 uS and 27 uS (the reference diodes run at 16 and
6.5 uA, inside the 40 uA supply budget), so the kick decays over about a microsecond.

Fix: one MOS capacitor per group and side, same device type as the units (so it tracks Cox and
Vov over corners), gate on the line, source/drain on the complementary LIM level, so its channel
forms when its group turns on. Size 0.28 x the group's W at the unit's L, found by simulation at
typical and checked at slow_cold and fast_hot. LIM 3 -> 4 now settles in 40 ns, LIM 0 -> 7 in
0.12-0.85 us; LIM 7 -> 0 still takes 0.5-1.3 us (0.5 % band).
