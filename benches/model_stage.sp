model_stage: the amplifier held in limit by a pull on one gain node, its pull and off-side current
.include cells/gd_bias.sp
.include cells/gd_input.sp
.include cells/gd_classab.sp
.include cells/gd_slice.sp
.param side=1 ilim=20m dv=0.25
.option num_threads=1

Vdd vdd 0 {vdd}
Iib vdd ib 10u
Rib vdd ib 10meg
Cib vdd ib 1p
XB vdd 0 ib vbn vbp vcn vcp idac ipor gd_bias
* dac and detector loads
XLD idac idac vdd vdd sg13_hv_pmos w=10u l=20u m=10
XLP ipor ipor vdd vdd sg13_hv_pmos w=2u l=2u

* follower input dv away, as in the limit measurement
Vin ins 0 {vdd/2 + side*dv}
Rin ins inp 1k
XI vdd 0 inp out gp gn fa fb vbn vbp vcn vcp gd_input
XC vdd 0 gp gn fa fb vbn vbp gd_classab

* 20 slices (18 and the sense pairs' 2) on their own supply ammeters
Vsp vdd vdds 0
Vsn vsss 0 0
XS1 vdds vsss gp gn out gd_slice
XS2 vdds vsss gp gn out gd_slice
XS3 vdds vsss gp gn out gd_slice
XS4 vdds vsss gp gn out gd_slice
XS5 vdds vsss gp gn out gd_slice
XS6 vdds vsss gp gn out gd_slice
XS7 vdds vsss gp gn out gd_slice
XS8 vdds vsss gp gn out gd_slice
XS9 vdds vsss gp gn out gd_slice
XS10 vdds vsss gp gn out gd_slice
XS11 vdds vsss gp gn out gd_slice
XS12 vdds vsss gp gn out gd_slice
XS13 vdds vsss gp gn out gd_slice
XS14 vdds vsss gp gn out gd_slice
XS15 vdds vsss gp gn out gd_slice
XS16 vdds vsss gp gn out gd_slice
XS17 vdds vsss gp gn out gd_slice
XS18 vdds vsss gp gn out gd_slice
XS19 vdds vsss gp gn out gd_slice
XS20 vdds vsss gp gn out gd_slice

* output at VDD/2 plus the limit's drop across 1 Ohm
Vo out 0 {vdd/2 + side*ilim}

* held gain node
* The comparator's pull is replaced by a swept gate drive on GP (side 1) or GN (side -1)
* through 1 Ohm, whose current is the pull; the other gain node is left free behind 1 TOhm.
Vdrive drive 0 1
Ehp vdd hp drive 0 1
Ehn hn 0 drive 0 1
Rhp hp gp {side > 0 ? 1 : 1T}
Rhn gn hn {side > 0 ? 1T : 1}
Vside sign 0 {side}
Vlim ilim 0 {ilim}

.control
dc Vdrive 0.4 2.2 2m
let s = v(sign)
let iout = s*i(vo)
let ioff = 0.5*(1 + s)*i(vsn) + 0.5*(1 - s)*i(vsp)
let pull = 0.5*(1 + s)*(v(hp) - v(gp)) + 0.5*(1 - s)*(v(gn) - v(hn))
meas dc ioff_a find ioff when iout=v(ilim)
meas dc pull_a find pull when iout=v(ilim)
let off_ua = 1e6*ioff_a
let hold_ua = 1e6*pull_a
echo "off_ua = $&off_ua"
echo "hold_ua = $&hold_ua"
.endc
.end
