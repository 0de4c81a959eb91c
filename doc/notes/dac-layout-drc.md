# Drawn DAC: what the arrays needed to pass DRC

Seen: `signoff run build/scratch/dac.toml --only drc,lvs` on the first gd_dac layouts (a
scratch configuration that holds gd_dac alone, with the locked corners).

- M1.b at 286 places, with misplaced drain straps and source straps: a MOS drawn with a gate
  contact on one end only is centred on its outline by the generator, so its gate sits
  0.095 um off the cell's origin (below it with the top contact, above it with the bottom
  one). Every device is now placed with that offset.
- M2.b at the switches: with the gate via and full-length drain and source vias, the
  generator's own metal2 comes within 0.105 um of the gate's. The single devices take drain
  and source vias over 80 % of the contact.
- LU.a at the pmos compensation capacitors: a 46.6 um finger with its well tie below it left
  p+ 24 um from the tie. They are drawn in fingers of 23.3 um with a tie above and below.
- M2.d, M4.d and V2.c1: a via stack whose metal2 was only the 0.3 um pad, bus lines with one
  drop, and metal2 jogs that ended at their via. Stacks carry a 0.5 um metal2 strap, lines
  run 0.3 um past their last drop, and jogs 0.15 um past their via.

After these, gd_dac has no DRC error and matches its schematic (same command).
