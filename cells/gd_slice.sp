.subckt gd_slice VDD VSS GP GN OUT
* w 40u l 0.5u, 10 fingers of the replica's 4u: rated l; 20 slices give 8.9 Ohm at
* 20 mA at 3.0 V, ss, -40 C, and the replica of two slices sigma 1 %
XMP OUT GP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=10
* w 25u l 0.9u, 10 fingers of the replica's 2.5u: l above the rated 0.6u so that the
* replica reaches sigma 1 %; 20 slices give 5 Ohm at 20 mA
XMN OUT GN VSS VSS sg13_hv_nmos w=25u l=0.9u ng=10
.ends gd_slice
