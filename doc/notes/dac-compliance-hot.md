# gd_dac: PRE_SRC compliance at fast_hot

Seen: blk_dac, fast_hot, LIM 7: PRE_SRC changed 0.5 % between 0.7 V and VDD-0.5 V (limit 0.2 %),
and LIM 7 read 2.6 % under 8 x LIM 0.

Cause: two parts. (1) The self-biased cascode left the NMOS units 0.33 V of Vds against a Vdsat of
0.35 V at 125 C: they sat at the saturation edge, where the output conductance is about 4 %/V.
(2) Above 2.5 V the shared cascode (L 1 um) leaks drain current to the body at 125 C
(impact ionisation), 0.1 % of the current at 3.0 V.

Fix: the resistors of both self-biased references were lengthened (NMOS 22 -> 31 kOhm, PMOS 56 ->
67 kOhm), so the units get 0.45 V of Vds at every corner, and the NMOS units' W/L rose by 1.3 at
the same area (Vdsat 0.31 V at 125 C); the NMOS cascodes went to L 2 um. Now 0.17 % worst
(fast_hot, LIM 7) and the LIM linearity is within 0.3 %.
