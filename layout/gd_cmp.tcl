source [file join [file dirname [file normalize [info script]]] common.tcl]

# guard ring spacing, pmos wells 0.62u apart (NW.b)
set gap_n 1.6
set gap_p 2.2

# rppd segments in series, both ends out on the right
# The segments sit 0.8u apart, not the generator's 0.48u, because the EXTBlock added round
# each one later needs 0.31u of space (EXTB.b).
proc gd::chain {name w l n x y nets} {
    variable dev
    variable row
    set a [gd::place_rppd $name $w $l $x $y [list nx $n res_spacing 0.8]]

    # the heads' metal2 is 0.37 along the segment, centred 0.04 inside the label
    for {set k 0} {$k < $n - 1} {incr k} {
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign [gd::pin $name ${end}_$k] x1 y1
        lassign [gd::pin $name ${end}_[expr {$k + 1}]] x2 y2
        set xc [expr {$end eq "R1" ? $x1 - 0.04 : $x1 + 0.04}]
        gd::vwire metal2 $xc $y2 $y1 0.3
    }
    lassign [gd::pin $name R1_0] xa ya
    lassign [gd::pin $name R1_[expr {$n - 1}]] xb yb
    set xo [expr {$xb + 1.0}]
    gd::hwire metal2 $yb [expr {$xb - 0.1}] [expr {$xo + 0.15}] 0.3
    set terms [list [list stub [dict get $nets A] $xa $ya] [list stub [dict get $nets B] $xo $yb]]
    set a [lreplace $a 2 2 [expr {$xo + 0.5}]]
    dict set dev $name [dict create outline $a terms $terms]
    lappend row $name
    return $a
}

load gd_cmp
set x0 45.0

# source-half mirror in one ring, 8u/2u units: the diode XMN1 near the centroid of its
# ten copies, the direct 3x XMN2A split 1 + 2 beside it and the lagged 7x XMN2B split
# 4 + 3 outside, a dummy at each end
set lagged {zs xsf VSS}
set direct {zs XS VSS}
gd::units XMNM nmos 8 2 $x0 0.5 [list {VSS VSS VSS} \
    {*}[lrepeat 4 $lagged] $direct {XS XS VSS} {*}[lrepeat 2 $direct] {*}[lrepeat 3 $lagged] \
    {VSS VSS VSS}]
set y [gd::channel {VSS zs xsf XS}]

# sink-half floor cancel in one ring, 2u/2u units: the diode XMNF between the halves of
# XMNC (10 units) draws 10 x 2 uA out of zk
set copies [lrepeat 5 {zk FRK VSS}]
gd::units XMNK nmos 2 2 $x0 [expr {$y + 0.5}] \
    [list {VSS VSS VSS} {*}$copies {FRK FRK VSS} {*}$copies {VSS VSS VSS}]
set y [gd::channel {VSS zk FRK}]

# sink-half one-way diode and pull copy side by side in one ring with end dummies,
# then the clamp, flag, inverters and the nmos of the lag holds
set a [gd::units XMNOP nmos 5 0.6 $x0 [expr {$y + 0.5}] \
    {{VSS VSS VSS} {zk zk VSS} {pdhk zk VSS} {VSS VSS VSS}}]
set x [expr {[lindex $a 2] + $gap_n}]
foreach {name w l nf nets} {
        XMSWK 2 0.6 1 {D PULLN G testab S pdk B VSS}
        XMCLK 4 0.6 1 {D VDD G vclk S zk B VSS}
        XMRK1 5 0.6 1 {D r1k G r1k S VSS B VSS}
        XMRK2 1 0.6 1 {D vclk G vclk S r1k B VSS}
        XMFK 5 0.6 1 {D flk G zk S VSS B VSS}
        XMI3N 1 0.6 1 {D FLAGK G flk S VSS B VSS}
        XMI4N 1 0.6 1 {D testab G TESTA S VSS B VSS}
        XMI5N 1 0.6 1 {D LIMS G hs S VSS B VSS}
        XMHRN 1 16 1 {D NEARK G VBN S VSS B VSS}
        XMRS3 1 6 1 {D vcls G VBN S VSS B VSS}
        XMFTS 7 2 1 {D fls G VBN S VSS B VSS}
        XMI1N 1 0.6 1 {D flsb G fls S VSS B VSS}
        XMI2N 1 0.6 1 {D FLAGS G flsb S VSS B VSS}
        XMHS 4 2 1 {D hs G XS S VSS B VSS}
        XMHW 1 0.6 1 {D xsf G hs S vs B VSS}
        XMHD 8 2 8 {D vs G vs S VSS B VSS}
        XMHRK 1 4 1 {D hk G VBN S VSS B VSS}
        XMHBK 7 2 2 {D vk G VBN S VSS B VSS}
        XMSWHK 4 0.6 1 {D pdk G hk S pdhk B VSS}} {
    set a [gd::mos $name nmos $w $l $nf $x [expr {$y + 0.5}] $nets]
    set x [expr {[lindex $a 2] + $gap_n}]
}
set y [gd::channel {VSS zk pdk PULLN testab VDD vclk r1k flk FLAGK TESTA vcls VBN fls flsb FLAGS
    hs XS xsf vs hk vk pdhk LIMS NEARK}]

# source-half one-way diode and pull copy in one ring, the diode's two units at the
# centre, a dummy at each end; then the clamp, flag, inverters and the pmos of the holds
set a [gd::units XMPOP pmos 5 0.5 $x0 [expr {$y + 1.0}] \
    {{VDD VDD VDD} {pdh zs VDD} {zs zs VDD} {zs zs VDD} {pdh zs VDD} {VDD VDD VDD}}]
set x [expr {[lindex $a 2] + $gap_p}]
foreach {name w l nf nets} {
        XMSWS 4 0.5 1 {D PULLP G TESTA S pds B VDD}
        XMCLS 8 0.5 1 {D VSS G vcls S zs B VDD}
        XMRS1 5 0.5 2 {D r1s G r1s S VDD B VDD}
        XMRS2 2 0.5 1 {D vcls G vcls S r1s B VDD}
        XMFS 5 0.5 2 {D fls G zs S VDD B VDD}
        XMI1P 2 0.5 1 {D flsb G fls S VDD B VDD}
        XMI2P 2 0.5 1 {D FLAGS G flsb S VDD B VDD}
        XMI4P 2 0.5 1 {D testab G TESTA S VDD B VDD}
        XMI5P 2 0.5 1 {D LIMS G hs S VDD B VDD}
        XMHN 4 2 1 {D NEARK G XK S VDD B VDD}
        XMI3P 2 0.5 1 {D FLAGK G flk S VDD B VDD}
        XMFTK 7 2 2 {D flk G VBP S VDD B VDD}
        XMRK3 2 6 1 {D vclk G VBP S VDD B VDD}
        XMHRS 1 2 1 {D hs G VBP S VDD B VDD}
        XMHB 7 2 4 {D vs G VBP S VDD B VDD}
        XMHK 8 2 1 {D hk G XK S VDD B VDD}
        XMHWK 2 0.5 1 {D xkf G hk S vk B VDD}
        XMHDK 8 2 16 {D vk G vk S VDD B VDD}
        XMSWH 4 0.5 2 {D pds G hs S pdh B VDD}} {
    set a [gd::mos $name pmos $w $l $nf $x [expr {$y + 1.0}] $nets]
    set x [expr {[lindex $a 2] + $gap_p}]
}
set y [gd::channel {VDD zs pds PULLP TESTA VSS vcls r1s fls flsb FLAGS testab FLAGK flk VBP vclk
    hs vs XK xkf hk vk pdh LIMS NEARK}]

# source-half floor cancel in one ring, 4u/2u units: the diode XMPF between the halves
# of XMPC (10 units) puts 10 x 2 uA back into zs
set copies [lrepeat 5 {zs FRS VDD}]
gd::units XMPK pmos 4 2 $x0 [expr {$y + 1.0}] \
    [list {VDD VDD VDD} {*}$copies {FRS FRS VDD} {*}$copies {VDD VDD VDD}]
set y [gd::channel {VDD zs FRS}]

# sink-half mirror in one ring, 8u/2u units: the two-unit diode XMP1 at the centroid,
# the direct XMP2A split 3 + 3 beside it and the lagged XMP2B split 7 + 7 outside, a
# dummy at each end
set lagged [lrepeat 7 {zk xkf VDD}]
set direct [lrepeat 3 {zk XK VDD}]
gd::units XMPM pmos 8 2 $x0 [expr {$y + 1.0}] [list {VDD VDD VDD} \
    {*}$lagged {*}$direct {XK XK VDD} {XK XK VDD} {*}$direct {*}$lagged {VDD VDD VDD}]
set y [gd::channel {VDD zk xkf XK}]

# lag resistors, 320 kOhm each: 16 segments of 0.5u x 38.5u in series
set a [gd::chain XRLS 0.5 38.5 16 $x0 [expr {$y + 1.0}] {A XS B xsf}]
gd::chain XRLK 0.5 38.5 16 [expr {[lindex $a 2] + 2.0}] [expr {$y + 1.0}] {A XK B xkf}
set y [gd::channel {XS xsf XK xkf}]

# lag caps, 4 pF each: four 25.8u units in a row (the generator draws at most 30u)
set cap_s [gd::cap XCLS 25.8 25.8 4 1 $x0 [expr {$y + 2.0}]]
set cap_k [gd::cap XCLK 25.8 25.8 4 1 $x0 [expr {[lindex $cap_s 3] + 3.0}]]

# trunks and ports
set trunk_x [gd::trunks [expr {$x0 - 2.0}] \
    {zs zk xsf xkf XS XK pds pdk vcls vclk r1s r1k fls flk flsb testab hs hk LIMS NEARK vs vk pdh pdhk FRS FRK PULLP
        PULLN TESTA FLAGS FLAGK VBN VBP VDD VSS} \
    {VDD VSS XS XK FRS FRK PULLP PULLN TESTA FLAGS FLAGK VBN VBP LIMS NEARK}]

gd::cap_plates $cap_s $trunk_x xsf VSS
gd::cap_plates $cap_k $trunk_x xkf VDD

gd::finish gd_cmp gd_cmp.gds
quit -noprompt
