.subckt gd_tsd VDD VSS VBP GP GN TSD
* ptat core
* w 32u l 2u, and 8 x in MP2: weak inversion at about 1 uA, so the gate-voltage
* difference (0.15 V at 160 C) is a ratio of kT/q that moves 0.5 % with process
XMP1 pg pg VDD VDD sg13_hv_pmos w=32u l=2u ng=2
* n-well on its source: no body effect in the difference
XMP2 nd pg sp sp sg13_hv_pmos w=256u l=2u ng=16
* rppd 156 kOhm: I = dVgs / R1, 0.7 uA at 27 C
XR1 VDD sp VSS rppd w=0.5u l=300u
* w 16u l 16u: equal currents in both legs; their 0.6 mV offset sigma moves v by about
* as much (1 C of trip, 1.4 C at ff); sources on R2, gates at about 1.3 V
XMN1 nd nd v VSS sg13_hv_nmos w=16u l=16u ng=1
XMN2 pg nd v VSS sg13_hv_nmos w=16u l=16u ng=1

* ptat voltage
* 2 I through R2 + R3: v = 2 (R2 + R3) / R1 x dVgs, a ratio of rppd; 0.46 V at the trip
XR2 v h VSS rppd w=0.5u l=460u
* R3 shorted by MNH below the trip: raises v by 8 % once tripped, about 12 C of hysteresis
XR3 h VSS VSS rppd w=0.5u l=40u
* w 4u: 0.5 to 0.9 kOhm against R3's 21 kOhm. Its gate is tb, not c: driven from c, the
* loop's snap follows the comparator node, which gmin pulls low in an operating-point
* search, and the whole circuit's search then failed
XMNH h tb VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* start-up
* w 1u l 2u: 0.5 uA from gd_bias pulls x up while the core is off
XMPX x VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
* w 1u l 2u: at nd's 1.3 V it sinks several times the 0.5 uA, so x sits near VSS once
* the core runs
XMNX x nd VSS VSS sg13_hv_nmos w=1u l=2u ng=1
* w 1u l 1u: pulls pg down while x is high; off, it leaks nothing the core would notice
XMNS pg x VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* comparator
* w 10u l 2u: 5 uA from gd_bias, constant in temperature, so the falling gate voltage is
* MNC's at a fixed current (about -1.3 mV/K). At 1 uA the simulator's gmin held c low in
* an operating-point search, so the detector read tripped there and the search failed
XMPC c VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
* w 80u l 4u: the same density as at 1 uA in 16u, weak inversion; 0.4 mV offset sigma
XMNC c v VSS VSS sg13_hv_nmos w=80u l=4u ng=5

* flag and its complement
* l 4u: at most a few uA of crossover current while c moves
XMP3 TSD c VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMN3 TSD c VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* w 32u: holds tb, and so XMPU, off while TSD's weak inverter is undecided (at power-up,
* and in the simulator's gmin stepping, which fails when XMPU turns on)
XMP4 tb TSD VDD VDD sg13_hv_pmos w=32u l=0.5u ng=4
* w 1u: pulls tb down only once TSD is high and XMP4 off
XMN4 tb TSD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* output stage off
* w 16u: the class-AB pair's current from GP at 0.3 V or less, at the trip, 3.0 V
XMPU GP tb VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2
* w 5u: the same into VSS from GN; driven from tb, as XMPU is, so that neither pull acts
* before the hysteresis has closed
XMND GN tn VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
* w 1u: drive only XMND's gate
XMP6 tn tb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMN6 tn tb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
.ends gd_tsd
