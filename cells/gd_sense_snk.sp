.subckt gd_sense_snk VDD VSS GN OUT ISNK RDS BIN VBN VBP
* two output slices' nmos, one device
* W 50u L 0.9u, 20 fingers of 2.5u: identical to two gd_slice NMOS
XMNS OUT GN VSS VSS sg13_hv_nmos w=50u l=0.9u ng=20
* replica, 1/20 of the pair, own instance
* W 2.5u L 0.9u, one finger: sigma(dI/I) about 1% at the limit (Avt 7 mV.um, R3)
XMNR RDS GN VSS VSS sg13_hv_nmos w=2.5u l=0.9u ng=1
* standing bias
* W 1u L 2u: 1 uA out of the replica drain
XMSB RDS VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* W 2u L 2u: 1 uA back into ISNK (cancels XMSB)
XMSC ISNK VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* regulated cascode
* W 320u L 0.6u: its source sits at OUT, so body effect lifts its Vt to about 1.1 V at the
* range top (VDD/2 + 0.3 V); wide so that 200 uA needs little more, leaving its gate under
* the booster's ceiling at 3.0 V, ss, -40 C (range top 1.86 V there at 40 mA)
XMC ISNK VGC RDS VSS sg13_hv_nmos w=320u l=0.6u ng=64
* booster, two stages (VGC from about 0.2 V to VDD-0.2 V): PMOS pair, NMOS mirror with its
* diode on the BIN side, output ba on the OUT side (RDS up -> ba up); NMOS common source
* into VGC (ba up -> VGC down -> less cascode current -> RDS down)
* W 10u L 1u: pair at 2 uA each, n-well on the tail; its Vsg keeps the tail above the
* mirror with OUT at 0.2 V (ff, 125 C) and under VDD-0.2 V at the range top (ss, -40 C)
XMA1 ma BIN tb tb sg13_hv_pmos w=10u l=1u ng=2
XMA2 ba OUT tb tb sg13_hv_pmos w=10u l=1u ng=2
* W 8u L 1u: mirror load, low Vgs for the pair's Vsd at OUT = 0.2 V
XMA3 ma ma VSS VSS sg13_hv_nmos w=8u l=1u ng=1
XMA4 ba ma VSS VSS sg13_hv_nmos w=8u l=1u ng=1
* W 8u L 2u: 4 uA tail at the PMOS unit density
XMAT tb VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=1
* W 12u L 0.6u: second stage, 5 uA at rest; the mirror's current density, so ba sits at
* ma (no systematic offset)
XMB1 VGC ba VSS VSS sg13_hv_nmos w=12u l=0.6u ng=3
* W 10u L 2u: its 5 uA load at the PMOS unit density
XMB2 VGC VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* 2 pF cap_cmim Miller across the second stage
XCB ba bz cap_cmim w=36.5u l=36.5u
* rppd 5 kOhm (19 squares) in series: puts the Miller zero in the left half-plane (1/gm
* of the NMOS second stage is about 4 kOhm at 5 uA) and keeps the loop's gain above the
* crossing, first-stage gm x Rz, under 1
XRZ bz VGC VSS rppd w=0.5u l=9.6u
.ends gd_sense_snk
