.subckt gd_amp VDD VSS INP INN OUT IBIAS GP GN VBN VBP IDAC IPOR
XB VDD VSS IBIAS VBN VBP vcn vcp IDAC IPOR gd_bias
XI VDD VSS INP INN GP GN fa fb VBN VBP vcn vcp gd_input
XC VDD VSS GP GN fa fb VBN VBP gd_classab
XM GP GN OUT gd_miller
XS1 VDD VSS GP GN OUT gd_slice
XS2 VDD VSS GP GN OUT gd_slice
XS3 VDD VSS GP GN OUT gd_slice
XS4 VDD VSS GP GN OUT gd_slice
XS5 VDD VSS GP GN OUT gd_slice
XS6 VDD VSS GP GN OUT gd_slice
XS7 VDD VSS GP GN OUT gd_slice
XS8 VDD VSS GP GN OUT gd_slice
XS9 VDD VSS GP GN OUT gd_slice
XS10 VDD VSS GP GN OUT gd_slice
XS11 VDD VSS GP GN OUT gd_slice
XS12 VDD VSS GP GN OUT gd_slice
XS13 VDD VSS GP GN OUT gd_slice
XS14 VDD VSS GP GN OUT gd_slice
XS15 VDD VSS GP GN OUT gd_slice
XS16 VDD VSS GP GN OUT gd_slice
XS17 VDD VSS GP GN OUT gd_slice
XS18 VDD VSS GP GN OUT gd_slice
* wires along the slices, about 1 mm each
CWGP GP VSS 0.3p
CWGN GN VSS 0.3p
CWOUT OUT VSS 1p
.ends gd_amp

.subckt gd_limit VDD VSS VDDD OUT GP GN VBN VBP IDAC IPOR LIM_SRC2 LIM_SRC1 LIM_SRC0
+ LIM_SNK2 LIM_SNK1 LIM_SNK0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST FLAG_SRC FLAG_SNK FLAG_TSD
+ PULLP PULLN RDSS BINS RDSK BINK ISRC XS ISNK XK
XSS VDD VSS GP OUT ISRC RDSS BINS VBN VBP gd_sense_src
XSK VDD VSS GN OUT ISNK RDSK BINK VBN VBP gd_sense_snk
XD VDD VSS IDAC ls2h ls1h ls0h lk2h lk1h lk0h trim4h trim3h trim2h trim1h trim0h XS XK XS XK
+ frs frk lims neark gd_dac
XK VDD VSS XS XK frs frk PULLP PULLN testa flags flagk VBN VBP lims neark gd_cmp
* shifters, forced to both codes 0, TRIM 16, TEST 0 until VDDD is valid
XP VDD VSS VDDD IPOR por gd_por
XU0 VDD VSS VDDD LIM_SRC2 ls2h por VSS gd_lsup
XU1 VDD VSS VDDD LIM_SRC1 ls1h por VSS gd_lsup
XU2 VDD VSS VDDD LIM_SRC0 ls0h por VSS gd_lsup
XU3 VDD VSS VDDD LIM_SNK2 lk2h por VSS gd_lsup
XU4 VDD VSS VDDD LIM_SNK1 lk1h por VSS gd_lsup
XU5 VDD VSS VDDD LIM_SNK0 lk0h por VSS gd_lsup
XU6 VDD VSS VDDD TRIM4 trim4h VSS por gd_lsup
XU7 VDD VSS VDDD TRIM3 trim3h por VSS gd_lsup
XU8 VDD VSS VDDD TRIM2 trim2h por VSS gd_lsup
XU9 VDD VSS VDDD TRIM1 trim1h por VSS gd_lsup
XU10 VDD VSS VDDD TRIM0 trim0h por VSS gd_lsup
XU11 VDD VSS VDDD TEST testa por VSS gd_lsup
XL0 VDD VSS VDDD flags FLAG_SRC gd_lsdn
XL1 VDD VSS VDDD flagk FLAG_SNK gd_lsdn
* thermal shutdown: the output stage off above the trip
XT VDD VSS VBP GP GN tsd gd_tsd
XL2 VDD VSS VDDD tsd FLAG_TSD gd_lsdn
* sense and pull wires, about 150 um
CWXS XS VSS 50f
CWXK XK VSS 50f
CWPP PULLP VSS 50f
CWPN PULLN VSS 50f
.ends gd_limit

.subckt guepard_drive VDD VSS VDDD INP INN OUT IBIAS LIM_SRC2 LIM_SRC1 LIM_SRC0 LIM_SNK2
+ LIM_SNK1 LIM_SNK0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST FLAG_SRC FLAG_SNK FLAG_TSD
XA VDD VSS INP INN OUT IBIAS gp gn vbn vbp idac ipor gd_amp
XL VDD VSS VDDD OUT gp gn vbn vbp idac ipor LIM_SRC2 LIM_SRC1 LIM_SRC0 LIM_SNK2 LIM_SNK1
+ LIM_SNK0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST FLAG_SRC FLAG_SNK FLAG_TSD gp gn rdss rdss rdsk
+ rdsk xs xs xk xk gd_limit
.ends guepard_drive
