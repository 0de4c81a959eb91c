# Trim logic flow: the platform's DRC deck fails the block on density alone

The flow bench stops at the finished design (`make finish`) and does not call the flow's
`make drc`. Run by hand on the routed gd_trim_ctrl (140 x 140 um, without fill), that
target's KLayout deck sg13g2_minimal.lydrc reported 15 errors in 7 s. Every one is a global
density rule over the whole block: Activ (AFil.g/g1, AFil.g2/g3), GatPoly (GFil.g), Metal1
to Metal5 (M1.j/k to M5.j/k and M1Fil.h/k to M5Fil.h/k) and TopMetal1 and 2 (TM1.c/d,
TM2.c/d). No spacing, width or enclosure rule was hit.

These rules hold for the whole chip after its fill, so a block without fill misses them
however it is routed. The block's DRC therefore rests on the router's check, the antenna
check and the final report's electrical counts. A flow that adds metal fill (USE_FILL)
would change the final parasitics and still leave Activ and GatPoly below their minimum,
since the platform fills metal only.
