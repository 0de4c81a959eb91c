# Sense bench: the 40 mA point at the bottom of the sink range

Seen: once the sense bench checked each point's OUT and load current, the point
`snk_out0v2_40ma` (sink 40 mA at OUT = 0.2 V, TEST high) missed at typical with the DAC
schematic and the other drawn cells extracted. OUT sat at 0.246 V with 39.4 mA, so its margin
had been read at an operating point that the bench did not intend.

Cause: at 40 mA the 20 slices' NMOS at full gate drive need about 0.25 V at typical (the
swing row's 100 mV at 20 mA, slow_cold, doubled and more in triode). The 20 mA point at 0.2 V
is reachable and is kept.

Fix: the 40 mA point of the range bottom first moved to 0.3 V. At slow_cold, with the same
view, it read 0.300 V and 40.0 mA, but at fast_hot (the DAC drawn too) it stopped at 0.321 V,
since the slices' on-resistance rises at 125 C. It now sits at 0.35 V
(`snk_out0v35_40ma`). Every other point hits its aim within 1 mV at all three corners (the
opposite-limit points are checked on their current alone, since the far side holds OUT
there).
