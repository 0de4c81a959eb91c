# gd_dac: zero-current state through the trim-DAC cascode

Seen: blk_dac, typical, LIM 7: the PRE_SNK compliance sweep (series source stepped from -3 V)
read 7 nA for the whole sweep; the DC solution had every trimmed branch at zero current.

Cause: the trim DAC's NMOS cascode took its gate from xa, the cascode-gate node of the NMOS
reference, which exists only when the PMOS reference (fed by that same DAC) conducts. The loop
DAC -> PMOS diode -> feed -> xa -> DAC cascode had a stable off state, and the DC sweep's start
point landed in it.

Fix: the cascode was removed; the DAC sinks straight from ya (VDD-1.5 V). Every trimmed branch
now starts from IREF through the untrimmed NMOS bias diode, with no loop. Cost: the DAC units see
Vds that follows VDD (L 20 um keeps that near 0.2 % of I_U over 3.0-3.6 V, estimated, not run).
