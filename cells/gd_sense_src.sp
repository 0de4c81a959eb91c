.subckt gd_sense_src VDD VSS GP OUT ISRC RDS BIN VBN VBP
* --- two output slices' PMOS, one device (one mismatch draw for the pair's total) ---
* W 80u L 0.5u, 20 fingers of 4u: identical to two gd_slice PMOS
XMPS OUT GP VDD VDD sg13_hv_pmos w=80u l=0.5u ng=20
* --- replica: 1/20 of the pair, separate instance so that it mismatches on its own ---
* W 4u L 0.5u, one finger of the slices' unit: sigma(dI/I) about 1% at the 20 mA limit
XMPR RDS GP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
* --- standing bias (R7): 1 uA keeps the cascode alive at the class-AB minimum ---
* W 2u L 2u: 1 uA at the PMOS unit density, into the replica drain
XMSB RDS VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* W 1u L 2u: 1 uA at the NMOS unit density, taken back out of ISRC (cancels XMSB)
XMSC ISRC VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* --- regulated cascode ---
* W 200u L 0.5u, n-well on its source (no body effect): wide so that its Vsg stays near
* 0.8 V at 100 uA, leaving the cascode gate above the booster's floor with OUT at 1.0 V
XMC ISRC VGC RDS RDS sg13_hv_pmos w=200u l=0.5u ng=40
* booster, two stages so that VGC swings from about 0.2 V to VDD-0.2 V:
* first stage: NMOS pair (BIN = replica drain, OUT), PMOS mirror with its diode on the BIN
* side, output ba on the OUT side (RDS up -> ba up); second stage: PMOS common source
* into VGC (ba up -> VGC down -> more cascode current -> RDS down)
* W 10u L 1u: pair at 2 uA each in weak inversion, gm about 50 uS; CM range 1.0 V to
* VDD-0.2 V
XMA1 ma BIN tb VSS sg13_hv_nmos w=10u l=1u ng=2
XMA2 ba OUT tb VSS sg13_hv_nmos w=10u l=1u ng=2
* W 4u L 1u: mirror load
XMA3 ma ma VDD VDD sg13_hv_pmos w=4u l=1u ng=1
XMA4 ba ma VDD VDD sg13_hv_pmos w=4u l=1u ng=1
* W 4u L 2u: 4 uA tail at the NMOS unit density
XMAT tb VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* W 8u L 0.5u: second stage, 5 uA at rest
XMB1 VGC ba VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2
* W 5u L 2u: its 5 uA load at the NMOS unit density
XMB2 VGC VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* 2 pF cap_cmim (36.5 x 36.5 um) Miller across the second stage: booster crossing near
* 2 MHz, below the replica-drain pole (12 MHz at the 1 uA class-AB minimum)
XCB ba bz cap_cmim w=36.5u l=36.5u
* rppd 15 kOhm (58 squares) in series: puts the Miller zero in the left half-plane
* (1/gm of the second stage is about 8 kOhm at 5 uA)
XRZ bz VGC VSS rppd w=0.5u l=29u
.ends gd_sense_src
