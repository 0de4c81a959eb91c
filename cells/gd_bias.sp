.subckt gd_bias VDD VSS IBIAS VBN VBP VCN VCP IDAC IPOR
* --- NMOS reference ---
* W 10u L 2u: the unit sink of every block (1 uA per um at L 2u); long for matching and ro
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* rppd 20 kOhm (77 squares) and 1 pF: bias filter, corner near 8 MHz keeps the pin's
* noise and edges off every sink; no DC drop (gates only)
XRF IBIAS VBN VSS rppd w=0.5u l=38.5u
XCF VBN VSS cap_cmim w=26u l=26u
* --- PMOS reference: 10 uA from VBN into a PMOS diode ---
* W 10u L 2u: copy of the NMOS reference, 10 uA
XMN1 VBP VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* W 20u L 2u: PMOS unit (0.5 uA per um at L 2u), Vsg about 0.9 V at 10 uA
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=2
* --- NMOS cascode gate: 5 uA into a weak diode stacked on a unit sink ---
* W 5u L 2u: 5 uA from the PMOS reference
XMP2 VCN VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* W 1.2u L 2u: weak diode (W/L 0.6) stacked on a unit-density device: VCN sits a Vgs plus a
* saturation voltage up, so the cascoded sinks keep about 0.2 V of margin
XMN2 VCN VCN vcn1 VSS sg13_hv_nmos w=1.2u l=2u ng=1
* W 5u L 2u: bottom device as in the sinks it protects (same current density)
XMN3 vcn1 VCN VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* --- PMOS cascode gate: mirror image, 5 uA from VBN ---
XMN4 VCP VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* W 4u L 2u: weak PMOS diode on a unit source, VCP about VDD - 1.2 V
XMP3 VCP VCP vcp1 VDD sg13_hv_pmos w=4u l=2u ng=1
XMP4 vcp1 VCP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* --- reference currents for other blocks ---
* W 10u L 2u: 10 uA into the DAC's reference diode
XMN5 IDAC VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* W 2u L 2u: 2 uA into the power-on detector's bias diode
XMN6 IPOR VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1
.ends gd_bias
