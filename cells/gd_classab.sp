.subckt gd_classab VDD VSS GP GN FA FB VBN VBP
* pmos leg
* w 4u l 0.5u: 1/200 of the output pmos, so its 2.5 uA sets the slices' quiescent
XMD1 p1 p1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
* w 5u l 1u: replica of MB1 at its current density
XMD2 VABP VABP p1 VDD sg13_hv_pmos w=5u l=1u ng=1
* w 2.5u l 2u: 2.5 uA at the unit density
XMS1 VABP VBN VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1

* nmos leg
* w 2.5u l 0.9u: 1/200 of the output nmos
XMD3 n1 n1 VSS VSS sg13_hv_nmos w=2.5u l=0.9u ng=1
* w 2.5u l 1u: replica of MB2 at its current density
XMD4 VABN VABN n1 VSS sg13_hv_nmos w=2.5u l=1u ng=1
* w 5u l 2u: 2.5 uA at the unit density
XMS2 VABN VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1

* floating pair between the gain nodes
* w 8u l 1u: about half of the summing current; l 1u for ro
XMB1 GN VABP GP VDD sg13_hv_pmos w=8u l=1u ng=1
* w 4u l 1u: the nmos half
XMB2 GP VABN GN VSS sg13_hv_nmos w=4u l=1u ng=1

* floating source in the left branch
XMB3 FB VABP FA VDD sg13_hv_pmos w=8u l=1u ng=1
XMB4 FA VABN FB VSS sg13_hv_nmos w=4u l=1u ng=1
.ends gd_classab
