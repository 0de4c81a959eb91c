# Function bench stopped at fast_hot on the drawn core

Seen: the CI run of the drawn core (`bash .ci/run` in a fresh clone, 2026-12-22): the
function bench at fast_hot stopped at 70.38 us, 0.38 us after the sink short opened, with
"timestep too small, trouble with node ibias". The same deck on the schematic
(`--schematic`) ran, and so did the extracted one with its step held to 10 ns, with
reltol 1e-4, or with a 10 ns print step.

Cause: numerical, as far as was seen. A rerun of the deck that saved OUT, GP, GN, VBN and
the output current from 69.9 us, with its largest step then 9.6 ns, ran through the point
and showed every node moving smoothly; with the default largest step (the 20 ns print
step) the Newton iterations failed on the bias pin, whose only DC path is the diode of
gd_bias. What in the extracted netlist makes that step too coarse was not found.

Fix: the bench holds the transient's largest step to 10 ns (`tran 20n 82u 0 10n`), 35 s of
CPU at fast_hot against 22 s. `signoff sim signoff/guepard.toml function --corner
typical,slow_cold,fast_hot` then reads 0.085, 0.071 and 0.055 mV.
