# Function bench stopped where both limit codes change on one clock edge

Seen: the function bench with the split codes (LIM_SRC_PIN 3 and LIM_SNK_PIN 5 until
42 us, then 5 and 3), `signoff sim signoff/guepard.toml function --corner typical
--schematic`, stopped at 42.355 us with "Timestep too small" (cause unrecorded), 5 ns after
the registers took both new codes. The same deck with only one bus changing ran to the
end, with either bus. Register bridges with 10 ns edges instead of 1 ns stopped at
42.362 us ("trouble with node flag_src").

Cause: numerical, as far as was seen. A rerun that saved the flags, the comparison nodes
(XS, XK), GP, GN and OUT showed XS and XK moving by at most 20 mV while the DAC's switches
settled, both flags low, and OUT and the gates still. Nothing in the circuit jumps there.

Fix: the bench runs with reltol 1e-4, as the trim_logic deck does. The run at typical then
took 57 s of CPU (ngspice alone). `signoff sim signoff/guepard.toml function --corner
typical,slow_cold,fast_hot --schematic` read an error after release of 0.049, 0.035 and
0.015 mV and short currents of 20.17 / -20.23, 19.86 / -19.84 and 20.39 / -20.53 mA
(source / sink, each at its own code 3). With the register outputs of the two buses
crossed into the IP, the same deck read 25.25 and -25.23 mA, the short's own current at
code 5.
