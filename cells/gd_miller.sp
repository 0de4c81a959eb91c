.subckt gd_miller GP GN OUT
* 68 x 68 um, 7 pF: two of them on a gm1 of 37 uS give GBW 0.4 MHz, under 0.7 MHz
XCP GP OUT cap_cmim w=68u l=68u
XCN GN OUT cap_cmim w=68u l=68u
.ends gd_miller
