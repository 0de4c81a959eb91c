# Drawn sense mirrors: what the kit's generators and Magic's output needed

Seen: `signoff run signoff/core.toml --only drc,lvs` on the first gd_sense_src layout
(2026-12-22, extracted).

- DRC pSD.i, pSD.i1, pSD.j and pSD.j1 at every gate: with the bottom gate contact left
  out (`botc 0`), the MOS generator ends the poly so close to the guard ring that the
  implant rules of the thick-oxide devices fail. Every device now keeps both gate
  contacts; the top one, joined in metal1 and brought out through the ring's open top
  side (`gtc 0`, `full_metal 0`), is the wired one.
- DRC NW.b between neighbouring PMOS: two guard-ring wells on the same net 0.06 um apart.
  PMOS rings are spaced 2.2 um (wells 0.66 um apart), and 3.8 um where the wells are on
  different nets.
- LVS: the resistor had no EXTBlock (111/0), which Magic leaves out of its GDS, so it was
  no device. tools/add_extblock.py adds the layer over each rppd's poly with 0.2 um of
  margin (rule Rppd.d asks for 0.18 um) after Magic writes the GDS.
- The cap_cmim generator draws at most 30 um a side, and the Miller capacitor is
  36.5 um. It is drawn as a 2 by 2 array of 18.25 um units, whose plates are joined across
  both columns; LVS merges the parallel units and matches the one schematic device.

After these, both sense cells pass DRC, LVS and the pex check (same command).
