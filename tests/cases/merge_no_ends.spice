.subckt bad A B C D
X0 A B C D sg13_hv_pmos w=4u l=0.5u
Cw0 A B 1e-15
