.subckt gd_sense_src VDD VSS GP OUT ISRC RDS BIN VBN VBP
* slice pair
* w 80u l 0.5u, 20 fingers of 4u: two gd_slice pmos, one device
XMPS OUT GP VDD VDD sg13_hv_pmos w=80u l=0.5u ng=20
* replica
* w 4u l 0.5u: one finger of the slices' unit, own instance; sigma 1 % at 20 mA
XMPR RDS GP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* standing bias
* w 2u: 1 uA into RDS keeps the cascode alive at the class-AB minimum
XMSB RDS VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* w 1u: the same 1 uA back out of ISRC
XMSC ISRC VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1

* regulated cascode
* w 200u, n-well on its source: Vsg near 0.8 V at 100 uA keeps its gate above the
* booster's floor with OUT at 1.0 V
XMC ISRC VGC RDS RDS sg13_hv_pmos w=200u l=0.5u ng=40

* booster, first stage
* w 10u l 1u: 2 uA each in weak inversion, gm 50 uS; CM 1.0 V to VDD - 0.2 V
XMA1 ma BIN tb VSS sg13_hv_nmos w=10u l=1u ng=2
XMA2 ba OUT tb VSS sg13_hv_nmos w=10u l=1u ng=2
XMA3 ma ma VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMA4 ba ma VDD VDD sg13_hv_pmos w=4u l=1u ng=1
* w 4u: 4 uA tail
XMAT tb VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* booster, second stage
* Two stages let VGC swing from 0.2 V to VDD - 0.2 V.
* w 8u and its 5u load: 5 uA at rest
XMB1 VGC ba VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
XMB2 VGC VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* 2 pF: booster crossing near 2 MHz, below the replica drain's 12 MHz at 1 uA
XCB ba bz cap_cmim w=36.5u l=36.5u
* 15 kOhm: puts the zero in the left half-plane (1/gm of MB1 is 8 kOhm)
XRZ bz VGC VSS rppd w=0.5u l=29u
.ends gd_sense_src
