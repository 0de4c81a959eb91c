.subckt gd_lsdn VDD VSS VDDD A Y
* --- input inverter on VDD ---
* W 1u L 0.5u: drives only the output inverter's gates
XMP1 AB A VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
* W 1u L 0.6u: input threshold near VDD/2 against MP1
XMN1 AB A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* --- output inverter on VDDD ---
* W 8u L 0.5u: only VDDD (1.08 V at worst) of gate drive; rise into 50 fF in a few ns
XMP2 Y AB VDDD VDDD sg13_hv_pmos w=8u l=0.5u ng=2
* W 2u L 0.6u: full VDD gate drive, a small device suffices
XMN2 Y AB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
.ends gd_lsdn
