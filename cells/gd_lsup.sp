.subckt gd_lsup VDD VSS VDDD A Y FR FS
* input inverter on VDDD
* w 2u: little overdrive from 1.08 V at ss -40 C; drives only MN2's gate
XMPI AB A VDDD VDDD sg13_hv_pmos w=2u l=0.5u ng=1
* w 1u: full VDDD swing at its input
XMNI AB A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* latch pull-downs
* w 8u: about 0.3 V overdrive at ss -40 C and VDDD 1.08 V, must beat MP1 and MP2 at 3.6 V
XMN1 QB A VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
XMN2 Q AB VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2

* cross-coupled latch
* w 0.5u l 1.5u: weak, so that the pull-downs win at 3.6 V
XMP1 QB Q VDD VDD sg13_hv_pmos w=0.5u l=1.5u ng=1
XMP2 Q QB VDD VDD sg13_hv_pmos w=0.5u l=1.5u ng=1

* S1 = NOR(QB, FR)
* w 2u: two in series
XMP3 S1P QB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMP4 S1 FR S1P VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN3 S1 QB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMN4 S1 FR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* S2 = NOR(S1, FS)
* w 2u: two in series
XMP5 S2P FS VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMP6 S2 S1 S2P VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN5 S2 S1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMN6 S2 FS VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* output inverter
* w 3u: a few ns into 30 fF
XMP7 Y S2 VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
* w 1.5u: fall matched to the rise
XMN7 Y S2 VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1
.ends gd_lsup
