.subckt gd_input VDD VSS INP INN GP GN FA FB VBN VBP VCN VCP
* --- split tails: 6 uA each ---
* W 12u L 2u: 6 uA at the PMOS unit density; long for output resistance
XMT1 s1 VBP VDD VDD sg13_hv_pmos w=12u l=2u ng=2
XMT2 s2 VBP VDD VDD sg13_hv_pmos w=12u l=2u ng=2
* --- input pair, n-well on the common source (centre of the degeneration) ---
* W 80u L 1u: weak inversion for a low Vsg (CM top 1.9 V at 3.0 V, slow, -40 C) and
* sigma(Vt) 0.5 mV (Avt 4.5 mV.um); gm 113 uS each at 6 uA
XM1 d1 INN s1 cs sg13_hv_pmos w=80u l=1u ng=8
XM2 d2 INP s2 cs sg13_hv_pmos w=80u l=1u ng=8
* rppd 2 x 11 kOhm between the tail sources: gm1 = gm/(1 + gm R/2), about 37 uS, keeps
* GBW at 0.4 MHz with Cc 14 pF, under the 0.7 MHz ceiling (R6); no DC current at balance
XRD1 s1 cs VSS rppd w=0.5u l=21u
XRD2 cs s2 VSS rppd w=0.5u l=21u
* --- folding sinks: 14 uA each, cascoded ---
* W 14u L 2u: 14 uA at the NMOS unit density; above the 12 uA of both tails, so no branch
* starves at full slew
XM9 d1 VBN VSS VSS sg13_hv_nmos w=14u l=2u ng=2
XM10 d2 VBN VSS VSS sg13_hv_nmos w=14u l=2u ng=2
* W 10u L 1u: NMOS cascodes, 8 uA, low Vgs to leave the sinks in saturation
XM11 FB VCN d1 VSS sg13_hv_nmos w=10u l=1u ng=2
XM12 GN VCN d2 VSS sg13_hv_nmos w=10u l=1u ng=2
* --- PMOS summing mirror, cascoded; its input is the left branch (FA) ---
* W 16u L 2u: 8 uA at the PMOS unit density
XM5 a5 FA VDD VDD sg13_hv_pmos w=16u l=2u ng=2
XM6 a6 FA VDD VDD sg13_hv_pmos w=16u l=2u ng=2
* W 16u L 1u: PMOS cascodes, 8 uA
XM7 FA VCP a5 VDD sg13_hv_pmos w=16u l=1u ng=2
XM8 GP VCP a6 VDD sg13_hv_pmos w=16u l=1u ng=2
.ends gd_input
