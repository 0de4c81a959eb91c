# Drawn DAC: a code line beside a bias line

Seen: the full block bench (benches/blk_dac.sp) on the extracted gd_dac at typical, against
the schematic: the LIM 3 to 4 change settled to 0.5 % in 368 ns against 37 ns.

Cause: the bus lines of the first layout ran the codes (LIM0 to LIM2, limb0 to limb2) beside
the bias lines. LIM0 shared 450 um of edge with xa, the NMOS cascode gate, which took 35 fF
from it, so each code edge moved the cascodes of every PRE_SRC unit.

Fix: the codes, the trim bits and their switched drains (nsd, psd, td) run outermost in each
bus, behind the rail line, and in the trim array the tracks of the trim bits no longer run
beside the bias diode's. The coupling from any code line into xa, xb or yb is now at most
16 fF, inside the compensation capacitors themselves, and the LIM 3 to 4 change settles in
38 ns (same bench, extracted, typical).

Not fixed by the layout: LIM 0 to 7 settles in 1.5 us and a trim step in 2 to 3 us on the
extracted view. The first follows the models' post-layout setting (pre_layout=0 on the
schematic alone gives 1.9 us), against which the compensation capacitors were not fitted;
the second is the 50 to 220 fF of wiring on each trim group's drain, which its switch
recharges from ya.
