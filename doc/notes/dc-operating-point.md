# Whole-circuit DC operating point did not converge

Seen: sense and lloop benches (several copies of the IP in one deck), and single copies
with the loop-break sources: gmin stepping and source stepping failed, and the
transient operating point stopped with "timestep too small". The function bench's single
copy converged by luck of node ordering.

Cause: nodes with no DC path but leakage: the DAC's unit drains behind open switches, the
comparator's pull nodes behind their switches, the shifters' internal nodes. Newton's
matrix is near singular there.

Fix: `rshunt=1e12` in the configuration's [spice] options: 1 TOhm from every node to
ground, 1 pA per volt, far below any bias in the IP (the least is the 0.33 uA of the
comparator's clamp references). With it and reltol 1e-4, the operating points of the sense
and lloop benches converge by gmin stepping (about 60 s each for eight copies).

Side effect met: reltol 1e-4 with rshunt made the function and step transients stop at
fast_hot ("timestep too small"), where either alone ran. So the configuration keeps the
default reltol, and the sense and lloop decks set `option reltol=1e-4` in their .control
sections (a deck's own `.option reltol` line, after the configuration's, did not take
effect: the operating points failed as before). Runs: `signoff run` and `signoff sim` of
those benches at each corner, schematic, 2026-12-21.
