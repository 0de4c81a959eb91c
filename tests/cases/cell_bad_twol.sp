* cell_bad_twol: l= given twice
.subckt cell_bad_twol D G S B
XMN1 D G S B sg13_hv_nmos w=2u l=1u l=0.3u
.ends
