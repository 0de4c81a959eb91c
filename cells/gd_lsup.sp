.subckt gd_lsup VDD VSS VDDD A Y FR FS
* --- input inverter on VDDD (complement of A for the second pull-down) ---
* W 2u L 0.5u: VDDD of 1.08 V leaves little PMOS overdrive at ss -40 C; it only drives MN2's gate
XMPI AB A VDDD VDDD sg13_hv_pmos w=2u l=0.5u ng=1
* W 1u L 0.6u: minimum-length pull-down, input is a full VDDD swing
XMNI AB A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* --- latch pull-downs (flip the latch with only VDDD of gate drive) ---
* W 8u L 0.6u: about 0.3 V overdrive at ss -40 C with VDDD 1.08 V; must beat MP1/MP2 at VDD 3.6 V
XMN1 QB A VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
* W 8u L 0.6u: same as MN1, pulls Q low when A is low
XMN2 Q AB VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2
* --- cross-coupled PMOS latch (holds the VDD-level state, no static current) ---
* W 0.5u L 1.5u: weak, long device so the NMOS pull-downs win the fight at VDD 3.6 V
XMP1 QB Q VDD VDD sg13_hv_pmos w=0.5u l=1.5u ng=1
* W 0.5u L 1.5u: matched to MP1
XMP2 Q QB VDD VDD sg13_hv_pmos w=0.5u l=1.5u ng=1
* --- S1 = NOR(QB, FR) = Q.(not FR): FR blocks the latch state ---
* W 2u L 0.5u: series pull-up, two stacked PMOS
XMP3 S1P QB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
* W 2u L 0.5u: series pull-up, gated by FR
XMP4 S1 FR S1P VDD sg13_hv_pmos w=2u l=0.5u ng=1
* W 1u L 0.6u: pull-down from the latch
XMN3 S1 QB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* W 1u L 0.6u: pull-down from FR (full VDD gate drive)
XMN4 S1 FR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* --- S2 = NOR(S1, FS) = not Y ---
* W 2u L 0.5u: series pull-up, gated by FS
XMP5 S2P FS VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
* W 2u L 0.5u: series pull-up, gated by S1
XMP6 S2 S1 S2P VDD sg13_hv_pmos w=2u l=0.5u ng=1
* W 1u L 0.6u: pull-down from S1
XMN5 S2 S1 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* W 1u L 0.6u: pull-down from FS
XMN6 S2 FS VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* --- output inverter (drives a few gates, about 30 fF) ---
* W 3u L 0.5u: rise time of a few ns into 30 fF
XMP7 Y S2 VDD VDD sg13_hv_pmos w=3u l=0.5u ng=1
* W 1.5u L 0.6u: fall time matched to the rise
XMN7 Y S2 VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1
.ends gd_lsup
