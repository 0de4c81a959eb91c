* cell_cont: continuation lines, comments between them, spaces around =
.subckt cell_cont D G S B
XMN1 D G S B
+ sg13_hv_nmos w=2u
* a comment between continuation lines
+ l=0.45u ng=2

XMP1 D G S B sg13_hv_pmos
+ w = 4u
+ l = 0.7u
XMN2 D G S B sg13_hv_nmos w=1u l=1u
+ m=2
.ends
