.subckt bad A B C D
X0 A B C D sg13_hv_pmos w=four l=0.5u
.ends bad
