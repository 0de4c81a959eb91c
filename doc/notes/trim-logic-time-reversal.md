# Trim by the logic: a time reversal in the Icarus shim

Seen: the trim_logic deck with the tester's order made explicit (reset until 1 us, TEST
raised at 1.2 us, the 20 mA load from 2 us) and LIM_SRC_PIN and LIM_SNK_PIN at 5 and 2,
`signoff sim signoff/guepard.toml trim_logic --corner typical --schematic`. The run ended
with code 14 and DONE at 82.95 us, but its log held `Error: time reversal
(1.449999e-06->1.443492017e-06) in Icarus Shim VPI!`, after d_cosim's "XSPICE time is
behind vtime", so signoff voided it. The same deck with both pins at 3 did the same at
1.443 us; with both at 0 it did not.

Cause: d_cosim runs Icarus forward after each accepted analog step and cannot take it
back. At 1.45 us the logic set TEST_A and both codes to 3. The analog step that reached
the edge was followed by one that failed and was retried from 1.4435 us, behind the time
to which Icarus had already run. The shim then waits for SPICE to catch up, so the logic's
outputs stay right, but the printed error voids the run.

Fix: the transient's largest step is held to 10 ns (`tran 50n 90u 0 10n`), as in the
function bench. Five variants, run to 5 us (pins 5 and 2, 3 and 3, 7 and 0, TEST at 1.3
and 1.5 us), printed no reversal, against two of three with free steps. The whole deck
then ran in 58 s of CPU and read code 14, DONE at 82.95 us, TRIM_FAIL 0, the trim bench's
code on the same view.

With the drawn DAC split and extracted, the 10 ns hold no longer sufficed: `make
trim-logic` on commit 88d71df printed the reversal again at 1.448 us. Scratch copies of the
deck run to 5 us with the step held to 10, 5 and 2 ns printed it at 10 ns only, so the
deck now holds the step to 5 ns.
