.subckt gd_sense_snk VDD VSS GN OUT ISNK RDS BIN VBN VBP
* slice pair
* w 50u l 0.9u, 20 fingers of 2.5u: two gd_slice nmos, one device
XMNS OUT GN VSS VSS sg13_hv_nmos w=50u l=0.9u ng=20
* replica
* w 2.5u l 0.9u: one finger of the slices' unit, own instance; sigma 1 % at 20 mA
XMNR RDS GN VSS VSS sg13_hv_nmos w=2.5u l=0.9u ng=1

* standing bias
* w 1u: 1 uA out of RDS
XMSB RDS VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* w 2u: the same 1 uA back into ISNK
XMSC ISNK VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1

* regulated cascode
* w 320u: body effect lifts its Vt to 1.1 V at the range top, so it is wide enough that
* 200 uA keeps its gate under the booster's ceiling at 3.0 V, ss, -40 C
XMC ISNK VGC RDS VSS sg13_hv_nmos w=320u l=0.6u ng=64

* booster, first stage
* w 10u l 1u: 2 uA each, n-well on the tail; keeps the tail above the mirror with OUT
* at 0.2 V and under VDD - 0.2 V at the range top
XMA1 ma BIN tb tb sg13_hv_pmos w=10u l=1u ng=2
XMA2 ba OUT tb tb sg13_hv_pmos w=10u l=1u ng=2
* w 8u: low Vgs, for the pair's Vsd at OUT = 0.2 V
XMA3 ma ma VSS VSS sg13_hv_nmos w=8u l=1u ng=1
XMA4 ba ma VSS VSS sg13_hv_nmos w=8u l=1u ng=1
* w 8u: 4 uA tail
XMAT tb VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=1

* booster, second stage
* w 12u l 0.6u: 5 uA at the mirror's density, so ba sits at ma with no offset
XMB1 VGC ba VSS VSS sg13_hv_nmos w=12u l=0.6u ng=3
* w 10u: 5 uA load
XMB2 VGC VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* 2 pF across the second stage
XCB ba bz cap_cmim w=36.5u l=36.5u
* 5 kOhm: zero in the left half-plane (1/gm of MB1 is 4 kOhm), and the loop's gain
* above the crossing, the first stage's gm x Rz, under 1
XRZ bz VGC VSS rppd w=0.5u l=9.6u
.ends gd_sense_snk
