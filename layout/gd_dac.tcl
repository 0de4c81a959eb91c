source [file join [file dirname [file normalize [info script]]] common.tcl]

# iref mirror unit 10u/20u, 200 um2 for the floors' matching
set iref_w 10
set iref_l 20
# trim unit 1u/20u, sigma(Vt) 1.6 mV, about 1.5 % of a unit
set trim_w 1
set trim_l 20
# pmos preload sub-unit 10.4u/7u, I_U/8 at Vov 0.3 V
set punit_w 10.4
set punit_l 7
# nmos preload sub-unit 9.2u/13u, I_U/8 at Vov 0.3 V
set nunit_w 9.2
set nunit_l 13
# cascodes at the units' current density
set pcas_w 13.2
set pcas_l 1
set ncas_w 8.8
set ncas_l 2
# frf cascode 2u/3u
set fcas_w 2
set fcas_l 3
# limit switches sized with their group's current
set nsw_w 2.5
set nsw_l 0.6
set psw_w 6
set psw_l 0.5
# trim switches 1u/0.6u, at most 1 uA
set tsw_w 1
set tsw_l 0.6
# code inverters
set inv_p_w 2
set inv_p_l 0.5
set inv_n_w 1
set inv_n_l 0.6
# charge compensation, fitted per half on the extracted cell: 0.297 x the group's w on
# xb, 0.28 x on yb (x 1, 2, 4 for bits 0..2)
set ncomp_w 21.85
set ncomp_l 13
set pcomp_w 23.3
set pcomp_l 7
# cascode bias resistors 0.5u wide, 67 and 31 kOhm
set rp_l 130
set rn_l 60
set res_w 0.5

# gaps between diffusions in an array, and between blocks of a tier
set gap 0.6
set block_gap 2.0

# bus lines, from the middle of the cell outwards: one metal4 line a net in each bus. The
# codes and their switched nodes run outermost, behind the rail line, because a code line
# beside a bias line (xa, xb, yb) couples tens of fF into it and slows every code change.
set bus_pitch 0.6
set bus(p) {nb ya yb xa IREF FLR_SRC FRF_SNK fd psc PRE_SNK psd0 psd1 psd2 VDD
    pdd0 pdd1 pdd2 snkb0 snkb1 snkb2 LIM_SNK0 LIM_SNK1 LIM_SNK2 srcb0 srcb1 srcb2 LIM_SRC0 LIM_SRC1 LIM_SRC2
    pk1 pk2 ym LIMS NEARK VSS}
set bus(n) {nb ya ym yb xa FLR_SNK frfd xb ndd nsc PRE_SRC FRF_SRC nsd0 nsd1 nsd2 td0 td1 td2 td3
    td4 VSS LIM_SRC0 LIM_SRC1 LIM_SRC2 srcb0 srcb1 srcb2 LIM_SNK0 LIM_SNK1 LIM_SNK2 snkb0 snkb1
    snkb2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}
set ports {VDD VSS IREF LIM_SRC2 LIM_SRC1 LIM_SRC0 LIM_SNK2 LIM_SNK1 LIM_SNK0 TRIM4 TRIM3 TRIM2
    TRIM1 TRIM0 PRE_SRC PRE_SNK FLR_SRC FLR_SNK FRF_SRC FRF_SNK LIMS NEARK}

# the tiers face the buses: pmos above (side p, away is +y), nmos below
set sign(p) 1
set sign(n) -1
set rail(p) VDD
set rail(n) VSS
set taps(p) {hvnsd hvnsc}
set taps(n) {hvpsd hvpsc}

proc bus_y {side net} {
    global bus bus_pitch sign
    set i [lsearch -exact $bus($side) $net]
    if {$i < 0} {
        error "no $side bus line for $net"
    }
    return [expr {$sign($side) * ($i + 1) * $bus_pitch}]
}

# metal3 from the farthest of points ys to the net's bus line, via2 at each point
proc drop {side net x ys} {
    global sign reach
    set yb [bus_y $side $net]
    set far $yb
    foreach y $ys {
        gd::via via2 $x $y 0.2
        if {$sign($side) * ($y - $far) > 0} {
            set far $y
        }
    }
    gd::vwire metal3 $x [expr {$far + $sign($side) * 0.15}] [expr {$yb - $sign($side) * 0.15}] 0.2
    gd::via via3 $x $yb 0.2
    lappend reach($side,$net) $x
}

# the tier's extent away from the buses, given a block's top and bottom
proc reach_far {side top bottom} {
    global far sign
    set y [expr {$sign($side) > 0 ? $top : $bottom}]
    if {![info exists far($side)] || $sign($side) * ($y - $far($side)) > 0} {
        set far($side) $y
    }
}

# metal1 up to metal2 where a drop starts
proc stack {x y} {
    gd::via via1 $x $y
    gd::vwire metal2 $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.3
}

# a tap rail from x1 to the rail stack at x2
proc tap_rail {side x1 x2 y} {
    global taps
    lassign $taps($side) diff cont
    gd::rect $diff $x1 [expr {$y - 0.18}] [expr {$x2 - 0.5}] [expr {$y + 0.18}]
    gd::rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.6}] [expr {$y + 0.08}]
    gd::hwire metal1 $y $x1 [expr {$x2 + 0.15}] 0.36
    stack $x2 $y
}

# one gencell a parameter set, drawn aside once and copied from then on
proc generate {device params} {
    global cells
    set key [list $device $params]
    if {![info exists cells($key)]} {
        gd::area -500 -500 -500 -500
        set name proto[array size cells]
        magic::gencell sg13g2::$device $name {*}$params
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
        select clear
    }
    return $cells($key)
}

proc device_cell {type w l nf extra} {
    set p [sg13g2::sg13_hv_${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p doports 0
    dict set p conn_gates [expr {$nf > 1}]
    return [generate sg13_hv_$type [dict merge $p $extra]]
}

# the generator centres a device on its outline: a gate contact on one end only moves the
# gate 0.095 um off the cell's origin, away from it
proc put {def x y {shift 0.095}} {
    set y [expr {$y + $shift}]
    gd::area $x $y $x $y
    getcell $def child 0 0
}

# a matched array of one device size: map rows from the top, codes give each slot's drain
# and source; "-" is a dummy tied to the rail, and every row has one at each end. Multi-row
# arrays take their drains (and sources off the rail) by metal2 jogs to metal3 tracks over
# the gates; a single row drops each contact straight down. Returns the right edge.
proc matched {side type w l x0 yedge map codes gate} {
    global gap rail sign
    set px [expr {$l + 0.68 + $gap}]
    set py [expr {$w + 1.75}]
    set rows [lreverse $map]
    set n [llength $rows]
    set height [expr {($n - 1) * $py + $w + 2.11}]
    if {$sign($side) > 0} {
        set yc0 [expr {$yedge + 0.96 + $w / 2.0}]
    } else {
        set yc0 [expr {$yedge - $height + 0.96 + $w / 2.0}]
    }
    set slots [expr {[llength [lindex $rows 0]] + 2}]
    set xs0 [expr {$x0 + 0.8 + $l / 2.0 + 0.34}]
    set xr [expr {$x0 + 1.6 + $slots * $px - $gap}]
    set unit [device_cell $type $w $l 1 {topc 1 botc 0 viagate 0 viasrc 0 viadrn 100}]
    set routed [device_cell $type $w $l 1 {topc 1 botc 0 viagate 0 viasrc 100 viadrn 100}]
    set dummy [device_cell $type $w $l 1 {topc 0 botc 1 viagate 0 viasrc 0 viadrn 0}]
    set hd [expr {$l / 2.0 + 0.19}]
    set he [expr {$l / 2.0 + 0.34}]

    # tracks over the gates: the nets of each column's drains and routed sources, in the
    # order of the codes, so that a switched drain never runs beside the bias diode's
    if {$n > 1} {
        for {set j 0} {$j < $slots - 2} {incr j} {
            set used {}
            foreach row $rows {
                set code [lindex $row $j]
                if {$code ne "-"} {
                    lappend used {*}[dict get $codes $code]
                }
            }
            set nets {}
            foreach net [concat {*}[dict values $codes]] {
                if {$net in $used && $net ne $rail($side) && $net ni $nets} {
                    lappend nets $net
                }
            }
            set k [llength $nets]
            set i 0
            foreach net $nets {
                set track($j,$net) [expr {($i - ($k - 1) / 2.0) * 0.45}]
                incr i
            }
        }
    }

    set gates {}
    set rails {}
    for {set r 0} {$r < $n} {incr r} {
        set yc [expr {$yc0 + $r * $py}]
        set yt [expr {$yc - $w / 2.0 - 0.78}]
        set yg [expr {$yc + $w / 2.0 + 0.22}]
        tap_rail $side [expr {$x0 + 0.6}] $xr $yt
        lappend rails $yt
        gd::hwire metal1 $yg [expr {$x0 - 0.15}] [expr {$xr - 0.8}] 0.21
        stack $x0 $yg
        lappend gates $yg
        set row [list - {*}[lindex $rows $r] -]
        for {set j 0} {$j < $slots} {incr j} {
            set x [expr {$xs0 + $j * $px}]
            set code [lindex $row $j]
            if {$code eq "-"} {
                put $dummy $x $yc -0.095
                gd::rect metal1 [expr {$x - $he}] $yt [expr {$x + $he}] [expr {$yc - $w / 2.0 + 0.2}]
                continue
            }
            lassign [dict get $codes $code] dnet snet
            # a routed source jogs left in the lower half, the drain right in the upper
            set yd $yc
            if {$snet eq $rail($side)} {
                put $unit $x $yc
                gd::vwire metal1 [expr {$x + $hd}] $yt [expr {$yc - $w / 2.0 + 0.1}] 0.3
            } elseif {$n > 1} {
                put $routed $x $yc
                set yd [expr {$yc + $w / 4.0}]
                set ys [expr {$yc - $w / 4.0}]
                set xt [expr {$x + $track([expr {$j - 1}],$snet)}]
                gd::hwire metal2 $ys [expr {$xt - 0.15}] [expr {$x + $hd + 0.1}] 0.3
                lappend at($snet,$xt) $ys
            } else {
                put $routed $x $yc
                lappend at($snet,[expr {$x + $hd}]) $yc
            }
            if {$n > 1} {
                set xt [expr {$x + $track([expr {$j - 1}],$dnet)}]
                gd::hwire metal2 $yd [expr {$x - $hd - 0.1}] [expr {$xt + 0.15}] 0.3
                lappend at($dnet,$xt) $yd
            } else {
                lappend at($dnet,[expr {$x - $hd}]) $yc
            }
        }
    }
    set yt [expr {$yc0 + ($n - 1) * $py + $w / 2.0 + 0.97}]
    tap_rail $side [expr {$x0 + 0.6}] $xr $yt
    lappend rails $yt

    reach_far $side [expr {$yc0 + ($n - 1) * $py + $w / 2.0 + 1.15}] [expr {$yc0 - $w / 2.0 - 0.96}]

    foreach key [array names at] {
        lassign [split $key ,] net x
        drop $side $net $x $at($key)
    }
    drop $side $gate $x0 $gates
    drop $side $rail($side) $xr $rails
    return [expr {$xr + 0.3}]
}

# one device of nf fingers with its own tap rail; nets D G S. Returns the right edge.
proc single {side type w l nf x0 yedge nets} {
    global rail sign
    lassign $nets dnet gnet snet
    set tied [expr {$snet eq $rail($side)}]
    # drain and source vias cut short: at full length they come within 0.11 um of the gate's
    set def [device_cell $type $w $l $nf [list topc 1 botc 0 viagate 100 viadrn 80 \
        viasrc [expr {$tied ? 0 : 80}]]]
    set dx [expr {$l + 0.38}]
    set xc [expr {$x0 + ($nf * $dx + 0.3) / 2.0}]
    if {$sign($side) > 0} {
        set yc [expr {$yedge + 0.96 + $w / 2.0}]
    } else {
        set yc [expr {$yedge - $w / 2.0 - 0.37}]
    }
    set yt [expr {$yc - $w / 2.0 - 0.78}]
    set xr [expr {$x0 + $nf * $dx + 0.3 + 0.8}]
    put $def $xc $yc
    tap_rail $side [expr {$x0 - 0.2}] $xr $yt
    set rails $yt
    # a tall device gets a second tie above it (LU.a, LU.b: every part of its diffusion
    # within 20 um of a tie)
    if {$w > 15} {
        lappend rails [expr {$yc + $w / 2.0 + 0.97}]
        tap_rail $side [expr {$x0 - 0.2}] $xr [lindex $rails end]
    }
    reach_far $side [expr {$yc + $w / 2.0 + 1.15}] [expr {$yt - 0.18}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc - $nf * $dx / 2.0 + $k * $dx}]
        if {$k % 2 == 0} {
            drop $side $dnet $x $yc
        } elseif {$tied} {
            gd::vwire metal1 $x $yt [expr {$yc - $w / 2.0 + 0.1}] 0.3
        } else {
            drop $side $snet $x $yc
        }
    }
    # the gate contact's metal2 alone is under the minimum area
    set xg [expr {$xc - ($nf - 1) * $dx / 2.0}]
    set yg [expr {$yc + $w / 2.0 + 0.22}]
    gd::vwire metal2 $xg [expr {$yg - 0.145}] [expr {$yg + 0.6}] 0.2
    drop $side $gnet $xg $yg
    drop $side $rail($side) $xr $rails
    return [expr {$xr + 0.3}]
}

# rppd, upright; the far head jogs aside in metal2 to its own drop
proc resistor {side w l x0 yedge nets} {
    global sign
    lassign $nets near far
    set p [sg13g2::rppd_defaults]
    dict set p w $w
    dict set p l $l
    dict set p bar 0
    dict set p guard 0
    dict set p doports 0
    set def [generate rppd $p]
    set xc [expr {$x0 + 0.3}]
    set s $sign($side)
    set yc [expr {$yedge + $s * ($l / 2.0 + 0.5)}]
    put $def $xc $yc 0
    reach_far $side [expr {$yc + $l / 2.0 + 0.5}] [expr {$yc - $l / 2.0 - 0.5}]
    set yn [expr {$yc - $s * ($l / 2.0 + 0.24)}]
    set yf [expr {$yc + $s * ($l / 2.0 + 0.24)}]
    gd::hwire metal2 $yn $xc [expr {$xc + 0.6}] 0.3
    drop $side $near $xc $yn
    gd::hwire metal2 $yf $xc [expr {$xc + 1.15}] 0.3
    drop $side $far [expr {$xc + 1.0}] $yf
    return [expr {$xc + 1.3}]
}

load gd_dac
units microns

set yedge(p) [expr {([llength $bus(p)] + 1) * $bus_pitch + 1.5}]
set yedge(n) [expr {-([llength $bus(n)] + 1) * $bus_pitch - 1.5}]

# nmos tier
set x 2.0

# trim dac (ya, td0..td4) with its bias diode (nb) and the nmos floors. layout/dac_pattern.py
# C at seeds 1 to 48 does not give this map; every device's centroid is on its centre
set x [matched n nmos $trim_w $trim_l $x $yedge(n) {
    {- Y - Y -}
    {Y R Y S Y}
    {Y Y e Y R}
    {d B Y S Y}
    {B Y Y S Y}
    {Y B Y B Y}
    {S Y b S R}
    {R S Y Y B}
    {B e Y R e}
    {e Y R S Y}
    {B S B Y R}
    {S Y Y d R}
    {Y B S d S}
    {S e R B B}
    {Y B R Y e}
    {S Y Y S Y}
    {B R Y Y e}
    {S Y R c Y}
    {Y R Y c Y}
    {c R S R e}
    {d Y B R B}
    {Y R B Y S}
    {- B a R -}
    {e S Y B B}
    {S Y B Y S}
    {R Y S R Y}
    {Y Y R e B}
    {Y d S B R}
    {R Y Y B B}
    {Y S B Y d}
    {R e Y Y R}
    {B Y R Y S}
    {R S Y B Y}
    {Y e Y Y S}
    {R Y c Y B}
    {Y R S Y R}
    {Y R d B Y}
    {e R e e Y}
    {B Y b d S}
    {Y B S Y Y}
    {Y Y e S Y}
    {S S Y R Y}
    {Y B B Y S}
    {B S R Y Y}
    {- Y - Y -}
} {B {nb VSS} Y {ya VSS} S {FLR_SNK VSS} R {frfd VSS} a {td0 VSS} b {td1 VSS}
    c {td2 VSS} d {td3 VSS} e {td4 VSS}} nb]

# trim switches
foreach i {0 1 2 3 4} {
    set x [single n nmos $tsw_w $tsw_l 1 [expr {$x + $block_gap}] $yedge(n) [list td$i TRIM$i ya]]
}
set x [resistor n $res_w [expr {$rp_l / 2.0}] [expr {$x + $block_gap}] $yedge(n) {ya ym}]
set x [resistor n $res_w [expr {$rp_l / 2.0}] [expr {$x + $block_gap}] $yedge(n) {ym yb}]

# PRE_SRC units (nsc, nsd0..nsd2) around the reference (ndd); map by layout/dac_pattern.py A 3
set x [matched n nmos $nunit_w $nunit_l [expr {$x + $block_gap}] $yedge(n) {
    {- 0 1 - 2 2 -}
    {1 U 2 2 2 1 D}
    {1 2 2 1 2 2 1}
    {1 2 0 U 2 2 0}
    {U 1 D 0 2 2 2}
    {- 2 U D 1 U -}
    {D 0 2 0 U 2 2}
    {2 1 2 U 2 2 2}
    {2 2 2 2 0 1 1}
    {2 2 1 1 D 1 U}
    {- 2 2 - 0 1 -}
} {D {ndd VSS} U {nsc VSS} 0 {nsd0 VSS} 1 {nsd1 VSS} 2 {nsd2 VSS}} xb]

# limit switches, m = 1, 2, 4 as fingers
foreach i {0 1 2} nf {1 2 4} {
    set x [single n nmos $nsw_w $nsw_l $nf [expr {$x + $block_gap}] $yedge(n) [list nsd$i LIM_SRC$i nsc]]
}

# PRE_SRC cascode (C) and the reference's (D)
set x [matched n nmos $ncas_w $ncas_l [expr {$x + $block_gap}] $yedge(n) {
    {- C D C C C C C C C D C C}
    {C C C C C C D C C C C C C}
    {C C D C C C C C C C D C -}
} {C {PRE_SRC nsc} D {xb ndd}} xa]
set x [single n nmos $fcas_w $fcas_l 1 [expr {$x + $block_gap}] $yedge(n) {FRF_SRC xa frfd}]
set x [resistor n $res_w $rn_l [expr {$x + $block_gap}] $yedge(n) {xa xb}]

# charge compensation on xb in fingers of the smallest, as on yb; and the code inverters' nmos
foreach i {0 1 2} nf {1 2 4} {
    set x [single n nmos $ncomp_w $ncomp_l $nf [expr {$x + $block_gap}] $yedge(n) [list srcb$i xb srcb$i]]
}
foreach half {src snk} code {LIM_SRC LIM_SNK} {
    foreach i {0 1 2} {
        set x [single n nmos $inv_n_w $inv_n_l 1 [expr {$x + $block_gap}] $yedge(n) [list ${half}b$i $code$i VSS]]
    }
}
set xmax $x

# pmos tier
set x 2.0

# iref diode (IREF), the bias feed (nb) and the pmos floors; map by layout/dac_pattern.py D
set x [matched p pmos $iref_w $iref_l $x $yedge(p) {
    {I B I K}
    {I I I F}
    {F I I I}
    {K I B I}
} {I {IREF VDD} B {nb VDD} F {FLR_SRC VDD} K {FRF_SNK VDD}} IREF]

# PRE_SNK units (psc, psd0..psd2) around the reference diode (yb) and the feed (fd); map by
# layout/dac_pattern.py B
set x [matched p pmos $punit_w $punit_l [expr {$x + $block_gap}] $yedge(p) {
    {- 2 1 U 2 2 2 2 0 U 2 F 1 2 -}
    {2 0 1 U 2 2 1 1 F 2 1 0 2 2 U}
    {2 2 1 2 Y 2 1 F 1 1 Y 1 0 2 2}
    {0 1 2 2 F 0 0 1 2 2 U 2 U 0 2}
    {- 2 U U 2 F 2 2 1 1 2 2 1 2 -}
} {Y {yb VDD} F {fd VDD} U {psc VDD} 0 {psd0 VDD} 1 {psd1 VDD} 2 {psd2 VDD}} yb]

# limit switches and the code inverters' pmos
foreach i {0 1 2} nf {1 2 4} {
    set x [single p pmos $psw_w $psw_l $nf [expr {$x + $block_gap}] $yedge(p) [list psd$i snkb$i psc]]
}
foreach half {src snk} code {LIM_SRC LIM_SNK} {
    foreach i {0 1 2} {
        set x [single p pmos $inv_p_w $inv_p_l 1 [expr {$x + $block_gap}] $yedge(p) [list ${half}b$i $code$i VDD]]
    }
}

# charge compensation on yb, in fingers of the smallest: a taller finger puts p+ too far
# from its well tie (LU.a, 20 um)
foreach i {0 1 2} nf {1 2 4} {
    set x [single p pmos $pcomp_w $pcomp_l $nf [expr {$x + $block_gap}] $yedge(p) [list pdd$i yb pdd$i]]
}

# compensation switches, to VDD with the group on and to psc with it off
foreach i {0 1 2} {
    set x [single p pmos $inv_p_w $inv_p_l 1 [expr {$x + $block_gap}] $yedge(p) [list pdd$i snkb$i VDD]]
    set x [single p pmos $inv_p_w $inv_p_l 1 [expr {$x + $block_gap}] $yedge(p) [list pdd$i LIM_SNK$i psc]]
}

# PRE_SNK cascode (C) and the feed's (F), one row
set x [matched p pmos $pcas_w $pcas_l [expr {$x + $block_gap}] $yedge(p) {
    {C C C C C C F C C C C C F C C C C C F C C C C C F C C C C C F C C C C C C}
} {C {PRE_SNK psc} F {xa fd}} ya]

# idle clamp of psc: the two cuts, then the follower in XMPC's fingers
set x [single p pmos 5 0.5 2 [expr {$x + $block_gap}] $yedge(p) {psc NEARK pk1}]
set x [single p pmos 5 0.5 2 [expr {$x + $block_gap}] $yedge(p) {pk1 LIMS pk2}]
set x [single p pmos $pcas_w $pcas_l 16 [expr {$x + $block_gap}] $yedge(p) {VSS ym pk2}]

# one well over the pmos tier
gd::rect nwell -1.0 [expr {$yedge(p) - 1.0}] [expr {$x + 1.0}] [expr {$far(p) + 1.0}]
set xmax [expr {max($xmax, $x)}]

# bus lines; a net on both buses is linked across in metal5 beyond the right end
set xlink [expr {$xmax + 2.0}]
foreach net [lsort -unique [concat $bus(p) $bus(n)]] {
    set both [expr {[info exists reach(p,$net)] && [info exists reach(n,$net)]}]
    if {$both} {
        set yp [bus_y p $net]
        set yn [bus_y n $net]
        gd::vwire metal5 $xlink [expr {$yn - 0.15}] [expr {$yp + 0.15}] 0.3
        gd::via via4 $xlink $yp
        gd::via via4 $xlink $yn
        lappend reach(p,$net) $xlink
        lappend reach(n,$net) $xlink
        set xlink [expr {$xlink + 1.0}]
    }
    foreach side {p n} {
        if {[info exists reach($side,$net)]} {
            set xs [lsort -real $reach($side,$net)]
            gd::hwire metal4 [bus_y $side $net] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.3
        }
    }
}

# ports on their bus lines, in the order of the schematic
set index 1
foreach net $ports {
    set side [expr {[info exists reach(p,$net)] ? "p" : "n"}]
    set x [lindex [lsort -real $reach($side,$net)] 0]
    set y [bus_y $side $net]
    gd::area [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c metal4
    port make $index
    incr index
}

gd::finish gd_dac gd_dac.gds
quit -noprompt
