* gd_dac placeholder
.subckt gd_dac VDD VSS IREF LIM2 LIM1 LIM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRE_SRC PRE_SNK FLR_SRC FLR_SNK FRF_SRC FRF_SNK
R1 VDD VSS 1meg
.ends
