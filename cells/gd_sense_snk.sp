* gd_sense_snk: sink-current sense, the mirror image of gd_sense_src with NMOS. Two of the
* 20 slices' NMOS drive OUT; a replica of 1/20 of that pair (one 2.5u finger of the same
* unit, gate GN) carries I_N/200, its drain RDS held at V(OUT) by a regulated NMOS cascode.
* Ports: VDD, VSS; GN (NMOS gate); OUT; ISNK (in: sinks I_N/200 from the comparator node,
* which sits near VDD-0.9 V in limit); RDS, BIN (joined at the level above; apart for the
* loop-break bench); VBN, VBP.
* Operating point (typical): replica 2.5 uA at quiescent, 100 uA at the 20 mA limit;
* booster 4 + 5 uA; standing bias 1 uA; 11 uA in all.
* Range: RDS follows OUT from about 0.2 V to VDD-1.15 V at 20 mA (sense bench, typical);
* above, the cascode runs out of gate drive and Vds, the replica under-reads, and the
* loop is open (doc/notes/sink-sense-range-top.md).
.subckt gd_sense_snk VDD VSS GN OUT ISNK RDS BIN VBN VBP
* --- two output slices' NMOS, one device ---
* W 50u L 0.9u, 20 fingers of 2.5u: identical to two gd_slice NMOS
XMNS OUT GN VSS VSS sg13_hv_nmos w=50u l=0.9u ng=20
* --- replica: 1/20 of the pair, separate instance ---
* W 2.5u L 0.9u, one finger: sigma(dI/I) about 1% at the limit (Avt 7 mV.um, R3)
XMNR RDS GN VSS VSS sg13_hv_nmos w=2.5u l=0.9u ng=1
* --- standing bias (R7) ---
* W 1u L 2u: 1 uA out of the replica drain
XMSB RDS VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* W 2u L 2u: 1 uA back into ISNK (cancels XMSB)
XMSC ISNK VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* --- regulated cascode ---
* W 160u L 0.6u: its source sits at OUT, so body effect lifts its Vt to about 1 V at the top
* of the range; wide so that 100 uA needs little more, leaving the gate below the
* booster's ceiling with OUT near VDD-1.0 V
XMC ISNK VGC RDS VSS sg13_hv_nmos w=160u l=0.6u ng=32
* booster, two stages (VGC from about 0.2 V to VDD-0.2 V): PMOS pair, NMOS mirror with its
* diode on the BIN side, output ba on the OUT side (RDS up -> ba up); NMOS common source
* into VGC (ba up -> VGC down -> less cascode current -> RDS down)
* W 40u L 1u: pair at 2 uA each, deep in weak inversion for a low Vsg; n-well on the
* tail: CM to VDD-1.0 V
XMA1 ma BIN tb tb sg13_hv_pmos w=40u l=1u ng=8
XMA2 ba OUT tb tb sg13_hv_pmos w=40u l=1u ng=8
* W 2u L 1u: mirror load
XMA3 ma ma VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XMA4 ba ma VSS VSS sg13_hv_nmos w=2u l=1u ng=1
* W 8u L 2u: 4 uA tail at the PMOS unit density
XMAT tb VBP VDD VDD sg13_hv_pmos w=8u l=2u ng=1
* W 4u L 0.6u: second stage, 5 uA at rest
XMB1 VGC ba VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
* W 10u L 2u: its 5 uA load at the PMOS unit density
XMB2 VGC VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* 2 pF cap_cmim Miller across the second stage
XCB ba bz cap_cmim w=36.5u l=36.5u
* rppd 5 kOhm (19 squares) in series: puts the Miller zero in the left half-plane (1/gm
* of the NMOS second stage is about 4 kOhm at 5 uA) and keeps the loop's gain above the
* crossing, first-stage gm x Rz, under 1
XRZ bz VGC VSS rppd w=0.5u l=9.6u
.ends gd_sense_snk
