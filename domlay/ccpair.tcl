namespace eval domlay::ccpair {}

# The unit is two fingers that share a drain, and a row holds groups of four
# units that read ABBA and BAAB in turn. A second row is the first one turned
# half a turn about the centre of the source track, with A and B exchanged,
# so the cell is the same after a half turn with A and B exchanged.
proc domlay::ccpair::defaults {} {
    return [list type n w 2.0 l 1.0 fingers 4 rows 1 dummies 2 {*}[domlay::mos::widths]]
}

proc domlay::ccpair::check {parameters} {
    set parameters [dict merge [defaults] $parameters]
    dict with parameters {}
    domlay::mos::check_size ccpair $type $w $l
    if {$rows ni {1 2}} {
        error "domlay::ccpair: rows '$rows' must be 1 (ABBA) or 2 (ABBA over BAAB)"
    }
    if {![string is integer -strict $fingers] || $fingers < 4 * $rows || $fingers % (4 * $rows)} {
        error "domlay::ccpair: fingers '$fingers' a side must be a multiple of [expr {4 * $rows}] for\
               $rows row[expr {$rows > 1 ? "s" : ""}], so that every row holds whole ABBA groups of two-finger units"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "domlay::ccpair: dummies '$dummies' must be a whole number of fingers, at least 0"
    }
    domlay::mos::check_bus ccpair $bus
    domlay::guard::check [list type $type width $guard]
    check_pitch $type [domlay::snap $l]
    return $parameters
}

# Gate stubs and their via pads run down beside the source straps, so the
# column pitch must hold both with metal1 spacing between them.
proc domlay::ccpair::check_pitch {type l} {
    lassign [domlay::mos::column] - column
    set pitch [expr {$column + $l}]
    set need [expr {[stub_half] + [strap_half] + [domlay::steps m1.space]}]
    if {$pitch < $need} {
        error "domlay::ccpair: l [domlay::format_um $l] um gives a column pitch of [domlay::format_um $pitch] um,\
               below the [domlay::format_um $need] um that a gate stub beside a source strap needs\
               ([domlay::rulename m1.space] on $domlay::kit)"
    }
    if {$column < [domlay::steps poly.space]} {
        error "domlay::ccpair: the column between two gate straps is below [domlay::rulename poly.space] on $domlay::kit"
    }
}

# A via of an odd size in grid steps sits half a step off the centre of its
# stub, so the larger half of it is taken.
proc domlay::ccpair::stub_half {} {
    set viasize [domlay::steps via1.size]
    set via [expr {$viasize - $viasize / 2 + [domlay::steps via1.m1_enclosure]}]
    lassign [domlay::geometry::enclosure stack.polymetal [domlay::rule layer.m1]] across along
    set pad [expr {[domlay::steps contact.size] / 2 + $along}]
    return [expr {max($via, $pad)}]
}

proc domlay::ccpair::strap_half {} {
    lassign [domlay::geometry::enclosure stack.diff [domlay::rule layer.m1]] across along
    return [expr {[domlay::steps contact.size] / 2 + $across}]
}

proc domlay::ccpair::plan {parameters} {
    dict with parameters {}
    set units [expr {$fingers / $rows / 2}]
    set nets [lrepeat $dummies S]
    set gates [lrepeat $dummies S]
    for {set group 0} {$group < $units / 2} {incr group} {
        foreach side [expr {$group % 2 ? {B A A B} : {A B B A}}] {
            lappend nets S D$side
            lappend gates G$side G$side
        }
    }
    lappend nets {*}[lrepeat [expr {$dummies + 1}] S]
    lappend gates {*}[lrepeat $dummies S]
    return [list $nets $gates]
}

proc domlay::ccpair::exchange {names} {
    return [string map {DA DB DB DA GA GB GB GA} $names]
}

# Each unit's two gates join a poly strap below the row, contacted under
# the unit's drain column, with a metal1 pad that the gate track reaches.
proc domlay::ccpair::gate_straps {row} {
    set type [dict get $row type]
    set nets [dict get $row nets]
    set gates [dict get $row gatenets]
    set contacts [dict get $row contacts]
    set gateboxes [dict get $row gates]
    set poly [domlay::rule layer.poly]
    set pc [domlay::rule layer.polycontact]
    set m1 [domlay::rule layer.m1]
    set contact [domlay::steps contact.size]
    set pcspace [domlay::steps mos.$type.polycontact_space]
    set pcenclosure [domlay::steps contact.poly_enclosure]
    set bottom [expr {-($pcspace + $contact + 2 * $pcenclosure)}]
    set shapes {}
    set pads [dict create]
    for {set f 0} {$f < [llength $gates] - 1} {incr f} {
        set gate [lindex $gates $f]
        if {$gate eq "S" || [lindex $gates [expr {$f + 1}]] ne $gate || [lindex $nets $f] ne "S"} {
            continue
        }
        set x1 [lindex $gateboxes $f 0]
        set x2 [lindex $gateboxes [expr {$f + 1}] 1]
        lappend shapes [domlay::geometry::rect $poly $x1 $bottom $x2 [expr {-$pcspace}]]
        lappend shapes [domlay::geometry::rect $poly $x1 $bottom [lindex $gateboxes $f 1] 0]
        lappend shapes [domlay::geometry::rect $poly [lindex $gateboxes [expr {$f + 1}] 0] $bottom $x2 0]
        lassign [lindex $contacts [expr {$f + 1}]] cx1 - cx2 -
        set y1 [expr {$bottom + $pcenclosure}]
        set stack [domlay::geometry::stack $pc stack.polymetal [list $cx1 $y1 $cx2 [expr {$y1 + $contact}]] horizontal]
        lappend shapes {*}$stack
        dict lappend pads $gate [domlay::mos::layer_box $stack $m1]
    }
    return [dict create shapes $shapes pads $pads bottom $bottom]
}

# Horizontal metal2 tracks below floor, the first highest, each reached by
# a metal1 stub and a via from every anchor box of its net. Every track
# spans the vias of all of them.
proc domlay::ccpair::lanes {anchors order floor bus} {
    set m1 [domlay::rule layer.m1]
    set via [domlay::rule layer.via1]
    set m2 [domlay::rule layer.m2]
    set viasize [domlay::steps via1.size]
    set viam1 [domlay::steps via1.m1_enclosure]
    set viam2 [domlay::steps via1.m2_enclosure]
    set m2space [domlay::steps m2.space]
    set tx1 {}
    set tx2 {}
    foreach net $order {
        foreach box [dict get $anchors $net] {
            lassign $box ax1 - ax2 -
            set vx1 [expr {($ax1 + $ax2) / 2 - $viasize / 2 - $viam2}]
            set vx2 [expr {$vx1 + $viasize + 2 * $viam2}]
            set tx1 [expr {$tx1 eq "" ? $vx1 : min($tx1, $vx1)}]
            set tx2 [expr {$tx2 eq "" ? $vx2 : max($tx2, $vx2)}]
        }
    }
    lassign [domlay::mos::track_span $tx1 $tx2 $bus] tx1 tx2
    set shapes {}
    set extra {}
    set labels {}
    set tracks [dict create]
    set top [expr {$floor - $m2space}]
    foreach net $order {
        set bottom [expr {$top - $bus}]
        set vy1 [expr {$bottom + ($bus - $viasize) / 2}]
        set vy2 [expr {$vy1 + $viasize}]
        set pads {}
        foreach box [dict get $anchors $net] {
            lassign $box ax1 - ax2 ay2
            set vx1 [expr {($ax1 + $ax2) / 2 - $viasize / 2}]
            set vx2 [expr {$vx1 + $viasize}]
            lappend shapes [domlay::geometry::rect $m1 $ax1 [expr {$vy1 - $viam1}] $ax2 $ay2]
            lappend pads [list [expr {$vx1 - $viam1}] [expr {$vx2 + $viam1}]]
            lappend extra [domlay::geometry::rect $via $vx1 $vy1 $vx2 $vy2]
        }
        # pads of one net closer than the metal1 space are joined
        set pads [lsort -integer -index 0 $pads]
        set merged {}
        foreach pad $pads {
            lassign $pad px1 px2
            if {[llength $merged] && $px1 - [lindex $merged end 1] < [domlay::steps m1.space]} {
                lset merged end 1 [expr {max($px2, [lindex $merged end 1])}]
            } else {
                lappend merged $pad
            }
        }
        foreach pad $merged {
            lappend shapes [domlay::geometry::rect $m1 [lindex $pad 0] [expr {$vy1 - $viam1}] \
                                [lindex $pad 1] [expr {$vy2 + $viam1}]]
        }
        lappend extra [domlay::geometry::rect $m2 $tx1 $bottom $tx2 $top]
        lappend labels [domlay::geometry::label $net $m2 $tx1 $bottom $tx2 $top]
        dict set tracks $net [list $tx1 $bottom $tx2 $top]
        set top [expr {$bottom - [domlay::metal_space m2 $bus]}]
    }
    return [dict create shapes [concat $shapes $extra] labels $labels tracks $tracks]
}

# One upright row: drain tracks above it, gate tracks and the source track
# below it, the source track lowest.
proc domlay::ccpair::half {parameters nets gates} {
    dict with parameters {}
    set m1 [domlay::rule layer.m1]
    set row [domlay::mos::row $type [domlay::snap $w] [domlay::snap $l] $nets $gates]
    set bus [domlay::snap $bus]
    set w [dict get $row w]
    set drains [domlay::mos::tracks $row {DA DB} {} $w $bus]
    set dummies [domlay::mos::bottom_gate_buses $row S]
    set straps [gate_straps $row]
    set anchors [dict get $straps pads]
    foreach net $nets stack [dict get $row stacks] {
        if {$net eq "S"} {
            dict lappend anchors S [domlay::mos::layer_box $stack $m1]
        }
    }
    set floor [dict get $straps bottom]
    foreach shape [concat [dict get $dummies shapes] [dict get $straps shapes]] {
        set floor [expr {min($floor, [lindex $shape 2])}]
    }
    set below [lanes $anchors {GA GB S} $floor $bus]
    set tracks [dict get $below tracks]
    foreach label [dict get $drains labels] {
        dict set tracks [lindex $label 0] [lrange $label 2 5]
    }
    return [dict create \
                shapes [concat [dict get $row shapes] [dict get $drains shapes] [dict get $dummies shapes] \
                            [dict get $straps shapes] [dict get $below shapes]] \
                labels [concat [dict get $drains labels] [dict get $below labels]] \
                tracks $tracks]
}

proc domlay::ccpair::turned {shapes xaxis yaxis} {
    set moved {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lappend moved [domlay::geometry::rect $layer [expr {$xaxis - $x2}] [expr {$yaxis - $y2}] \
                           [expr {$xaxis - $x1}] [expr {$yaxis - $y1}]]
    }
    return $moved
}

# The tracks of a net in the two rows meet on metal1 beside the array, A on
# the left and B on the right, drains outside gates.
proc domlay::ccpair::joins {shapes tracks} {
    set m1 [domlay::rule layer.m1]
    set via [domlay::rule layer.via1]
    set m2 [domlay::rule layer.m2]
    set viasize [domlay::steps via1.size]
    set viam1 [domlay::steps via1.m1_enclosure]
    set viam2 [domlay::steps via1.m2_enclosure]
    set m1space [domlay::steps m1.space]
    set pad [expr {$viasize + 2 * $viam1}]
    lassign [domlay::geometry::bbox $shapes [list $m1 $m2]] left - right -
    set added {}
    foreach {net side rank} {GA left 0 DA left 1 GB right 0 DB right 1} {
        lassign [dict get $tracks $net] upper lower
        set offset [expr {$m1space + $rank * ($pad + $m1space)}]
        if {$side eq "left"} {
            set sx1 [expr {$left - $offset - $pad}]
        } else {
            set sx1 [expr {$right + $offset}]
        }
        set sx2 [expr {$sx1 + $pad}]
        set vx1 [expr {$sx1 + $viam1}]
        set vx2 [expr {$vx1 + $viasize}]
        set ys {}
        foreach track [list $upper $lower] {
            lassign $track tx1 ty1 tx2 ty2
            set vy1 [expr {$ty1 + ($ty2 - $ty1 - $viasize) / 2}]
            set vy2 [expr {$vy1 + $viasize}]
            lappend ys [expr {$vy1 - $viam1}] [expr {$vy2 + $viam1}]
            lappend added [domlay::geometry::rect $via $vx1 $vy1 $vx2 $vy2]
            lappend added [domlay::geometry::rect $m2 [expr {min($tx1, $vx1 - $viam2)}] $ty1 \
                               [expr {max($tx2, $vx2 + $viam2)}] $ty2]
        }
        lappend added [domlay::geometry::rect $m1 $sx1 [tcl::mathfunc::min {*}$ys] $sx2 [tcl::mathfunc::max {*}$ys]]
    }
    return $added
}

proc domlay::ccpair::geometry {parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] nets gates
    set first [half $parameters $nets $gates]
    set shapes [dict get $first shapes]
    set labels [dict get $first labels]
    if {[dict get $parameters rows] == 2} {
        # the source track spans the row symmetrically and turns onto itself
        lassign [dict get $first tracks S] x1 y1 x2 y2
        set xaxis [expr {$x1 + $x2}]
        set yaxis [expr {$y1 + $y2}]
        set second [turned [dict get $first shapes] $xaxis $yaxis]
        set tracks [dict create]
        foreach net {DA DB GA GB} {
            set track [dict get $first tracks $net]
            set other [lindex [turned [list [list - {*}[dict get $first tracks [exchange $net]]]] $xaxis $yaxis] 0]
            dict set tracks $net [list $track [lrange $other 1 4]]
        }
        set shapes [concat $shapes $second]
        lappend shapes {*}[joins $shapes $tracks]
    }
    set type [dict get $parameters type]
    set guard [dict get $parameters guard]
    set inner [domlay::geometry::grow [domlay::geometry::bbox $shapes] [domlay::guard::clearance $guard]]
    set ring [domlay::guard::geometry [list type $type width $guard net B] $inner]
    return [dict create shapes [concat [dict get $ring shapes] $shapes] \
                labels [concat $labels [dict get $ring labels]] \
                ports {DA DB GA GB S B}]
}

proc domlay::ccpair::netlist {name parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] nets gates
    set devices [domlay::mos::devices $nets $gates]
    if {[dict get $parameters rows] == 2} {
        lappend devices {*}[domlay::mos::devices [exchange [lreverse $nets]] [exchange [lreverse $gates]]]
    }
    return [domlay::netlist::subcircuit $name {DA DB GA GB S B} [dict get $parameters type] \
                [dict get $parameters w] [dict get $parameters l] $devices]
}

proc domlay::ccpair::draw {name parameters} {
    domlay::paint::cell $name [geometry $parameters]
}
