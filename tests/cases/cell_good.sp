* cell_good: hv devices at the rated lengths, one lv device, passives
.subckt cell_good VDD VSS IN OUT
* XMold OUT IN VSS VSS sg13_hv_nmos w=1u l=0.1u   (commented out: ignored)
XMN1 OUT IN VSS VSS sg13_hv_nmos w=4u l=0.6u ng=2 m=1   ; rated length
XMP1 OUT IN VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
XML1 n1 IN VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 n1 VDD 10k
C1 OUT VSS 100f
.ends cell_good
