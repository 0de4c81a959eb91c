* cell_units: the same or known lengths written with different suffixes
.subckt cell_units D G S B
XA D G S B sg13_hv_nmos w=1u l=500n
XB D G S B sg13_hv_nmos w=1u l=0.5e-6
XC D G S B sg13_hv_nmos w=1u l=6e-7
XD D G S B sg13_hv_nmos w=1u l=.6u
xe D G S B SG13_HV_PMOS W=1U L=0.6U
XF D G S B sg13_hv_pmos w=1u l=0.0012m
XG D G S B sg13_hv_pmos w=1u l=2000p
.ends
