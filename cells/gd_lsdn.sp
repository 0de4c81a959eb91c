.subckt gd_lsdn VDD VSS VDDD A Y
* input inverter on VDD
* w 1u: drives only the output inverter's gates
XMP1 AB A VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* w 1u l 0.6u: threshold near VDD/2 against MP1
XMN1 AB A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* output inverter on VDDD
* w 8u: only VDDD (1.08 V at worst) of gate drive, a few ns into 50 fF
XMP2 Y AB VDDD VDDD sg13_hv_pmos w=8u l=0.5u ng=2
* w 2u: full VDD of gate drive
XMN2 Y AB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
.ends gd_lsdn
