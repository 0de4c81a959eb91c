source [file join [file dirname [file normalize [info script]]] common.tcl]

# slice pair, two halves of 10 x 4u on either side of the replica, which is one more
# unit of the same size
set pair_w 4
set pair_l 0.5
set pair_nf 10
# standing bias 2u/2u and its 1u/2u cancel
set bias_p_w 2
set bias_n_w 1
set bias_l 2
# cascode 40 x 5u, on its own well (body at its source)
set cascode_w 5
set cascode_l 0.5
set cascode_nf 40
# booster pair 2 x 5u, mirror 4u, tail 4u
set pair_a_w 5
set pair_a_l 1
set mirror_w 4
set mirror_l 1
set tail_w 4
set tail_l 2
# second stage 2 x 4u and its 5u load
set stage_w 4
set stage_l 0.5
set load_w 5
set load_l 2
# miller cap 2 pF as four 18.25u units (the generator draws at most 30u)
set cap_w 18.25
set cap_n 2
# zero resistor 0.5u x 29u, 15 kOhm
set res_w 0.5
set res_l 29

# guard ring spacing, pmos wells 0.62u apart (NW.b)
set gap_n 1.6
set gap_p 2.2

# wide tracks for the pair's 2 mA, so that the wiring drops little; RDS as wide, so
# that the replica's drain via is a pair finger's
gd::wide OUT 2.0
gd::wide VDD 2.0
gd::wide RDS 2.0

load gd_sense_src
set x0 20.0

# zero resistor
gd::res XRZ $res_w $res_l $x0 0 {R1 bz R2 VGC}
set y [gd::channel {VGC bz}]

# booster and bias NMOS
set x $x0
foreach {name w l nf nets} [list \
        XMSC $bias_n_w $bias_l 1 {D ISRC G VBN S VSS B VSS} \
        XMAT $tail_w $tail_l 1 {D tb G VBN S VSS B VSS} \
        XMA1 $pair_a_w $pair_a_l 2 {D ma G BIN S tb B VSS} \
        XMA2 $pair_a_w $pair_a_l 2 {D ba G OUTK S tb B VSS} \
        XMB2 $load_w $load_l 1 {D VGC G VBN S VSS B VSS}] {
    set a [gd::mos $name nmos $w $l $nf $x [expr {$y + 0.5}] $nets]
    set x [expr {[lindex $a 2] + $gap_n}]
}
# OUTK: the booster's OUT input, tapped at the pair's drains below
set y [gd::channel {VSS ISRC tb ma ba VGC VBN BIN OUTK}]

# booster and bias PMOS
set x $x0
foreach {name w l nf nets} [list \
        XMA3 $mirror_w $mirror_l 1 {D ma G ma S VDD B VDD} \
        XMA4 $mirror_w $mirror_l 1 {D ba G ma S VDD B VDD} \
        XMB1 $stage_w $stage_l 2 {D VGC G ba S VDD B VDD} \
        XMSB $bias_p_w $bias_l 1 {D RDS G VBP S VDD B VDD}] {
    set a [gd::mos $name pmos $w $l $nf $x [expr {$y + 1.0}] $nets]
    set x [expr {[lindex $a 2] + $gap_p}]
}
set y [gd::channel {VDD ma ba VGC RDS VBP}]

# slice pair around the replica in one ring, a dummy at each end
set half [lrepeat $pair_nf {OUT GP VDD}]
gd::units XMP pmos $pair_w $pair_l $x0 [expr {$y + 1.0}] \
    [list {VDD VDD VDD} {*}$half {RDS GP VDD} {*}$half {VDD VDD VDD}]
set y [gd::channel {VDD OUT RDS GP}]

# kelvin taps at the pair's centroid, over the replica: the booster's OUT input on the
# drain track, and the replica's source stub on the source track
set replica [expr {$pair_nf + 1}]
gd::kelvin OUTK OUT [lindex [gd::pin XMP G$replica] 0]

# The RDS port sits on the replica's drain stub, so that BIN, joined to it in the top,
# reads the replica's drain and none of the cascode's current path.
set rds_port [list metal3 [lindex [gd::pin XMP D$replica] 0] [gd::track_y RDS]]

# regulated cascode on its own well
gd::mos XMC pmos $cascode_w $cascode_l $cascode_nf $x0 [expr {$y + 2.5}] {D ISRC G VGC S RDS B RDS}
set y [gd::channel {RDS ISRC VGC}]

# miller cap: top plate ba, bottom plate bz
set cap [gd::cap XCB $cap_w $cap_w $cap_n $cap_n $x0 [expr {$y + 2.0}]]

# trunks and ports
set trunk_x [gd::trunks [expr {$x0 - 2.0}] \
    {bz ba VGC tb ma RDS ISRC OUT GP VDD VSS BIN VBN VBP} \
    {VDD VSS GP OUT ISRC RDS BIN VBN VBP} [dict create RDS $rds_port]]

gd::cap_plates $cap $trunk_x ba bz

gd::finish gd_sense_src gd_sense_src.gds
quit -noprompt
