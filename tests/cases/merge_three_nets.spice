.subckt bad A B
X0 A B sg13_hv_pmos w=4u l=0.5u
.ends bad
