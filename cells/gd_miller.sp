.subckt gd_miller GP GN OUT
* 68 x 68 um cap_cmim, 7 pF: 2 x 7 pF over gm1 (about 37 uS) gives GBW 0.4 MHz, under the
* 0.7 MHz ceiling (R6)
XCP GP OUT cap_cmim w=68u l=68u
XCN GN OUT cap_cmim w=68u l=68u
.ends gd_miller
