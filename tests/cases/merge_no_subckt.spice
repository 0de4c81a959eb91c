* no subcircuit
X0 OUT GP VDD VDD sg13_hv_pmos w=4u l=0.5u
