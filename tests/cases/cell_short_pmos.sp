* cell_short_pmos: hv PMOS lengths around the 0.5 um rating
.subckt cell_short_pmos D G S B
XMP1 D G S B sg13_hv_pmos w=2u l=0.49u
XMP2 D G S B sg13_hv_pmos w=2u l=0.5u
XMP3 D G S B sg13_hv_pmos w=2u l=0.55u
.ends
