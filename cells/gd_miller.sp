* gd_miller: Miller compensation from both gain nodes to the output.
* Ports: GP, GN (gain nodes), OUT. No series nulling resistor: the output pole is kept
* above the GBW by gm_out (R6), and a nulling Rz above 150 Ohm would flatten the limit
* loop's gain at high frequency (R2).
.subckt gd_miller GP GN OUT
* 68 x 68 um cap_cmim, 7 pF: 2 x 7 pF over gm1 (about 37 uS) gives GBW 0.4 MHz, under the
* 0.7 MHz ceiling (R6)
XCP GP OUT cap_cmim w=68u l=68u
XCN GN OUT cap_cmim w=68u l=68u
.ends gd_miller
