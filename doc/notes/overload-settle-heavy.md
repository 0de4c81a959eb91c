# Overload settle at 1.3 to 1.5 x the limit

Seen: the step bench with its cases at 1.3 and 1.5 x the DC limit (g, h source, i, j sink)
missed `overload_settle` at typical on the extracted core: the sink at 1.3 x settled in
2.148 us, the source at 1.5 x in 1.522 us (`signoff sim signoff/guepard.toml step --corner
typical`, commit 4149139). The cases at 1.05 x, 10 Ohm and 1 Ohm had never asked past the
20 % band.

Cause: below the limit a half's comparison node collapses (XS to about 6 mV, XK to about
VDD - 10 mV), and its lag node with it. The output current rises at the gain node's slew
and passes 20 mA about 1.2 us after the step, but the lagged 7 of the comparator's gain of
10 must then climb 0.6 V back through 320 kOhm and 4 pF, so the current overshoots past the
band and returns late.

| attempt | change | result (typical unless named) |
|---|---|---|
| 1 | comparison node held: a copy of the diode against a threshold drives a follower that supplies the preload's surplus, so XS and XK wait at 1 uA in their diodes | settle 1.05 us; but the idle DAC output now sits in compliance and a code step of the idle sink moves PRE_SRC through the DAC's references (code_change_undisturbed +4.76 %, was -1.19 %), the hold loop has 25 to 43 degrees, the held comparator is live below the limit and flips the sign of the source sense loop at OUT = VDD - 0.2 V, limit_loop_pm falls to 58.6 degrees at slow_cold, and 0.2 mA more quiescent current |
| 2 | lag node alone held: the copy switches xsf (xkf) to a reference diode of XMN1's size at 3 uA | a second stable state: at 1.05 x the source settled at 19.64 mA with the switch closed, because the reference rose above the level in limit as the resistor's current fell |
| 3 | as 2 with a reference of eight diode units at 14 uA, 1.5 to 1.75 uA a unit, so that the pull stays off while the switch is closed (7 x 1.75 + 3 x 1 < 20 uA) | settle 1.543 us typical, 1.772 us fast_hot; code change -1.84 %; but the held lag node keeps a pull path live below the limit, and the sense bench's source loop at OUT = VDD - 0.2 V read a return ratio of the wrong sign (sink at 0.2 V too, at typical) |
| 4 (kept) | as 3 with a switch in series with each pull, opened by the same idle signal | sense loops 80.2 and 80.5 degrees at typical as before; settle 0.81 us source and 1.76 us sink at 1.5 x, fast_hot (schematic gd_cmp); tsd_recovery_short 1.45 us typical, 1.77 us slow_cold |

Attempts 1, 2 and the settle figures of 4 ran on the schematic gd_cmp with the other core
cells extracted, attempt 3 and the shutdown figures of 4 on the extracted core. A reading
of attempt 3 by a reviewer found the sink at ff, 125 C, 3.0 V near 1.38 x the slowest case,
1.93 us (schematic gd_cmp), and a second stable state about 4 sigma away.

What this left, the sink slower than the source (1.5 x: 1.54 us against 0.70 us at
typical) because XK came down from VDD and the collapsed PRE_SNK overshot on entry, is taken up in
`doc/notes/sink-entry-collapse.md`.
