.subckt gd_dac VDD VSS IREF LIM_SRC2 LIM_SRC1 LIM_SRC0 LIM_SNK2 LIM_SNK1 LIM_SNK0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRE_SRC PRE_SNK FLR_SRC FLR_SNK FRF_SRC FRF_SNK LIMS NEARK
* reference and untrimmed bias
* 10 units of 1 uA: 200 um2 each for the floors' matching
XMP0 IREF IREF VDD VDD sg13_hv_pmos w=10u l=20u m=10
* 2 uA into the nmos bias diode
XMPB nb IREF VDD VDD sg13_hv_pmos w=10u l=20u m=2
* 34 trim units, not 32: centres the untrimmed limit on 20 mA at typical
XMNB nb nb VSS VSS sg13_hv_nmos w=1u l=20u m=34

* floors
* 2 units from IREF
XMPF1 FLR_SRC IREF VDD VDD sg13_hv_pmos w=10u l=20u m=2
XMPF2 FRF_SNK IREF VDD VDD sg13_hv_pmos w=10u l=20u m=2
* 34 trim units, 2 uA as the diode; FLR_SNK uncascoded to hold down to 0.5 V
XMNF1 FLR_SNK nb VSS VSS sg13_hv_nmos w=1u l=20u m=34
XMNF2 frfd nb VSS VSS sg13_hv_nmos w=1u l=20u m=34
* FRF_SRC sits near VDD - 0.9 V, where an uncascoded nmos reads 1 % high
XMNF2C FRF_SRC xa frfd VSS sg13_hv_nmos w=2u l=3u

* trim dac, (84 + TRIM) units
* unit w 1u l 20u: sigma 1.5 % of a unit, DNL sigma under 0.1 LSB; l 20u keeps the
* supply term near 0.2 %
XMT ya nb VSS VSS sg13_hv_nmos w=1u l=20u m=84
XMT0 td0 nb VSS VSS sg13_hv_nmos w=1u l=20u m=1
XMT1 td1 nb VSS VSS sg13_hv_nmos w=1u l=20u m=2
XMT2 td2 nb VSS VSS sg13_hv_nmos w=1u l=20u m=4
XMT3 td3 nb VSS VSS sg13_hv_nmos w=1u l=20u m=8
XMT4 td4 nb VSS VSS sg13_hv_nmos w=1u l=20u m=16
* The trim dac sinks straight from ya with no cascode, because one gated from xa closed
* a loop with a stable zero-current state.
* drain switches: at most 1 uA, a few mV
XST0 td0 TRIM0 ya VSS sg13_hv_nmos w=1u l=0.6u
XST1 td1 TRIM1 ya VSS sg13_hv_nmos w=1u l=0.6u
XST2 td2 TRIM2 ya VSS sg13_hv_nmos w=1u l=0.6u
XST3 td3 TRIM3 ya VSS sg13_hv_nmos w=1u l=0.6u
XST4 td4 TRIM4 ya VSS sg13_hv_nmos w=1u l=0.6u

* pmos reference diode, I_U/4
* sub-unit w 10.4u l 7u: I_U/8 at Vov 0.3 V, as every pmos unit below
XMPD yb yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=2
* 67 kOhm: 0.45 V, leaves the units 0.35 to 0.45 V of Vsd under the cascode; the middle
* tap biases the idle clamp of psc
XRP1 yb ym VSS rppd w=0.5u l=65u
XRP2 ym ya VSS rppd w=0.5u l=65u

* feed to the nmos reference, 5/8 I_U
XMPFD fd yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=5
* XMPC's density at LIM 3, so XMPFD sits at the PRE_SNK units' Vsd
XMPFC xa ya fd VDD sg13_hv_pmos w=13.2u l=1u m=5

* nmos reference, self-biased cascode
* 31 kOhm: unit Vds about 0.45 V at every corner
XRN xa xb VSS rppd w=0.5u l=60u
* XMNC's density at LIM 3, so XMND sits at the PRE_SRC units' Vds
XMNDC xb xa ndd VSS sg13_hv_nmos w=8.8u l=2u m=5
* sub-unit w 9.2u l 13u: I_U/8 at Vov 0.3 V; 5 of them give sigma 0.16 %, the largest term
XMND ndd xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=5

* PRE_SRC units
XMNU nsc xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=8
XMN0 nsd0 xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=8
XMN1 nsd1 xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=16
XMN2 nsd2 xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=32
* switches sized with the group current, about 20 mV
XSN0 nsd0 LIM_SRC0 nsc VSS sg13_hv_nmos w=2.5u l=0.6u m=1
XSN1 nsd1 LIM_SRC1 nsc VSS sg13_hv_nmos w=2.5u l=0.6u m=2
XSN2 nsd2 LIM_SRC2 nsc VSS sg13_hv_nmos w=2.5u l=0.6u m=4
* Vdsat 0.2 V for 0.7 V compliance; l 2u keeps the rise at high Vds (impact
* ionisation at 125 C) under 0.2 %
XMNC PRE_SRC xa nsc VSS sg13_hv_nmos w=8.8u l=2u m=32

* PRE_SNK units
XMPU psc yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=8
XMP0U psd0 yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=8
XMP1U psd1 yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=16
XMP2U psd2 yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=32
XSP0 psd0 snkb0 psc VDD sg13_hv_pmos w=6u l=0.5u m=1
XSP1 psd1 snkb1 psc VDD sg13_hv_pmos w=6u l=0.5u m=2
XSP2 psd2 snkb2 psc VDD sg13_hv_pmos w=6u l=0.5u m=4
* Vsdsat 0.2 V for compliance to VDD - 0.7 V
XMPC PRE_SNK ya psc VDD sg13_hv_pmos w=13.2u l=1u m=32

* idle clamp of psc
* While both halves are idle, a follower from ym holds psc about 0.25 V under VDD (0.55 V in
* limit) and takes the whole preload, so that on entry psc no longer slews down from VDD
* and drags yb, and the preload with it, about 25 % high. Its gate sits 0.22 V above ya,
* XMPC's gate, so at psc's level in limit it takes under 1 % of the preload and gives way
* to XMPC as the sense current nears the preload; on ya it took a fifth and held XK near
* the diode's threshold below the limit. NEARK cuts it as the sink nears its limit, LIMS
* while the source is in limit: live there, it let a LIM_SNK step move PRE_SRC by 5 %.
* w 13.2u l 1u: XMPC's fingers, 16 of them at twice its density
XMPK VSS ym pk2 VDD sg13_hv_pmos w=13.2u l=1u m=16
* w 5u l 0.5u: about 0.1 V at 200 uA (LIM 7), on the source side so that the follower's
* channel leaves psc when cut
XSKK psc NEARK pk1 VDD sg13_hv_pmos w=5u l=0.5u m=2
XSKS pk1 LIMS pk2 VDD sg13_hv_pmos w=5u l=0.5u m=2

* charge compensation
* A group that switches on dumps a third of its channel charge onto xb or yb. A MOS
* capacitor of the unit's type, whose channel forms as its group turns on, takes it back
* and tracks it over the corners. Each half was fitted on the extracted
* cell with the other half's code held, at three corners: XDN at 0.297 x the group's w
* gives PRE_SRC its shortest settling on LIM_SRC steps, XDP at 0.28 x the least
* disturbance of PRE_SRC while LIM_SNK steps with PRE_SNK in compliance.
XDN0 srcb0 xb srcb0 VSS sg13_hv_nmos w=21.85u l=13u
XDN1 srcb1 xb srcb1 VSS sg13_hv_nmos w=43.7u l=13u
XDN2 srcb2 xb srcb2 VSS sg13_hv_nmos w=87.4u l=13u
* XDP swings between psc and VDD, not between the code's rails, so that it gives back
* charge only when the units dump it. While the sink half is idle its output is collapsed,
* psc sits near VDD and the units stay in triode; XDP on LIM_SNK left PRE_SRC 11 % low
* after LIM_SNK 0 -> 7 there.
XDP0 pdd0 yb pdd0 VDD sg13_hv_pmos w=23.3u l=7u
XDP1 pdd1 yb pdd1 VDD sg13_hv_pmos w=46.6u l=7u
XDP2 pdd2 yb pdd2 VDD sg13_hv_pmos w=93.2u l=7u
* w 2u l 0.5u: the code inverters' pmos; off at 3.6 V and 125 C each leaks 0.13 nA into
* psc, under 0.002 % of PRE_SNK at LIM_SNK 0
XCP0 pdd0 snkb0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XCP1 pdd1 snkb1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XCP2 pdd2 snkb2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XCS0 pdd0 LIM_SNK0 psc VDD sg13_hv_pmos w=2u l=0.5u
XCS1 pdd1 LIM_SNK1 psc VDD sg13_hv_pmos w=2u l=0.5u
XCS2 pdd2 LIM_SNK2 psc VDD sg13_hv_pmos w=2u l=0.5u

* code complements
* w 2u and 1u: drive only switch gates and compensation channels, no static current
XI0P srcb0 LIM_SRC0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI0N srcb0 LIM_SRC0 VSS VSS sg13_hv_nmos w=1u l=0.6u
XI1P srcb1 LIM_SRC1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI1N srcb1 LIM_SRC1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XI2P srcb2 LIM_SRC2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI2N srcb2 LIM_SRC2 VSS VSS sg13_hv_nmos w=1u l=0.6u
XI3P snkb0 LIM_SNK0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI3N snkb0 LIM_SNK0 VSS VSS sg13_hv_nmos w=1u l=0.6u
XI4P snkb1 LIM_SNK1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI4N snkb1 LIM_SNK1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XI5P snkb2 LIM_SNK2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI5N snkb2 LIM_SNK2 VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends gd_dac
