.subckt gd_classab VDD VSS GP GN FA FB VBN VBP
* --- PMOS leg: VABP = VDD - Vsg(output replica) - Vsg(MB1 replica) ---
* W 4u L 0.5u: 1/200 of the 800 um of output PMOS, so 2.5 uA here sets the slices'
* quiescent (aimed at 500 uA in all; 690 uA measured, see above)
XMD1 p1 p1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
* W 5u L 1u: replica of MB1 at its current density (2.5 uA against its 4 uA)
XMD2 VABP VABP p1 VDD sg13_hv_pmos w=5u l=1u ng=1
* W 2.5u L 2u: 2.5 uA leg current at the NMOS unit density
XMS1 VABP VBN VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1
* --- NMOS leg: VABN = Vgs(output replica) + Vgs(MB2 replica) ---
* W 2.5u L 0.9u: 1/200 of the 500 um of output NMOS
XMD3 n1 n1 VSS VSS sg13_hv_nmos w=2.5u l=0.9u ng=1
* W 2.5u L 1u: replica of MB2 at its current density
XMD4 VABN VABN n1 VSS sg13_hv_nmos w=2.5u l=1u ng=1
* W 5u L 2u: 2.5 uA leg current at the PMOS unit density
XMS2 VABN VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1
* --- floating class-AB pair between the gain nodes ---
* W 8u L 1u: carries about half of the summing current; L 1u for output resistance
XMB1 GN VABP GP VDD sg13_hv_pmos w=8u l=1u ng=1
* W 4u L 1u: the NMOS half
XMB2 GP VABN GN VSS sg13_hv_nmos w=4u l=1u ng=1
* --- floating source in the left summing branch: same devices, same bias ---
XMB3 FB VABP FA VDD sg13_hv_pmos w=8u l=1u ng=1
XMB4 FA VABN FB VSS sg13_hv_nmos w=4u l=1u ng=1
.ends gd_classab
