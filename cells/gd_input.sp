.subckt gd_input VDD VSS INP INN GP GN FA FB VBN VBP VCN VCP
* split tails
* w 12u l 2u: 6 uA at the unit density; long for output resistance
XMT1 s1 VBP VDD VDD sg13_hv_pmos w=12u l=2u ng=2
XMT2 s2 VBP VDD VDD sg13_hv_pmos w=12u l=2u ng=2

* input pair, n-well on the common source
* w 80u l 1u: weak inversion for a low Vsg (CM top 1.9 V at 3.0 V, slow, -40 C) and
* sigma(Vt) 0.5 mV; gm 113 uS each at 6 uA
XM1 d1 INN s1 cs sg13_hv_pmos w=80u l=1u ng=8
XM2 d2 INP s2 cs sg13_hv_pmos w=80u l=1u ng=8
* rppd 2 x 11 kOhm between the tail sources: gm1 = gm/(1 + gm R/2), about 37 uS, keeps
* GBW at 0.4 MHz with Cc 14 pF; no DC current at balance
XRD1 s1 cs VSS rppd w=0.5u l=21u
XRD2 cs s2 VSS rppd w=0.5u l=21u

* folding sinks, cascoded
* w 47u l 8u: 14 uA, above both tails' 12 uA; sigma(dI/I) 0.3 %, since the degenerated pair
* turns each 0.1 uA of sink mismatch into 2.5 mV of offset. w is trimmed for the long
* device's lower Vt.
XM9 d1 VBN VSS VSS sg13_hv_nmos w=47u l=8u ng=2
XM10 d2 VBN VSS VSS sg13_hv_nmos w=47u l=8u ng=2
* w 14u l 1u: 7 uA; low Vgs leaves the sinks 70 mV of saturation at 3.0 V, slow, -40 C
XM11 FB VCN d1 VSS sg13_hv_nmos w=14u l=1u ng=2
XM12 GN VCN d2 VSS sg13_hv_nmos w=14u l=1u ng=2

* summing mirror, cascoded; its input is the left branch (FA)
* w 32u l 4u: 7 uA, sigma(dI/I) 0.3 %, half that of the unit size
XM5 a5 FA VDD VDD sg13_hv_pmos w=32u l=4u ng=2
XM6 a6 FA VDD VDD sg13_hv_pmos w=32u l=4u ng=2
* w 24u l 1u: 7 uA; low Vsg leaves the mirror 75 mV of saturation at every corner
XM7 FA VCP a5 VDD sg13_hv_pmos w=24u l=1u ng=2
XM8 GP VCP a6 VDD sg13_hv_pmos w=24u l=1u ng=2
.ends gd_input
