* cell_bad_nodes: three nodes before the model name
.subckt cell_bad_nodes D G S
XMN1 D G S sg13_hv_nmos w=2u l=1u
.ends
