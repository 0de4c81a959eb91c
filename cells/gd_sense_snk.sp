* gd_sense_snk: sink-current sense, the mirror image of gd_sense_src with NMOS. Two of the
* 20 slices' NMOS drive OUT; a replica of 1/20 of that pair (one 2.5u finger of the same
* unit, gate GN) carries I_N/200, its drain RDS held at V(OUT) by a regulated NMOS cascode.
* Ports: VDD, VSS; GN (NMOS gate); OUT; ISNK (in: sinks I_N/200 from the comparator node,
* which sits near VDD-0.9 V in limit); RDS, BIN (joined at the level above; apart for the
* loop-break bench); VBN, VBP.
* Operating point (typical): replica 2.5 uA at quiescent, 100 uA at the 20 mA limit;
* booster 2 uA; standing bias 1 uA.
* Range: RDS follows OUT from about 0.2 V to VDD-1.0 V (booster PMOS pair).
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
* W 40u L 0.6u: Vgs about 0.8 V at 100 uA, leaving the gate below VDD with OUT at VDD-1.0 V
XMC ISNK VGC RDS VSS sg13_hv_nmos w=40u l=0.6u ng=8
* booster: PMOS pair, NMOS mirror load, output VGC on the BIN side (RDS up -> VGC down)
* W 20u L 1u: pair at 1 uA each, weak inversion; n-well on the tail (CM to VDD-1.0 V)
XMA1 VGC BIN tb tb sg13_hv_pmos w=20u l=1u ng=4
XMA2 ma OUT tb tb sg13_hv_pmos w=20u l=1u ng=4
* W 2u L 1u: mirror load
XMA3 VGC ma VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XMA4 ma ma VSS VSS sg13_hv_nmos w=2u l=1u ng=1
* W 4u L 2u: 2 uA tail at the PMOS unit density
XMAT tb VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* 1 pF cap_cmim: dominant pole of the booster loop
XCB VGC VSS cap_cmim w=26u l=26u
.ends gd_sense_snk
