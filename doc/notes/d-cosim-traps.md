# d_cosim: a logic that never loaded ran on silently

Seen: a probe deck with d_cosim and a small Icarus counter whose .vvp was missing, run with
`ngspice -b` (2026-12-22). libvvp printed `Unable to open input file`, d_cosim warned of
mismatched input and output counts, and ngspice ran the whole transient with every
output of the logic at 0 and exited with status 0. In the function bench the IP would
then sit at LIM 0 and TRIM 0.

Cause: d_cosim sets its outputs to 0 before it loads the simulation, and a failed load
leaves it in that state with warnings only. ngspice's `shell` ignores the exit status of
what it runs.

Fix: each deck removes the old image and compiles the logic from the tree under test in
its .control section (`|| echo "Error: ..."` after iverilog), then checks what the logic
drove: the function bench fails unless the registers carry the tester's codes from 9 us to
the end, the trim_logic deck unless LIM 3 and TEST_A hold and DONE rises. Either check
prints an `Error:` line and quits with status 1. `signoff sim signoff/guepard.toml function
--corner typical` on a copy of the tree whose wrapper named a port that gd_trim_ctrl lacks
then failed the run ("gd_trim_ctrl did not compile", "Unable to open input file").

Other traps met on the way:

- The shim maps the first node of an XSPICE vector to the most significant bit of the
  Verilog vector, so `gd_trim_ctrl_cosim` packs its ports in the order of the decks' node
  lists, MSB first.
- An analog pulse for the 10 MHz clock, read through an adc bridge, cut the time step at
  every edge: 24415 time points and 134 s of CPU for `signoff sim` of the function bench
  at typical, against 8457 points and 43 s with a digital clock from d_osc.
- d_cosim's outputs start at 0, not at the logic's reset values, so the operating point
  sees LIM 0, TRIM 0 and TEST_A 0. In the trim_logic deck (follower at VDD/2, no load)
  gmin and source stepping fail there and the operating point comes from ngspice's
  transient fallback. The logic resets TRIM to 16 within 1 ns and sets LIM 3 and TEST_A at
  1.25 us, 16 us before the first flag sample, so the search starts from a settled circuit.
- When the first time step is longer than d_cosim's delay (500 ps here), the logic's reset
  values at time 0 come with the message `output scheduled with impossible delay`. The
  outputs still change, 1 ns after the start, as the trim_logic run shows.
