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
comparator's clamp references). Every operating point of the sense and lloop benches then
converges directly.
