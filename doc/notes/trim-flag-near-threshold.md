# Trim search: FLAG_SRC still moving at the strobe near its threshold

Seen: trim bench, typical, mismatch seed 9 at -40 C (`signoff run`, schematic,
2026-12-21): in the fifth SAR trial (code 11) the
flag crossed VDDD/2 within 4 us of the read, and the bench, which then refused to read it,
failed the run. The comparator node creeps for about 11 us after a trim step (the DAC's
long-channel mirrors settle slowly), so a trial that lands near the threshold can cross
late.

At typical (TRIM 8 to 9 across the flag's threshold, and 0 to 8, 40 us runs) FLAG_SRC
switched within 2 us of the edge, and XS still had 2 % of one trim step to go 7 us after
the edge and 0.4 % after 11 us. At fast_hot's trim (ff, 27 C) the trial from 0 to 8 lay
near the threshold, and FLAG_SRC toggled three times between 4.7 and 6.2 us after the edge
before it stayed low.

Tried: 2 uA of hysteresis on each flag node of gd_cmp. The flag read cleanly, but the
hysteresis made the flag a latch, and the operating points of the limit-loop bench (eight
copies in limit) no longer converged. Reverted.

Fix: the bench reads the flag at its strobe (15 us after the bit's edge), as a tester reads
it, and counts trials whose flag still moved in the last 4 us (`sar_unsettled`). Such a
trial can only move the result by one code. Open: a faster DAC settling after a trim step
(its mirror gate lines are 16 to 25 pF at 6.5 to 16 uA) would shorten the wait.
