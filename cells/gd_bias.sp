.subckt gd_bias VDD VSS IBIAS VBN VBP VCN VCP IDAC IPOR
* nmos reference
* w 10u l 2u: the unit sink of every block, 1 uA per um; long for matching and ro
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* rppd 20 kOhm and 1 pF: pole near 8 MHz keeps the pin's noise and edges off every sink
XRF IBIAS VBN VSS rppd w=0.5u l=38.5u
XCF VBN VSS cap_cmim w=26u l=26u

* pmos reference
* w 10u: 10 uA, a copy of the nmos reference
XMN1 VBP VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* w 20u l 2u: the unit source, 0.5 uA per um
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=2

* nmos cascode gate
* w 10u: 5 uA
XMP2 VCN VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* w 1.2u: weak diode on a unit sink, leaves the cascoded sinks about 0.2 V of margin
XMN2 VCN VCN vcn1 VSS sg13_hv_nmos w=1.2u l=2u ng=1
* w 5u: the density of the sinks it protects
XMN3 vcn1 VCN VSS VSS sg13_hv_nmos w=5u l=2u ng=1

* pmos cascode gate
XMN4 VCP VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* w 4u: weak diode on a unit source, VCP about VDD - 1.2 V
XMP3 VCP VCP vcp1 VDD sg13_hv_pmos w=4u l=2u ng=1
XMP4 vcp1 VCP VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* dac and detector references
* w 10u: 10 uA into the dac's reference diode
XMN5 IDAC VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=2
* w 2u: 2 uA into the detector's bias diode
XMN6 IPOR VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1
.ends gd_bias
