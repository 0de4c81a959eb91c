# Thermal shutdown: the trip's spread over the kit's corners

The first cut of gd_tsd made its PTAT voltage from two hv NMOS (4u/4u and 8 x that) in a
loop with the wide device's source on rppd, copied the loop current into a second rppd,
and compared that voltage with the gate voltage of a copy of the narrow device. Runs with
the block and gd_bias alone (scratch decks, `dc temp` up and down, the kit's tt, ss and ff
with their supplies and passives) put the trip at 158 C typical, 185 C at ss and 130 C at
ff: 54 C between ss and ff, against the 60 C between the 130 C release floor and the
190 C trip ceiling, which has to hold the hysteresis (at least 10 C) as well.

Causes, found one at a time:
- The comparator's bias was a copy of the loop's PTAT current, so its gate voltage fell
  only 0.3 mV/K and the crossing's slope was small. Biasing it from gd_bias (a current
  constant in temperature) gave about 2.3 mV/K.
- The NMOS pair ran in moderate inversion (about 0.7 uA/um at L 4u), where the gate
  difference grows with current. The loop current is that difference over an rppd, so the
  resistor corners (-10 % at ff, +10 % at ss) moved the difference by +-3.5 %, in the same
  direction as the threshold. The wide device's body effect added to it.
- The copy into the second rppd sat at another Vds than its reference (3.0 V against
  0.65 V), so the ratio moved with the supply.

Fix: the difference is taken between two hv PMOS in weak inversion (32u/2u and 256u/2u,
about 0.03 uA/um), the wide one on its own n-well at its source, so no body effect. Both
NMOS legs return through one rppd, so v is formed by the loop's own current and no copy
is needed. The difference now moves by under 1 % over the corners and the supply, and at
ss it rises a little, against the threshold's shift. Trip 168.2, 182.8 and 150.7 C and
release 155.3, 170.8 and 137.3 C (typical, slow_cold, fast_hot; `signoff sim
signoff/guepard.toml blk_tsd`, schematic, commit 389080c). Widening the NMOS legs from
4u/4u to 8u/8u took the release's sigma over the 12 seeds from 3.7 to 2.0 C.
