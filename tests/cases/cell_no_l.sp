* cell_no_l: XMN2 has no l= and would take the kit default
.subckt cell_no_l D G S B
XMN1 D G S B sg13_hv_nmos w=2u l=1u
XMN2 D G S B sg13_hv_nmos w=2u ng=1
.ends
