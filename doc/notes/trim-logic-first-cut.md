# Trim logic: a mixed TRIM code under TRIM_OVR, and a SETTLE wait two clocks short

Seen: the logic bench (`rtl/tb_gd_trim_ctrl.sv` around the model, Icarus, run by hand
before the bench entered the configuration) on the first cut of `gd_trim_ctrl`.

TRIM under TRIM_OVR followed the synchronised TRIM_PIN with no agreement check. The bench
changes TRIM_PIN from 5 to 26 with its bits 2 to 5 ns apart across a clock edge, and TRIM
showed 0 for one clock, a code that was never on the pins (`FAIL nominal: TRIM shows 0
under TRIM_OVR`). With TEST low the DAC would have followed it. Fix: TRIM_PIN is taken
only when two successive synchronised samples agree, as LIM_PIN is, so TRIM reaches a new
pin code 4 clocks after it settles.

SETTLE counted clocks from the SAR's own code register, while the DAC sees the TRIM
register one clock later and the flag reaches the SAR through a two-stage synchroniser.
FLAG_SRC was therefore sampled SETTLE - 2 clocks after a trim step: 15.8 us at the default
of 160, but 14.8 us at the specified minimum of 150. The bench's slow-flag case (a flag
that reads wrong until 15 us after each LIM or TRIM step) failed the first cut with
SETTLE = 150 (`FAIL slow flag: DONE 1, TRIM 0, not 21, TRIM_FAIL 1`). Fix: the wait is
SETTLE + 2 clocks, so FLAG_SRC is sampled exactly SETTLE clocks after TRIM changes. The
same case passes with SETTLE = 150 and fails with the wait one clock shorter. The
default stays 160 (16 us).

The first cut also kept two registers that recorded whether the flag was ever high and
ever low. A flag that never changed ends the search on code 0 or 31, which already raises
TRIM_FAIL, so they were removed.
