.subckt gd_por VDD VSS VDDD IB POR
* bias mirror
* w 1u l 4u m 4: four units of 0.5 uA; long for matching and low Vds sensitivity
XMP0 IB IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=4
* one unit into X, the falling threshold
XMP1 X IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
* one unit more while POR is high, the hysteresis
XMP2 XH IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMP3 X N1 XH VDD sg13_hv_pmos w=1u l=0.5u ng=1

* VDDD sense
* l 2u: near moderate inversion, where the Vt and mobility drifts partly cancel
XMN1 X VDDD VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* 24 fF: holds X at VDD while VDD ramps, so POR is high from the start
XC1 VDD X cap_cmim w=4u l=4u

* first inverter
* l 2u: limits the crossing current near the threshold
XMP4 N1 X VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
XMN4 N1 X VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1

* output inverter
* w 4u and 2u: some 10 ns into 200 fF
XMP5 POR N1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMN5 POR N1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
.ends gd_por
