# Drawn comparator: spacing of the lag resistor segments

Seen: `signoff run signoff/core.toml --only drc,lvs,pex` on the first gd_cmp layout
(extracted), DRC EXTB.b (EXTBlock space or notch 0.31 um), 14 markers along the lag
resistors.

Each 160 kOhm lag resistor (0.5 x 308 um of rppd) is drawn as eight 38.5 um segments in
series, stacked and joined at alternate ends in metal2. The generator spaces the segments
of an array 0.48 um apart, and tools/add_extblock.py grows the EXTBlock 0.2 um round each
segment after Magic writes the GDS, which leaves 0.08 um between neighbouring blocks. The
segments are now drawn 0.8 um apart (`res_spacing` in the generator's parameters), so that
the blocks stay 0.4 um apart.

After the change the same command passes DRC, LVS and pex. LVS merges the eight segments
into one 308 um device and matches the schematic's single resistor. In simulation each
segment keeps its own head resistance (about 140 Ohm), so the extracted chain reads about
0.6 % above 160 kOhm, which moves only the lag pole.

Since the lag was moved (doc/notes/limit-loop-margin.md), each lag resistor is 320 kOhm,
sixteen segments of the same size at the same 0.8 um spacing; `make layout` and the same
command pass DRC, LVS and pex with it (2026-12-22).
