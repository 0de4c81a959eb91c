* cell_short_nmos: hv NMOS lengths around the 0.6 um rating
.subckt cell_short_nmos D G S B
XMN1 D G S B sg13_hv_nmos w=2u l=0.59u
XMN2 D G S B sg13_hv_nmos w=2u l=0.6u
XMN3 D G S B sg13_hv_nmos w=2u l=0.55u
.ends
