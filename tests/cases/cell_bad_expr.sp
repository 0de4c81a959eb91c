* cell_bad_expr: an expression the check cannot evaluate
.subckt cell_bad_expr D G S B
XMN1 D G S B sg13_hv_nmos w=2u l={lmin}
.ends
