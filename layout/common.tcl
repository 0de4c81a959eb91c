namespace eval gd {
    variable dev {}
    variable row {}
    variable tracks {}
    variable track_pitch 0.9
    variable track_width 0.4
    variable trunk_pitch 1.2
    variable trunk_width 0.6
    variable wide {}
}

# a net whose tracks and trunk are drawn w wide (the high-current paths)
proc gd::wide {net w} {
    variable wide
    dict set wide $net $w
}

proc gd::width {net default} {
    variable wide
    if {[dict exists $wide $net]} {
        return [dict get $wide $net]
    }
    return $default
}

proc gd::snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

# a box in um, on the 5 nm grid
proc gd::area {x1 y1 x2 y2} {
    set c {}
    foreach v [list $x1 $y1 $x2 $y2] {
        lappend c [format %.3fum [gd::snap $v]]
    }
    box values {*}$c
}

proc gd::rect {layer x1 y1 x2 y2} {
    gd::area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# vertical and horizontal wires of a given width, centred on the line
proc gd::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    gd::rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc gd::hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    gd::rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc gd::via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    gd::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# the point of an instance's label, in the top cell
proc gd::pin {inst name} {
    findlabel $inst/$name
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# move an instance so that its outline (a guard ring's centre line) starts at x, y
proc gd::move_to {name x y} {
    set a [instance list abutment $name]
    select cell $name
    move e [format %.3fum [gd::snap [expr {$x - [lindex $a 0]}]]]
    move n [format %.3fum [gd::snap [expr {$y - [lindex $a 1]}]]]
    select clear
    return [instance list abutment $name]
}

proc gd::place {gencell name params x y} {
    gd::area $x $y $x $y
    magic::gencell sg13g2::$gencell $name {*}$params
    return [gd::move_to $name $x $y]
}

# hv MOS from the kit's generator: type nmos or pmos, finger width w, length l, nf
# fingers, outline lower left at x, y; nets is a dict of D G S B
proc gd::mos {name type w l nf x y nets} {
    variable dev
    variable row
    set params [sg13g2::sg13_hv_${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 1
    dict set params topc 1
    dict set params botc 1
    dict set params conn_gates 1
    dict set params viagate 0
    dict set params full_metal 0
    dict set params gtc 0
    set a [gd::place sg13_hv_$type $name $params $x $y]

    # source and drain strips alternate from the drain at the left end
    if {$nf == 1} {
        set d [gd::pin $name D]
        set s [gd::pin $name S]
    } else {
        set d [gd::pin $name D0]
        set s [gd::pin $name S1]
    }
    set pitch [expr {[lindex $s 0] - [lindex $d 0]}]
    set terms {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [dict get $nets [expr {$k % 2 ? "S" : "D"}]]
        lappend terms [list stub $net [expr {[lindex $d 0] + $k * $pitch}] [lindex $d 1]]
    }
    set g [gd::pin $name G]
    lappend terms [list gate [dict get $nets G] [lindex $g 0] [lindex $g 1]]
    lappend terms [list body [dict get $nets B] [lindex $a 2] [expr {[lindex $a 3] - 0.6}]]
    dict set dev $name [dict create outline $a terms $terms]
    lappend row $name
    return $a
}

# matched single-finger units of one size in one guard ring, each on its own diffusion at
# one pitch; fingers lists D G S of each unit from the left, and a unit with all three on
# one net is a dummy tied to that rail. The first unit is a dummy, and its rail is the
# ring's net. A gate net is strapped in metal1 over the top gate
# contacts of each run of neighbouring units; one net may lie in two runs (on either side
# of another net's run), whose straps leave the ring on the left and on the right.
proc gd::units {name type w l x y fingers} {
    variable dev
    variable row
    set nf [llength $fingers]
    set params [sg13g2::sg13_hv_${type}_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 0 \
            doverlap 0 viagate 0 full_metal 0 gtc 0] {
        dict set params $key $value
    }
    set a [gd::place sg13_hv_$type $name $params $x $y]

    set terms {}
    set runs {}
    set last {}
    for {set k 0} {$k < $nf} {incr k} {
        lassign [lindex $fingers $k] dnet gnet snet
        set d [gd::pin $name D$k]
        set s [gd::pin $name S$k]
        set g [gd::pin $name G$k]
        lappend terms [list stub $dnet {*}$d] [list stub $snet {*}$s]
        if {$dnet eq $gnet && $gnet eq $snet} {
            # dummy: both gate contacts join the outer strip in metal1
            set strips [lsort -real -index 0 [list $d $s]]
            lassign [lindex $strips [expr {$k == 0 ? 0 : 1}]] xs ys
            lassign $g xg yg
            foreach sign {1 -1} {
                set yc [expr {$ys + $sign * ($yg - $ys)}]
                gd::rect metal1 [expr {$xs - 0.15}] [expr {$ys + $sign * ($w / 2.0 - 0.12)}] \
                    [expr {$xs + 0.15}] [expr {$yc + $sign * 0.08}]
                gd::hwire metal1 $yc $xs $xg 0.16
            }
            set last {}
            continue
        }
        if {$gnet eq $last} {
            lset runs end 2 $k
        } else {
            lappend runs [list $gnet $k $k]
        }
        set last $gnet
    }

    # gate straps; a net in one run goes out on the left, one level up if another net
    # is split around it
    set count {}
    foreach r $runs {
        dict incr count [lindex $r 0]
    }
    set split [expr {[llength $runs] > [dict size $count]}]
    set seen {}
    foreach r $runs {
        lassign $r net k1 k2
        lassign [gd::pin $name G$k1] x1 yg
        lassign [gd::pin $name G$k2] x2
        lassign [gd::pin $name S$k1] -> ys
        # the bottom contacts too, which alone are under the metal1 area rule
        gd::hwire metal1 $yg [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.16
        gd::hwire metal1 [expr {2 * $ys - $yg}] [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.16
        if {[dict get $count $net] > 2} {
            error "$name: gate net $net in more than two runs"
        } elseif {[dict get $count $net] == 2} {
            if {[dict exists $seen $net]} {
                lappend terms [list gate $net $x2 $yg 0 right]
            } else {
                lappend terms [list gate $net $x1 $yg 0 left]
            }
            dict set seen $net 1
        } else {
            lappend terms [list gate $net $x1 $yg $split left]
        }
    }
    set body [lindex [lindex $fingers 0] 0]
    lappend terms [list body $body [lindex $a 2] [expr {[lindex $a 3] - 0.6}]]
    dict set dev $name [dict create outline $a terms $terms]
    lappend row $name
    return $a
}

# rppd from the kit's generator (extra generator settings in more), turned to lie
# horizontally with its outline's lower left at x, y; returns the outline
proc gd::place_rppd {name w l x y {more {}}} {
    set params [sg13g2::rppd_defaults]
    dict set params w $w
    dict set params l $l
    dict set params bar 0
    dict set params guard 0
    foreach {key value} $more {
        dict set params $key $value
    }
    gd::area $x $y $x $y
    magic::gencell sg13g2::rppd $name {*}$params
    select cell $name
    clockwise 90
    select clear
    return [gd::move_to $name $x $y]
}

# rppd laid horizontally; its body is the substrate
proc gd::res {name w l x y nets} {
    variable dev
    variable row
    set a [gd::place_rppd $name $w $l $x $y]
    set terms {}
    foreach end {R1 R2} {
        set p [gd::pin $name $end]
        lappend terms [list stub [dict get $nets $end] [lindex $p 0] [lindex $p 1]]
    }
    dict set dev $name [dict create outline $a terms $terms]
    lappend row $name
    return $a
}

# cap_cmim from the kit's generator: an nx by ny array of w by l units with joined plates
proc gd::cap {name w l nx ny x y} {
    set params [sg13g2::cap_cmim_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nx $nx
    dict set params ny $ny
    gd::area $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name {*}$params
    # an array's outline is one unit's: place by the drawn extent
    select cell $name
    set b [box values]
    move e [format %.3fum [gd::snap [expr {$x - [lindex $b 0]}]]]
    move n [format %.3fum [gd::snap [expr {$y - [lindex $b 1]}]]]
    set b [box values]
    select clear
    return $b
}

# the top of the current row
proc gd::row_top {} {
    variable dev
    variable row
    set top -1e9
    foreach name $row {
        set top [expr {max($top, [lindex [dict get $dev $name outline] 3])}]
    }
    return $top
}

# wires every terminal of the current row up to its net's track; nets lists the tracks
# from the bottom. Returns the height above which the next row may start.
proc gd::channel {nets} {
    variable dev
    variable row
    variable tracks
    variable track_pitch
    variable track_width
    set top [gd::row_top]
    set jog [expr {$top + 0.6}]
    set y0 [expr {$top + 1.4}]
    set ty {}
    set ycur [expr {$y0 - $track_width / 2.0}]
    foreach net $nets {
        set w [gd::width $net $track_width]
        dict set ty $net [expr {$ycur + $w / 2.0}]
        set ycur [expr {$ycur + $w + $track_pitch - $track_width}]
    }

    set xmax {}
    foreach name $row {
        set outline [dict get $dev $name outline]
        foreach t [dict get $dev $name terms] {
            lassign $t kind net x y
            if {![dict exists $ty $net]} {
                error "$name: no track for $net"
            }
            set yt [dict get $ty $net]
            switch $kind {
                stub {
                    gd::vwire metal2 $x $y $yt 0.2
                }
                gate {
                    # gate strap up through the ring's open top, then beside the ring; a
                    # second strap runs one level higher and further out
                    lassign [lrange $t 4 end] level side
                    if {$level eq ""} {
                        set level 0
                    }
                    set yj [expr {$jog + 0.6 * $level}]
                    if {$side eq "right"} {
                        set xg [expr {[lindex $outline 2] + 0.7 + 0.6 * $level}]
                    } else {
                        set xg [expr {[lindex $outline 0] - 0.7 - 0.6 * $level}]
                    }
                    gd::vwire metal1 $x $y $yj 0.3
                    gd::hwire metal1 $yj [expr {min($xg, $x - 0.15)}] \
                        [expr {max($xg, $x + 0.15)}] 0.3
                    gd::via via1 $xg $yj
                    set x $xg
                    gd::vwire metal2 $x $yj $yt 0.3
                }
                body {
                    gd::via via1 $x $y
                    gd::vwire metal2 $x $y $yt 0.3
                }
            }
            gd::rect via2 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] \
                [expr {$yt + max(0.15, [gd::width $net $track_width] / 2.0 - 0.1)}]
            if {![dict exists $xmax $net] || $x > [dict get $xmax $net]} {
                dict set xmax $net $x
            }
        }
    }
    foreach net $nets {
        if {![dict exists $xmax $net]} {
            error "track $net has no terminal in this row"
        }
        lappend tracks [list $net [dict get $ty $net] [dict get $xmax $net]]
    }
    set row {}
    return [expr {$ycur - $track_pitch + $track_width / 2.0 + 0.8}]
}

# a sense wire: the track of tap, drawn in an earlier row and given no trunk, runs to x
# and rises in metal4 to the newest track of net, so that it carries no current of net
proc gd::kelvin {tap net x} {
    variable tracks
    variable track_width
    set index [lsearch -index 0 $tracks $tap]
    if {$index < 0} {
        error "no track for $tap"
    }
    lassign [lindex $tracks $index] -> yt xt
    set tracks [lreplace $tracks $index $index]
    set yn [gd::track_y $net]
    gd::hwire metal3 $yt [expr {min($xt, $x) - 0.3}] [expr {max($xt, $x) + 0.3}] $track_width
    gd::via via3 $x $yt
    gd::vwire metal4 $x $yt $yn 0.3
    gd::via via3 $x $yn
}

# the newest track of a net
proc gd::track_y {net} {
    variable tracks
    set index [lsearch -index 0 -all $tracks $net]
    if {$index eq ""} {
        error "no track for $net"
    }
    return [lindex $tracks [lindex $index end] 1]
}

# a metal3 track of its own (for wiring that is not a row terminal)
proc gd::add_track {net y xmax} {
    variable tracks
    lappend tracks [list $net $y $xmax]
}

# metal4 trunks from x0 leftwards, one per net in order; each track runs left to its
# trunk; ports are labelled on the trunks, in the order given, or where placed gives a
# layer and point for the net
proc gd::trunks {x0 nets ports {placed {}}} {
    variable tracks
    variable trunk_pitch
    variable trunk_width
    variable track_width
    set tx {}
    set x [expr {$x0 + $trunk_width / 2.0}]
    foreach net $nets {
        set w [gd::width $net $trunk_width]
        dict set tx $net [expr {$x - $w / 2.0}]
        set x [expr {$x - $w - $trunk_pitch + $trunk_width}]
    }
    set span {}
    foreach t $tracks {
        lassign $t net y xmax
        if {![dict exists $tx $net]} {
            error "no trunk for $net"
        }
        set x [dict get $tx $net]
        set w [gd::width $net $track_width]
        set half [expr {[gd::width $net $trunk_width] / 2.0}]
        gd::hwire metal3 $y [expr {$x - $half}] [expr {max($xmax, $x) + 0.3}] $w
        set v [expr {min($w, 2 * $half) / 2.0 - 0.1}]
        gd::rect via3 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
        } else {
            dict set span $net [list $y $y]
        }
    }
    foreach net $nets {
        if {![dict exists $span $net]} {
            error "no track for trunk $net"
        }
        lassign [dict get $span $net] lo hi
        set x [dict get $tx $net]
        set w [gd::width $net $trunk_width]
        gd::vwire metal4 $x [expr {$lo - max(0.4, $w / 2.0)}] [expr {$hi + max(0.4, $w / 2.0)}] $w
    }
    set index 1
    foreach net $ports {
        set layer metal4
        set x [dict get $tx $net]
        set y [lindex [dict get $span $net] 0]
        if {[dict exists $placed $net]} {
            lassign [dict get $placed $net] layer x y
        }
        gd::area [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        label $net c $layer
        port make $index
        incr index
    }
    return $tx
}

# the lowest and highest track of a net
proc gd::trunk_span {net} {
    variable tracks
    set lo 1e9
    set hi -1e9
    foreach t $tracks {
        if {[lindex $t 0] eq $net} {
            set lo [expr {min($lo, [lindex $t 1])}]
            set hi [expr {max($hi, [lindex $t 1])}]
        }
    }
    return [list $lo $hi]
}

# a cap array's plates to their trunks (after gd::trunks): the bottom plates by a metal5
# bar, the top plates by a top metal 1 bar, each across both columns of units
proc gd::cap_plates {cap tx top bottom} {
    lassign $cap cx1 cy1 cx2 cy2
    set xb [dict get $tx $bottom]
    set xt [dict get $tx $top]
    set yb [expr {$cy1 + 4.0}]
    set yt [expr {$cy2 - 4.0}]
    gd::hwire metal5 $yb [expr {$xb - 0.4}] [expr {$cx2 - 1.0}] 1.0
    gd::via via4 $xb $yb 0.5
    gd::vwire metal4 $xb [lindex [gd::trunk_span $bottom] 1] [expr {$yb + 0.4}] 0.6
    gd::hwire metal6 $yt [expr {$xt - 1.2}] [expr {$cx2 - 4.0}] 2.4
    gd::rect metal5 [expr {$xt - 0.6}] [expr {$yt - 0.6}] [expr {$xt + 0.6}] [expr {$yt + 0.6}]
    gd::via via5 $xt $yt 1.0
    gd::via via4 $xt $yt 0.5
    gd::vwire metal4 $xt [lindex [gd::trunk_span $top] 1] [expr {$yt + 0.4}] 0.6
}

# write the GDS of the finished top cell
proc gd::finish {cell path} {
    select top cell
    gds write $path
}
