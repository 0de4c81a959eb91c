.subckt gd_cmp VDD VSS XS XK FRS FRK PULLP PULLN TESTA FLAGS FLAGK VBN VBP
* source half
* W 8u L 2u: comparison diode, I_F + excess (2 to 4 uA in limit); pole above 40 MHz. L 2u
* because its copies sit 1.8 V higher: at L 1u their channel-length modulation made G 12,
* not 10, and set the two halves' trips 0.4 % apart
XMN1 XS XS VSS VSS sg13_hv_nmos w=8u l=2u ng=1
* W 24u L 2u: the direct 3x of G, its gain above the lag's zero
XMN2A zs XS VSS VSS sg13_hv_nmos w=24u l=2u ng=3
* rppd 320 kOhm and 4 pF cap_cmim: lag pole near 0.12 MHz for the 7x part, so G falls from
* 10 to 3 by 0.4 MHz, below the limit loop's crossings (0.7 to 3 MHz over corners and
* codes); a pole at 0.5 MHz with 1x direct put the crossing inside the lag (28 deg)
XRLS XS xsf VSS rppd w=0.5u l=616u
XCLS xsf VSS cap_cmim w=51.6u l=51.6u
* W 56u L 2u: the lagged 7x of G
XMN2B zs xsf VSS VSS sg13_hv_nmos w=56u l=2u ng=7
* W 4u L 2u: diode of the DAC's floor reference (2 uA)
XMPF FRS FRS VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* W 40u L 2u: 10 x 2 uA back into zs, cancelling the copied floor
XMPC zs FRS VDD VDD sg13_hv_pmos w=40u l=2u ng=10
* W 10u L 0.5u: one-way diode on the gain side; 12 uA in steady limit, mA in a hard short
XMPO zs zs VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
* W 10u L 0.5u: 1:1 copy into GP
XMPP pds zs VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
* W 4u L 0.5u: pull switch, off while TESTA is high
XMSWS PULLP TESTA pds VDD sg13_hv_pmos w=4u l=0.5u ng=1
* clamp of zs: conducts the surplus 10 I_F once zs is about 0.1 V short of turning MPO
* on; its gate sits at VDD - Vsg(MPO copy) - Vsg(clamp copy) at 0.33 uA
* W 8u L 0.5u: 4x the copy below, so 20 uA needs about 0.1 V more than 0.33 uA there
XMCLS VSS vcls zs VDD sg13_hv_pmos w=8u l=0.5u ng=1
XMRS1 r1s r1s VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
XMRS2 vcls vcls r1s VDD sg13_hv_pmos w=2u l=0.5u ng=1
* W 1u L 6u: 0.33 uA reference sink
XMRS3 vcls VBN VSS VSS sg13_hv_nmos w=1u l=6u ng=1
* flag: a copy of the pull against 7 uA
XMFS fls zs VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
* W 7u L 2u: 7 uA threshold at the NMOS unit density, the steady pull (12 uA) less G x half
* a trim step (5 uA), so that the SAR's floor code is centred (C6)
XMFTS fls VBN VSS VSS sg13_hv_nmos w=7u l=2u ng=1
* two inverters (W 2u/1u): clean 3.3 V flag
XMI1P flsb fls VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI1N flsb fls VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMI2P FLAGS flsb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI2N FLAGS flsb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* sink half, the mirror image
* W 16u L 2u: comparison diode (PMOS, twice the NMOS width for a like Vsg; L 2u as the
* source half's)
XMP1 XK XK VDD VDD sg13_hv_pmos w=16u l=2u ng=2
XMP2A zk XK VDD VDD sg13_hv_pmos w=48u l=2u ng=6
XRLK XK xkf VSS rppd w=0.5u l=616u
XCLK xkf VDD cap_cmim w=51.6u l=51.6u
XMP2B zk xkf VDD VDD sg13_hv_pmos w=112u l=2u ng=14
* W 2u L 2u: diode of the DAC's floor reference (2 uA)
XMNF FRK FRK VSS VSS sg13_hv_nmos w=2u l=2u ng=1
* W 20u L 2u: 10 x 2 uA out of zk
XMNC zk FRK VSS VSS sg13_hv_nmos w=20u l=2u ng=4
* W 5u L 0.6u: one-way diode
XMNO zk zk VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
XMNP pdk zk VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
* W 2u L 0.6u: pull switch, off while TESTA is high (gate on its complement)
XMSWK PULLN testab pdk VSS sg13_hv_nmos w=2u l=0.6u ng=1
* clamp of zk, mirror image of the source half's
XMCLK VDD vclk zk VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMRK1 r1k r1k VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
XMRK2 vclk vclk r1k VSS sg13_hv_nmos w=1u l=0.6u ng=1
* W 2u L 6u: 0.33 uA reference source
XMRK3 vclk VBP VDD VDD sg13_hv_pmos w=2u l=6u ng=1
* flag: a copy of the pull against 7 uA
XMFK flk zk VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
* W 14u L 2u: 7 uA at the PMOS unit density
XMFTK flk VBP VDD VDD sg13_hv_pmos w=14u l=2u ng=2
XMI3P FLAGK flk VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI3N FLAGK flk VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* TESTA complement for the sink switch
XMI4P testab TESTA VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI4N testab TESTA VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends gd_cmp
