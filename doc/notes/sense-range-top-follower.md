# Sense bench: the follower never reached the source range top

Seen: sense bench, typical, schematic, one copy of the IP run point by point (scratch deck of
the rewritten bench): with INP at VDD-0.2 V through 1 kOhm and 20 mA drawn to VSS, OUT
settled at 2.908 V and the load took 18.8 mA, so the point labelled VDD-0.2 V sat 0.19 V
lower. The earlier ten-copy bench had the same input into 1 kOhm to VDD/2 (1.45 mA), so its
source range-top point was neither at VDD-0.2 V nor at 20 mA.

Cause: the input pair's common-mode range ends near VDD-1.2 V (about 1.9 V at 3.0 V, slow,
-40 C), far below VDD-0.2 V, so a follower cannot be driven there.

Fix: at that point the bench closes the amplifier at a gain of 5 about VDD/2 (4 kOhm from OUT
to INN, 1 kOhm from INN to VDD/2), so INP stays within 0.3 V of VDD/2, and the load is
155 Ohm to VSS (20 mA at 3.1 V). `signoff sim signoff/guepard.toml sense --corner typical`
then reads OUT = 3.100 V at 20.0 mA, and 2.798 V and 3.399 V at slow_cold and fast_hot.
