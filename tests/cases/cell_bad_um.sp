* cell_bad_um: "um" is not a SPICE suffix
.subckt cell_bad_um D G S B
XMN1 D G S B sg13_hv_nmos w=2u l=0.5um
.ends
