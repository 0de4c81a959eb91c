source [file join [file dirname [file normalize [info script]]] common.tcl]

# ptat pair in 16u fingers: XMP1 32u/2u, XMP2 256u/2u split into two halves of 8
set ptat_w 16
set ptat_l 2
set p1_nf 2
set p2_nf 16
# nmos pair 16u/16u, equal currents in both legs
set pair_w 16
set pair_l 16
# comparator 5 x 16u/4u and its 10u/2u source
set cmp_n_w 16
set cmp_n_l 4
set cmp_n_nf 5
set cmp_p_w 10
set cmp_p_l 2
# start-up 1u/2u, 1u/2u and 1u/1u
set start_w 1
set start_l 2
set start_s_l 1
# hysteresis switch 4u/0.6u
set hyst_w 4
set hyst_l 0.6
# flag inverter 1u/4u, then tb's 1u/0.6u pull-down and its pull-up of 4 x 8u/0.5u, which
# holds XMPU off while TSD is undecided; tn, tb inverted for XMND, 1u/0.5u and 1u/0.6u
set inv_w 1
set inv_l 4
set inv_n_l 0.6
set inv_p_l 0.5
set hold_w 8
set hold_nf 4
# output stage off: 2 x 8u/0.5u on GP, 5u/0.6u on GN
set pull_p_w 8
set pull_p_nf 2
set pull_p_l 0.5
set pull_n_w 5
set pull_n_l 0.6
# rppd 0.5u wide: 300u, 460u and 40u drawn as 15, 23 and 2 units of 20u, long so that
# few heads (about 140 Ohm each) and few devices enter the extracted view
set res_w 0.5
set res_unit 20
set r1_l 300
set r2_l 460
set r3_l 40

# guard ring spacing, pmos wells 0.62u apart (NW.b) and 1.8u on other nets
set gap_n 1.6
set gap_p 2.2
set gap_well 3.8

# every resistor is a whole number of units, so that the ratios hold on extraction
foreach name {r1 r2 r3} {
    set units($name) [expr {round([set ${name}_l] / $res_unit)}]
    if {abs($units($name) * $res_unit - [set ${name}_l]) > 1e-6} {
        error "$name: [set ${name}_l]u is no whole number of ${res_unit}u units"
    }
}

# rppd units side by side at one pitch, in series by metal2 joins at alternate ends: end
# A is the first unit's top, end B the last unit's free end, led out to the right at the
# bottom when n is odd
proc gd::series {name w l n x y nets} {
    variable dev
    variable row
    set a [gd::place_rppd_vertical $name $w $l $n $x $y]

    # the heads' metal2 is centred 0.04 inside the label
    for {set k 0} {$k < $n - 1} {incr k} {
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign [gd::pin $name ${end}_$k] x1 y1
        lassign [gd::pin $name ${end}_[expr {$k + 1}]] x2 y2
        set yc [expr {$end eq "R1" ? $y1 - 0.04 : $y1 + 0.04}]
        gd::hwire metal2 $yc $x1 $x2 0.3
    }
    lassign [gd::pin $name R1_0] xa ya
    set terms [list [list stub [dict get $nets A] $xa $ya]]
    if {$n % 2} {
        lassign [gd::pin $name R2_[expr {$n - 1}]] xb yb
        set yb [expr {$yb + 0.04}]
        set xo [expr {$xb + 1.0}]
        gd::hwire metal2 $yb $xb [expr {$xo + 0.15}] 0.3
        lappend terms [list stub [dict get $nets B] $xo $yb]
        set a [lreplace $a 2 2 [expr {$xo + 0.5}]]
    } else {
        lassign [gd::pin $name R1_[expr {$n - 1}]] xb yb
        lappend terms [list stub [dict get $nets B] $xb $yb]
    }
    dict set dev $name [dict create outline $a terms $terms]
    lappend row $name
    return $a
}

# the generator's units standing, 0.8u apart for the EXTBlock round each (EXTB.b)
proc gd::place_rppd_vertical {name w l n x y} {
    set params [sg13g2::rppd_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nx $n
    dict set params res_spacing 0.8
    dict set params bar 0
    dict set params guard 0
    gd::area $x $y $x $y
    magic::gencell sg13g2::rppd $name {*}$params
    return [gd::move_to $name $x $y]
}

load gd_tsd
set x0 20.0

# nmos pair side by side, dummies at both ends
set x $x0
foreach {name nets} {
        XDN_L {D VSS G VSS S VSS B VSS}
        XMN1 {D nd G nd S v B VSS}
        XMN2 {D pg G nd S v B VSS}
        XDN_R {D VSS G VSS S VSS B VSS}} {
    set a [gd::mos $name nmos $pair_w $pair_l 1 $x 0.5 $nets]
    set x [expr {[lindex $a 2] + $gap_n}]
}
set y [gd::channel {VSS v nd pg}]

# comparator, start-up, hysteresis switch, flag and pull-down
set x $x0
foreach {name w l nf nets} [list \
        XMNC $cmp_n_w $cmp_n_l $cmp_n_nf {D c G v S VSS B VSS} \
        XMNX $start_w $start_l 1 {D x G nd S VSS B VSS} \
        XMNS $start_w $start_s_l 1 {D pg G x S VSS B VSS} \
        XMNH $hyst_w $hyst_l 1 {D h G tb S VSS B VSS} \
        XMN3 $inv_w $inv_l 1 {D TSD G c S VSS B VSS} \
        XMN4 $inv_w $inv_n_l 1 {D tb G TSD S VSS B VSS} \
        XMN6 $inv_w $inv_n_l 1 {D tn G tb S VSS B VSS} \
        XMND $pull_n_w $pull_n_l 1 {D GN G tn S VSS B VSS}] {
    set a [gd::mos $name nmos $w $l $nf $x [expr {$y + 0.5}] $nets]
    set x [expr {[lindex $a 2] + $gap_n}]
}
set y [gd::channel {VSS c v x nd pg h tb TSD tn GN}]

# bias copies from VBP, flag and pull-up
set x $x0
foreach {name w l nf nets} [list \
        XMPX $start_w $start_l 1 {D x G VBP S VDD B VDD} \
        XMPC $cmp_p_w $cmp_p_l 1 {D c G VBP S VDD B VDD} \
        XMP3 $inv_w $inv_l 1 {D TSD G c S VDD B VDD} \
        XMP4 $hold_w $inv_p_l $hold_nf {D tb G TSD S VDD B VDD} \
        XMP6 $inv_w $inv_p_l 1 {D tn G tb S VDD B VDD} \
        XMPU $pull_p_w $pull_p_l $pull_p_nf {D GP G tb S VDD B VDD}] {
    set a [gd::mos $name pmos $w $l $nf $x [expr {$y + 1.0}] $nets]
    set x [expr {[lindex $a 2] + $gap_p}]
}
set y [gd::channel {VDD x VBP c TSD tb tn GP}]

# ptat pair, ABA along x: XMP2's n-well is on sp and XMP1's on VDD, so each half of XMP2
# has its own well on either side of XMP1, with a dummy on sp at each end
set half [expr {$p2_nf / 2}]
set x $x0
foreach {name nf nets space} [list \
        XDP_L 1 {D sp G sp S sp B sp} $gap_p \
        XMP2_L $half {D nd G pg S sp B sp} $gap_well \
        XMP1 $p1_nf {D pg G pg S VDD B VDD} $gap_well \
        XMP2_R $half {D nd G pg S sp B sp} $gap_p \
        XDP_R 1 {D sp G sp S sp B sp} 0] {
    set a [gd::mos $name pmos $ptat_w $ptat_l $nf $x [expr {$y + 1.0}] $nets]
    set x [expr {[lindex $a 2] + $space}]
}
set y [gd::channel {VDD sp nd pg}]

# resistors in 20u units at one pitch: R1, then R2 in two rows with R3 after its first part
gd::series XR1 $res_w $res_unit $units(r1) $x0 [expr {$y + 1.0}] {A VDD B sp}
set y [gd::channel {VDD sp}]
set first [expr {$units(r2) / 2 + 1}]
set a [gd::series XR2A $res_w $res_unit $first $x0 [expr {$y + 1.0}] {A v B r2m}]
gd::series XR3 $res_w $res_unit $units(r3) [expr {[lindex $a 2] + 0.8}] [expr {$y + 1.0}] \
    {A h B VSS}
set y [gd::channel {v r2m h VSS}]
gd::series XR2B $res_w $res_unit [expr {$units(r2) - $first}] $x0 [expr {$y + 1.0}] \
    {A r2m B h}
set y [gd::channel {r2m h}]

# trunks and ports
gd::trunks [expr {$x0 - 2.0}] \
    {v nd pg sp r2m h c x tb tn TSD GP GN VBP VDD VSS} \
    {VDD VSS VBP GP GN TSD}

gd::finish gd_tsd gd_tsd.gds
quit -noprompt
