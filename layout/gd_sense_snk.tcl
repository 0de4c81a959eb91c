source [file join [file dirname [file normalize [info script]]] common.tcl]

# slice pair, two halves of 10 x 2.5u on either side of the replica, which is one more
# unit of the same size
set pair_w 2.5
set pair_l 0.9
set pair_nf 10
# standing bias 1u/2u and its 2u/2u cancel
set bias_n_w 1
set bias_p_w 2
set bias_l 2
# cascode 64 x 5u in two rows of 32
set cascode_w 5
set cascode_l 0.6
set cascode_nf 32
# booster pair 2 x 5u on the tail's well, mirror 8u, tail 8u
set pair_a_w 5
set pair_a_l 1
set mirror_w 8
set mirror_l 1
set tail_w 8
set tail_l 2
# second stage 3 x 4u and its 10u load
set stage_w 4
set stage_l 0.6
set stage_nf 3
set load_w 10
set load_l 2
# miller cap 2 pF as four 18.25u units (the generator draws at most 30u)
set cap_w 18.25
set cap_n 2
# zero resistor 0.5u x 9.6u, 5 kOhm
set res_w 0.5
set res_l 9.6

# guard ring spacing, pmos wells 0.62u apart (NW.b) and 1.8u on other nets
set gap_n 1.6
set gap_p 2.2
set gap_well 3.8

# wide tracks for the pair's 2 mA, so that the wiring drops little; RDS as wide, so
# that the replica's drain via is a pair finger's
gd::wide OUT 2.0
gd::wide VSS 2.0
gd::wide RDS 2.0

load gd_sense_snk
set x0 20.0

# zero resistor
gd::res XRZ $res_w $res_l $x0 0 {R1 bz R2 VGC}
set y [gd::channel {VGC bz}]

# booster and bias NMOS
set x $x0
foreach {name w l nf nets} [list \
        XMSB $bias_n_w $bias_l 1 {D RDS G VBN S VSS B VSS} \
        XMA3 $mirror_w $mirror_l 1 {D ma G ma S VSS B VSS} \
        XMA4 $mirror_w $mirror_l 1 {D ba G ma S VSS B VSS} \
        XMB1 $stage_w $stage_l $stage_nf {D VGC G ba S VSS B VSS}] {
    set a [gd::mos $name nmos $w $l $nf $x [expr {$y + 0.5}] $nets]
    set x [expr {[lindex $a 2] + $gap_n}]
}
set y [gd::channel {VSS RDS VBN ma ba VGC}]

# bias PMOS on VDD, then the booster pair on its tail's well
set x $x0
foreach {name w l nf nets space} [list \
        XMSC $bias_p_w $bias_l 1 {D ISNK G VBP S VDD B VDD} $gap_p \
        XMAT $tail_w $tail_l 1 {D tb G VBP S VDD B VDD} $gap_p \
        XMB2 $load_w $load_l 1 {D VGC G VBP S VDD B VDD} $gap_well \
        XMA1 $pair_a_w $pair_a_l 2 {D ma G BIN S tb B tb} $gap_p \
        XMA2 $pair_a_w $pair_a_l 2 {D ba G OUTK S tb B tb} $gap_p] {
    set a [gd::mos $name pmos $w $l $nf $x [expr {$y + 1.0}] $nets]
    set x [expr {[lindex $a 2] + $space}]
}
# OUTK: the booster's OUT input, tapped at the pair's drains above
set y [gd::channel {VDD ISNK VBP tb VGC ma ba BIN OUTK}]

# slice pair around the replica in one ring, a dummy at each end
set half [lrepeat $pair_nf {OUT GN VSS}]
gd::units XMN nmos $pair_w $pair_l $x0 [expr {$y + 1.2}] \
    [list {VSS VSS VSS} {*}$half {RDS GN VSS} {*}$half {VSS VSS VSS}]
set y [gd::channel {VSS OUT RDS GN}]

# kelvin taps at the pair's centroid, over the replica: the booster's OUT input on the
# drain track, and the replica's source stub on the source track
set replica [expr {$pair_nf + 1}]
gd::kelvin OUTK OUT [lindex [gd::pin XMN G$replica] 0]

# The RDS port sits on the replica's drain stub, so that BIN, joined to it in the top,
# reads the replica's drain and none of the cascode's current path.
set rds_port [list metal3 [lindex [gd::pin XMN D$replica] 0] [gd::track_y RDS]]

# regulated cascode, two rows
gd::mos XMC_A nmos $cascode_w $cascode_l $cascode_nf $x0 [expr {$y + 0.5}] {D ISNK G VGC S RDS B VSS}
set y [gd::channel {RDS ISNK VGC VSS}]
gd::mos XMC_B nmos $cascode_w $cascode_l $cascode_nf $x0 [expr {$y + 0.5}] {D ISNK G VGC S RDS B VSS}
set y [gd::channel {RDS ISNK VGC VSS}]

# miller cap: top plate ba, bottom plate bz
set cap [gd::cap XCB $cap_w $cap_w $cap_n $cap_n $x0 [expr {$y + 2.0}]]

# trunks and ports
set trunk_x [gd::trunks [expr {$x0 - 2.0}] \
    {bz ba VGC tb ma RDS ISNK OUT GN VDD VSS BIN VBN VBP} \
    {VDD VSS GN OUT ISNK RDS BIN VBN VBP} [dict create RDS $rds_port]]

gd::cap_plates $cap $trunk_x ba bz

gd::finish gd_sense_snk gd_sense_snk.gds
quit -noprompt
