.subckt gd_por VDD VSS VDDD IB POR
* --- bias mirror from IB (2 uA reference) ---
* W 1u L 4u m 4: PMOS diode, four units of 0.5 uA; long L for matching and low Vds sensitivity
XMP0 IB IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=4
* W 1u L 4u: one unit, 0.5 uA always on into X (falling threshold)
XMP1 X IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
* W 1u L 4u: one unit, 0.5 uA more into X while POR is high (rising threshold, hysteresis)
XMP2 XH IB VDD VDD sg13_hv_pmos w=1u l=4u ng=1
* W 1u L 0.5u: hysteresis switch, on while N1 is low (POR high)
XMP3 X N1 XH VDD sg13_hv_pmos w=1u l=0.5u ng=1
* --- VDDD sense device ---
* W 1u L 2u: Vgs at 1 uA is 0.85 V (ss -40 C) to 0.66 V (ff 125 C); the long channel biases it
* near moderate inversion, where the Vt and mobility temperature drifts partly cancel
XMN1 X VDDD VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* --- keeps X at VDD while VDD ramps up (POR high from the start) ---
* W 4u L 4u: about 24 fF from VDD to X, larger than the gate load on X
XC1 VDD X cap_cmim w=4u l=4u
* --- first inverter (X to N1); long devices limit the crossing current near the threshold ---
* W 0.5u L 2u: small load only (MP3 and the output inverter gates)
XMP4 N1 X VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
* W 0.5u L 2u: matched to MP4
XMN4 N1 X VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
* --- output inverter (N1 to POR), drives about 200 fF ---
* W 4u L 0.5u: rise of some 10 ns into 200 fF
XMP5 POR N1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
* W 2u L 0.6u: fall of some 10 ns into 200 fF
XMN5 POR N1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
.ends gd_por
