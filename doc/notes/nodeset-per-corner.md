# One-copy operating points still needed gmin stepping

Seen: sense bench rewritten with one copy of the IP, points run one after another
(scratch decks at typical, slow_cold and fast_hot, schematic): every operating point went
to dynamic gmin stepping, 970 to 2600 iterations and 1.4 to 3.4 s each, 31 to 41 s for the
twelve points before any AC analysis. An `op` repeated on the same circuit starts cold
again.

What converges: a .nodeset on every node, at the values that the same point printed at the
same corner, gives 11 iterations (0.14 s). Within 50 mV of those values (random, on every
node) it still takes 12 to 13; 0.1 V can fail. Values from another corner fail every time:
typical's bias at slow_cold (0.3 to 0.6 V apart on the bias lines, the class-AB stacks and
the booster nodes) fell back to gmin stepping with itl1 of 100, 400 or 1500, and so did any
one of the amplifier, DAC, comparator or sense groups left at typical's values. Nodesets on
a subset of nodes (the gain nodes, the cascode gates, the comparison nodes and the folding
nodes, 17 in all) did not help either.

Fix: each of the sense and lloop benches includes a table of its own points' bias at the
three corners, written by benches/nodeset.py from record runs of the bench (`--at
record=1`, which prints each point's node voltages); the table picks the corner by VDD. The
bench runs at typical, slow_cold and fast_hot with no gmin stepping: sense 10.7 to 11.5 s
of ngspice CPU for its twelve points, lloop 2.2 to 2.6 s a case. A corner that is not in the
table, or a circuit changed since the table was written, falls back to gmin stepping (the
same result, slower); rerun the record runs and benches/nodeset.py after a change to the
cells.
