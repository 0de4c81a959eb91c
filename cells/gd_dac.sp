.subckt gd_dac VDD VSS IREF LIM2 LIM1 LIM0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRE_SRC PRE_SNK FLR_SRC FLR_SNK FRF_SRC FRF_SNK
* --- reference: IREF diode and the untrimmed NMOS bias ---
* 10 units of W 10u L 20u, 1 uA each: Vsg about 1.05 V; 200 um2 units for the floors' matching
XMP0 IREF IREF VDD VDD sg13_hv_pmos w=10u l=20u m=10
* two units: 2 uA into the NMOS bias diode
XMPB nb IREF VDD VDD sg13_hv_pmos w=10u l=20u m=2
* 34 trim units (59 nA each): the bias diode for the trim DAC and the NMOS floors; 34 rather
* than 32 centres the untrimmed limit on 20 mA at typical (+8.2 % with 32, -2.5 % with 35)
XMNB nb nb VSS VSS sg13_hv_nmos w=1u l=20u m=34
* --- floors (2 uA each) ---
* PMOS 2 units from IREF; floor pairs: sigma 0.43 % (SRC) and 0.72 % (SNK) over 30 seeds
XMPF1 FLR_SRC IREF VDD VDD sg13_hv_pmos w=10u l=20u m=2
XMPF2 FRF_SNK IREF VDD VDD sg13_hv_pmos w=10u l=20u m=2
* NMOS 34 trim units from the bias diode (2 uA, as the diode); FLR_SNK uncascoded to hold down to 0.5 V
XMNF1 FLR_SNK nb VSS VSS sg13_hv_nmos w=1u l=20u m=34
XMNF2 frfd nb VSS VSS sg13_hv_nmos w=1u l=20u m=34
* cascode: FRF_SRC sits near VDD-0.9 V, so its NMOS would otherwise read 1 % high against FLR_SRC
XMNF2C FRF_SRC xa frfd VSS sg13_hv_nmos w=2u l=3u
* --- trim DAC: (84 + TRIM) units of 59 nA sunk from the PMOS reference ---
* unit W 1u L 20u: sigma(Vt) 1.6 mV, about 1.5 % of a unit, DNL sigma under 0.1 LSB
XMT ya nb VSS VSS sg13_hv_nmos w=1u l=20u m=84
XMT0 td0 nb VSS VSS sg13_hv_nmos w=1u l=20u m=1
XMT1 td1 nb VSS VSS sg13_hv_nmos w=1u l=20u m=2
XMT2 td2 nb VSS VSS sg13_hv_nmos w=1u l=20u m=4
XMT3 td3 nb VSS VSS sg13_hv_nmos w=1u l=20u m=8
XMT4 td4 nb VSS VSS sg13_hv_nmos w=1u l=20u m=16
* drain switches, true polarity: at most 1 uA, a few mV drop. The DAC sinks straight from ya
* (about VDD-1.5 V); no cascode gated from xa: that closed a loop with a zero-current state
* (see doc/notes/dac-startup.md). L 20u keeps the supply term near 0.2 % over 3.0-3.6 V.
XST0 td0 TRIM0 ya VSS sg13_hv_nmos w=1u l=0.6u
XST1 td1 TRIM1 ya VSS sg13_hv_nmos w=1u l=0.6u
XST2 td2 TRIM2 ya VSS sg13_hv_nmos w=1u l=0.6u
XST3 td3 TRIM3 ya VSS sg13_hv_nmos w=1u l=0.6u
XST4 td4 TRIM4 ya VSS sg13_hv_nmos w=1u l=0.6u
* --- PMOS reference diode (I_U/4 = 2 sub-units of I_U/8) ---
* sub-unit W 10.4u L 7u (I_U/8, Vov about 0.3 V): same geometry as every PMOS unit below
XMPD yb yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=2
* 67 kOhm: drops about 0.45 V, so the PMOS cascode gate ya leaves the units about 0.35-0.45 V of Vsd
XRP yb ya VSS rppd w=0.5u l=130u
* --- feed to the NMOS reference (5/8 I_U), cascoded like the PRE_SNK units ---
XMPFD fd yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=5
* same current density as XMPC at LIM 3 (5 of 32 sub-units): drain of XMPFD at the PRE_SNK units' Vsd
XMPFC xa ya fd VDD sg13_hv_pmos w=13.2u l=1u m=5
* --- NMOS reference: self-biased cascode ---
* 31 kOhm: about 0.5 V; xa (cascode gate) = xb + I R, unit Vds about 0.45 V at every corner
XRN xa xb VSS rppd w=0.5u l=60u
* same density as XMNC at LIM 3: XMND's drain sits at the PRE_SRC units' Vds (systematic ratio < 0.1 %)
XMNDC xb xa ndd VSS sg13_hv_nmos w=8.8u l=2u m=5
* sub-unit W 9.2u L 13u (I_U/8, Vov about 0.3 V, 120 um2): 5 sub-units, sigma 0.16 %, the largest term
XMND ndd xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=5
* --- PRE_SRC: (LIM+1) NMOS units of 8 sub-units, drain switches, one shared cascode ---
XMNU nsc xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=8
XMN0 nsd0 xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=8
XMN1 nsd1 xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=16
XMN2 nsd2 xb VSS VSS sg13_hv_nmos w=9.2u l=13u m=32
* switches sized with the group current: about 20 mV drop, 0.01 % of current
XSN0 nsd0 LIM0 nsc VSS sg13_hv_nmos w=2.5u l=0.6u m=1
XSN1 nsd1 LIM1 nsc VSS sg13_hv_nmos w=2.5u l=0.6u m=2
XSN2 nsd2 LIM2 nsc VSS sg13_hv_nmos w=2.5u l=0.6u m=4
* 32 sub-units of W 8.8u L 2u: Vdsat about 0.2 V (0.7 V compliance); L 2u keeps the rise at high Vds
* (impact ionisation at 125 C) under 0.2 % up to VDD-0.5 V
XMNC PRE_SRC xa nsc VSS sg13_hv_nmos w=8.8u l=2u m=32
* --- PRE_SNK: (LIM+1) PMOS units, drain switches, one shared cascode ---
XMPU psc yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=8
XMP0U psd0 yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=8
XMP1U psd1 yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=16
XMP2U psd2 yb VDD VDD sg13_hv_pmos w=10.4u l=7u m=32
XSP0 psd0 limb0 psc VDD sg13_hv_pmos w=6u l=0.5u m=1
XSP1 psd1 limb1 psc VDD sg13_hv_pmos w=6u l=0.5u m=2
XSP2 psd2 limb2 psc VDD sg13_hv_pmos w=6u l=0.5u m=4
* 32 sub-units of W 13.2u L 1u: Vsdsat about 0.2 V (compliance to VDD-0.7 V)
XMPC PRE_SNK ya psc VDD sg13_hv_pmos w=13.2u l=1u m=32
* --- charge compensation of the LIM switching ---
* A unit group that switches on loses about a third of its channel charge onto its gate line
* (xb or yb, slow: 25 pF and 16 pF on 80 uS and 27 uS); without this a LIM 0->7 step was 26 %
* off at 0.5 us. Each MOS capacitor of the same type (so it tracks Vov and Cox over corners)
* takes the charge back: channel on when its group turns on. Size 0.28 x the group's W (fitted
* in simulation); LIM 0->7 then settles to 0.5 % in 0.12-0.85 us over the corners (was 26 % off).
XDN0 limb0 xb limb0 VSS sg13_hv_nmos w=20.6u l=13u
XDN1 limb1 xb limb1 VSS sg13_hv_nmos w=41.2u l=13u
XDN2 limb2 xb limb2 VSS sg13_hv_nmos w=82.4u l=13u
XDP0 LIM0 yb LIM0 VDD sg13_hv_pmos w=23.3u l=7u
XDP1 LIM1 yb LIM1 VDD sg13_hv_pmos w=46.6u l=7u
XDP2 LIM2 yb LIM2 VDD sg13_hv_pmos w=93.2u l=7u
* --- LIM complements (PMOS switches and NMOS dummies) ---
XI0P limb0 LIM0 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI0N limb0 LIM0 VSS VSS sg13_hv_nmos w=1u l=0.6u
XI1P limb1 LIM1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI1N limb1 LIM1 VSS VSS sg13_hv_nmos w=1u l=0.6u
XI2P limb2 LIM2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XI2N limb2 LIM2 VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends gd_dac
