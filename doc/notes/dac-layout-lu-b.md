# Drawn DAC: n+ of the nmos compensation capacitors out of reach of a substrate tie

Seen: four parts of N+Activ in gd_dac farther than 20 um from a substrate tie (LU.b, read
for each part of the diffusion), at the nmos compensation capacitors XDN0..XDN2. Neither
`signoff run signoff/core.toml` nor the kit's own latch-up table (`run_drc.py --table
latchup`) flags them: the kit's deck grows the ties by 20 um and keeps only the N+Activ
shapes that touch none, so a diffusion that reaches a grown tie at one end passes whole.

Cause: XDN0..XDN2 were single fingers 21.85, 43.7 and 87.4 um tall with their tie on one
side only, so their far ends lay 22.5, 44.3 and 88 um from it. The ties of the devices
beside them reach some of that, and what is left is the four parts: the top corner of XDN0,
the upper part of XDN1, and XDN2 in two pieces on either side of the reach of XDN1's tie.

Fix: each is drawn in fingers of 21.85 um (1, 2 and 4), with a tie above and below, as the
pmos capacitors on yb already were for LU.a; every device of `single` over 15 um tall gets
the second tie. The cell's outline and area are unchanged, and it passes DRC and LVS
(`signoff run signoff/core.toml --only drc,lvs`, and the CI run of 3e51b5e).

Check: `make latchup` (`python3 -m meas.latchup`, part of `make test`) reads LU.b point by
point on every drawn cell: N+Activ outside NWell, less the substrate ties (pSD Activ
outside NWell) grown by a 20 um disc drawn inside its circle, must be empty. On gd_dac
drawn again from commit 9fd23c6 it reports the same four parts; in the CI run of 3e51b5e,
none in any of the five cells.
