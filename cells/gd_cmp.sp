.subckt gd_cmp VDD VSS XS XK FRS FRK PULLP PULLN TESTA FLAGS FLAGK VBN VBP LIMS NEARK
* source half
* w 8u l 2u: floor plus excess (2 to 4 uA in limit), pole above 40 MHz. At l 1u the
* copies' channel-length modulation, 1.8 V higher, set the halves' trips 0.4 % apart
XMN1 XS XS VSS VSS sg13_hv_nmos w=8u l=2u ng=1
* w 24u: the direct 3x of G
XMN2A zs XS VSS VSS sg13_hv_nmos w=24u l=2u ng=3
* rppd 320 kOhm and 4 pF: lag near 0.12 MHz, so G falls from 10 to 3 below the limit
* loop's crossings (0.7 to 3 MHz)
XRLS XS xsf VSS rppd w=0.5u l=616u
XCLS xsf VSS cap_cmim w=51.6u l=51.6u
* w 56u: the lagged 7x of G
XMN2B zs xsf VSS VSS sg13_hv_nmos w=56u l=2u ng=7

* idle hold of the lag node
* Below the limit XS collapses and the switch XMHW ties xsf to a reference diode near its
* level in limit, so that the lagged 7x of G starts from there and not from VSS.
* w 4u: half of XMN1 against 0.5 uA; hs is high while XMN1 carries under 1 uA, and in
* limit (2 to 4 uA) it is at VSS and the switch is open
XMHS hs XS VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* w 1u: 0.5 uA at VBP's density
XMHRS hs VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
* w 1u: 4 to 10 kOhm against 320 kOhm, little charge on opening
XMHW xsf hs vs VSS sg13_hv_nmos w=1u l=0.6u ng=1
* w 64u: eight XMN1 at 14 uA less the 2 uA through XRLS, 1.5 uA a unit. At most 1.75 uA a
* unit keeps the pull off while the switch is closed (7 x 1.75 + 3 x 1 < 20 uA), so no
* limit can settle with it closed.
XMHD vs vs VSS VSS sg13_hv_nmos w=64u l=2u ng=8
* w 28u: 14 uA at VBP's density
XMHB vs VBP VDD VDD sg13_hv_pmos w=28u l=2u ng=4
* floor cancel
* w 4u: diode of the dac's 2 uA floor reference
XMPF FRS FRS VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* w 40u: 10 x 2 uA back into zs
XMPC zs FRS VDD VDD sg13_hv_pmos w=40u l=2u ng=10

* one-way diode and pull
* w 10u l 0.5u: 12 uA in steady limit, mA in a hard short
XMPO zs zs VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
XMPP pdh zs VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
* w 8u: cuts the pull while the half is idle, so that no pull path stays live below the
* limit around the held lag node
XMSWH pds hs pdh VDD sg13_hv_pmos w=8u l=0.5u ng=2
* w 4u: pull switch, off while TESTA is high
XMSWS PULLP TESTA pds VDD sg13_hv_pmos w=4u l=0.5u ng=1

* clamp of zs
* The clamp holds zs about 0.1 V short of turning MPO on and takes the surplus 10 I_F.
* w 8u: 4x its reference copy, so 20 uA needs about 0.1 V more than 0.33 uA there
XMCLS VSS vcls zs VDD sg13_hv_pmos w=8u l=0.5u ng=1
XMRS1 r1s r1s VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
XMRS2 vcls vcls r1s VDD sg13_hv_pmos w=2u l=0.5u ng=1
* w 1u l 6u: 0.33 uA
XMRS3 vcls VBN VSS VSS sg13_hv_nmos w=1u l=6u ng=1

* flag
XMFS fls zs VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2
* w 7u: 7 uA, the steady pull (12 uA) less G x half a trim step, so the SAR's code is centred
XMFTS fls VBN VSS VSS sg13_hv_nmos w=7u l=2u ng=1
XMI1P flsb fls VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI1N flsb fls VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMI2P FLAGS flsb VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI2N FLAGS flsb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* sink half
* w 16u l 2u: twice the nmos width for a like Vsg
XMP1 XK XK VDD VDD sg13_hv_pmos w=16u l=2u ng=2
XMP2A zk XK VDD VDD sg13_hv_pmos w=48u l=2u ng=6
XRLK XK xkf VSS rppd w=0.5u l=616u
XCLK xkf VDD cap_cmim w=51.6u l=51.6u
XMP2B zk xkf VDD VDD sg13_hv_pmos w=112u l=2u ng=14

* idle hold of the lag node
* w 8u: half of XMP1, as XMHS
XMHK hk XK VDD VDD sg13_hv_pmos w=8u l=2u ng=1
* w 1u l 4u: 0.5 uA
XMHRK hk VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* w 2u: the pmos twin of XMHW
XMHWK xkf hk vk VDD sg13_hv_pmos w=2u l=0.5u ng=1
* w 128u: eight XMP1 units at 14 uA, as XMHD
XMHDK vk vk VDD VDD sg13_hv_pmos w=128u l=2u ng=16
* w 14u: 14 uA at VBN's density
XMHBK vk VBN VSS VSS sg13_hv_nmos w=14u l=2u ng=2
* floor cancel
* w 2u: diode of the dac's 2 uA floor reference
XMNF FRK FRK VSS VSS sg13_hv_nmos w=2u l=2u ng=1
* w 20u: 10 x 2 uA out of zk, ten units of the diode's 2u
XMNC zk FRK VSS VSS sg13_hv_nmos w=20u l=2u ng=10

* one-way diode and pull
XMNO zk zk VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
XMNP pdhk zk VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
* w 4u: half of XMSWH, as XMSWK is of XMSWS
XMSWHK pdk hk pdhk VSS sg13_hv_nmos w=4u l=0.6u ng=1
* gate on the complement of TESTA
XMSWK PULLN testab pdk VSS sg13_hv_nmos w=2u l=0.6u ng=1

* clamp of zk
XMCLK VDD vclk zk VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMRK1 r1k r1k VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
XMRK2 vclk vclk r1k VSS sg13_hv_nmos w=1u l=0.6u ng=1
* w 2u l 6u: 0.33 uA
XMRK3 vclk VBP VDD VDD sg13_hv_pmos w=2u l=6u ng=1

* flag
XMFK flk zk VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
* w 14u: 7 uA at the pmos unit density
XMFTK flk VBP VDD VDD sg13_hv_pmos w=14u l=2u ng=2
XMI3P FLAGK flk VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI3N FLAGK flk VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* idle clamp cuts for gd_dac
* NEARK rises while XMP1 carries over 0.5 uA, short of the 2 uA floor in limit, so that the
* clamp gives way before the sink's pull and lag hold can move; cut from hk, it settled
* half on below the limit at fast_hot and the sink read 1.3 % short of its load.
* w 4u: a quarter of XMP1 against 0.125 uA; a whole copy loaded XK enough to take the
* sink's limit-loop margin under 60 degrees at slow_cold
XMHN NEARK XK VDD VDD sg13_hv_pmos w=4u l=2u ng=1
* w 1u l 16u: a quarter of XMHRK's 0.5 uA
XMHRN NEARK VBN VSS VSS sg13_hv_nmos w=1u l=16u ng=1
* the source in limit
XMI5P LIMS hs VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI5N LIMS hs VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* TESTA complement
XMI4P testab TESTA VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI4N testab TESTA VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends gd_cmp
