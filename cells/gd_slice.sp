.subckt gd_slice VDD VSS GP GN OUT
* W 40u L 0.5u (10 fingers of 4u, the replica's unit): rated L for |VGS| 3.3 V (R9); 800 um in 20 slices
* give 8.9 Ohm at 20 mA at 3.0 V, slow, -40 C (swing bench, high_mv 178 mV), and
* sigma 1% for the 1/20 replica of two slices (R3)
XMP OUT GP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=10
* W 25u L 0.9u (10 fingers of 2.5u, the replica's unit): L above the rated 0.6u so that the 1/20 replica of two
* slices (2.5u x 0.9u) reaches sigma 1% (Avt 7 mV.um, R3); 500 um in 20 slices give
* 5 Ohm at 20 mA (swing bench, low_mv 100 mV, 3.0 V, slow, -40 C)
XMN OUT GN VSS VSS sg13_hv_nmos w=25u l=0.9u ng=10
.ends gd_slice
