# Units in one ring: the loose bottom gate contacts

Seen: `signoff run signoff/core.toml --only drc,lvs -j 2` on the first gd_sense_src drawn
with its pair and replica as single-finger units in one ring (the working tree before
commit 649f325, which holds the fix), DRC M1.d (Metal1 area at least 0.09 um2), 23
markers, one at the bottom gate contact of every unit. LVS matched.

The units come from one generator device per group with `doverlap 0` (each finger on its
own diffusion) and `conn_gates 0`, so that a group can carry two gate nets and its end
dummies can be tied to the rail. Each finger then keeps its own top and bottom gate
contacts, and a contact's metal1 pad at l = 0.5 um is 0.46 x 0.16 um (0.074 um2). The top
pads were joined by the gate strap, and the bottom ones were left alone. Both contacts
stay, since without the bottom one the thick-oxide implant rules fail at the guard ring
(note "Drawn sense mirrors: what the kit's generators and Magic's output needed").

Fix: `gd::units` draws the same metal1 strap over the bottom contacts of every run of
units that share a gate net, and ties each dummy's bottom contact to its outer strip as it
does the top one. The same command then passes DRC and LVS on all four drawn cells.
