* cell_bad_mprim: hv device written as an M primitive
.subckt cell_bad_mprim D G S B
M1 D G S B sg13_hv_nmos w=2u l=1u
.ends
