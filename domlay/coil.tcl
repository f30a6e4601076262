namespace eval domlay::coil {}

# Rings are indexed from the inside and alternate between the windings, the
# secondary holding the outermost ring. Coordinates are grid steps with the
# centre of the coil at the origin and the mirror axis at x = 0. Crossing
# windows lie on the bottom and top sides, where a side is drawn in local
# coordinates (x, u) with u the distance from the centre.
# the kit's least width and spacing of the winding
proc domlay::coil::defaults {} {
    return [list mode transformer np 2 ns 2 w [domlay::format_um [domlay::steps coil.width]] \
                s [domlay::format_um [domlay::steps coil.space]] din 40]
}

proc domlay::coil::check {parameters} {
    set parameters [dict merge [defaults] $parameters]
    foreach key [dict keys $parameters] {
        if {$key ni {mode np ns w s din}} {
            error "domlay::coil: unknown parameter '$key'"
        }
    }
    dict with parameters {}
    if {$mode ni {transformer tcoil}} {
        error "domlay::coil: mode '$mode' is neither transformer nor tcoil"
    }
    foreach {name value} [list np $np ns $ns] {
        if {![string is integer -strict $value] || $value < 1} {
            error "domlay::coil: $name '$value' must be a whole number of turns, at least 1"
        }
    }
    if {$ns != $np && $ns != $np + 1} {
        error "domlay::coil: N_S $ns must be N_P or N_P + 1 (N_P $np), as an interleaved coil has no other ratio"
    }
    if {$mode eq "tcoil" && $ns != $np} {
        error "domlay::coil: a T-coil needs N_S = N_P (got $np and $ns), because with an odd\
               total its two windings end on opposite sides"
    }
    foreach {name value key} [list w $w coil.width s $s coil.space din $din ""] {
        if {![string is double -strict $value] || $value <= 0} {
            error "domlay::coil: $name '$value' must be a length in um"
        }
        if {$key ne "" && [domlay::snap $value] < [domlay::steps $key]} {
            error "domlay::coil: $name $value um is below [domlay::format_um [domlay::steps $key]] um\
                   ([domlay::rulename $key] on $domlay::kit)"
        }
    }
    if {[domlay::rule coil.wide_width] ne "" && [domlay::snap $w] >= [domlay::steps coil.wide_width]
        && [domlay::snap $s] < [domlay::steps coil.wide_space]} {
        error "domlay::coil: s $s um is below [domlay::format_um [domlay::steps coil.wide_space]] um, which a\
               winding wider than [domlay::format_um [expr {[domlay::steps coil.wide_width] - 1}]] um needs\
               ([domlay::rulename coil.wide_space] on $domlay::kit)"
    }
    if {[domlay::rule coil.slit_width] ne "" && [domlay::snap $w] >= [domlay::steps coil.slit_width]} {
        error "domlay::coil: w $w um is not below [domlay::format_um [domlay::steps coil.slit_width]] um, the\
               widest coil metal without slits ([domlay::rulename coil.slit_width] on $domlay::kit), and the\
               generator draws no slits"
    }
    if {[domlay::snap $w] < [land]} {
        error "domlay::coil: w $w um is below [domlay::format_um [land]] um, the landing that a via\
               needs ([domlay::rulename coil.via_size] and [domlay::rulename coil.via_enclosure] on $domlay::kit)"
    }
    set least [least_opening [domlay::snap $w] [domlay::snap $s] [expr {$np + $ns}]]
    if {2 * [domlay::snap [expr {$din / 2.0}]] < $least} {
        error "domlay::coil: D_in $din um is below [domlay::format_um $least] um, the smallest opening\
               at which the innermost crossing still fits (W $w um, S $s um, [expr {$np + $ns}] rings)"
    }
    return $parameters
}

# offsets of 45-degree edges
proc domlay::coil::diagonal {length} {
    return [expr {int(ceil($length * sqrt(2.0) - 1e-9))}]
}

# Each ring's diagonal edges lie on x + u = d. The offsets are whole steps
# taken from the inside out, each as near the exact value as the width and
# gap below it allow, so no diagonal width falls below W or gap below S.
proc domlay::coil::offsets {a0 w s rings} {
    set pitch [expr {$w + $s}]
    set inner {}
    set outer {}
    set d [expr {int(round($a0 * sqrt(2.0)))}]
    for {set j 0} {$j < $rings} {incr j} {
        set a [expr {$a0 + $j * $pitch}]
        if {$j > 0} {
            set d [expr {max(int(round($a * sqrt(2.0))), [lindex $outer end] + [diagonal $s])}]
        }
        lappend inner $d
        lappend outer [expr {max(int(round(($a + $w) * sqrt(2.0))), $d + [diagonal $w])}]
    }
    return [list $inner $outer]
}

# A window joins rings k and k + 2 by the A strips and rings k + 1 and k + 3
# by the B strips; the strip on the winding layer runs from the right end of
# the inner ring to the left end of the outer one, and the underpass strip is
# its mirror image. phi is where the lower edge of strip A meets the inner
# edge of ring k. The landings of ring k + j lie at x = +-landing(j), each
# as near the axis as the spacing to the strips of the other winding allows.
proc domlay::coil::landings {w s full phi} {
    set pitch [expr {$w + $s}]
    set dw [diagonal $w]
    set ds [diagonal $s]
    set landing [list \
        [expr {max($phi + $dw - $w, $w - $phi + $ds)}] \
        [expr {$pitch + $w - $phi + $ds}] \
        [expr {2 * $pitch - $phi}]]
    if {$full} {
        lset landing 1 [expr {max([lindex $landing 1], $phi + 2 * $dw + $ds - $pitch - $w)}]
        lset landing 2 [expr {max([lindex $landing 2], $phi + 2 * $dw + 2 * $ds - 2 * $pitch)}]
        lappend landing [expr {max(3 * $pitch - $phi - $dw - $ds, $phi + 2 * $dw + 2 * $ds - 3 * $pitch)}]
    }
    # Where the underpass strips are large metal, each bar of a strip is
    # made at least that wide along its short edge, so that the large part
    # covers the whole bar and leaves no sliver beside the diagonal.
    set large [large_width $w]
    if {$large} {
        set strips [list 0 2 $phi]
        if {$full} {
            lappend strips 1 3 [expr {$phi + $dw + $ds - $pitch}]
        }
        foreach {from to offset} $strips {
            lset landing $from [expr {max([lindex $landing $from], $offset + $large - [land])}]
            lset landing $to [expr {max([lindex $landing $to],
                                        $large - [land] - ($offset + $dw - 2 * $pitch - $w))}]
        }
    }
    return $landing
}

# Large underpass metal is the part that a square of the rule's width
# covers, and the rule keeps metal near it that is not large itself apart
# from other such metal, within one shape too, as the Magic deck of the kit
# that has it checks. Where a bar's short edge is shorter than that width, a
# square stops short of the edge, and for W a little above the width the
# sliver left along the edge lies too near the diagonal across a corner of
# the large part. The width is 0 where the strip is narrower than the rule's
# width or the table has no such rule.
proc domlay::coil::large_width {w} {
    if {[domlay::rule coil.underpass_large_width] eq ""} {
        return 0
    }
    set large [domlay::steps coil.underpass_large_width]
    return [expr {$w >= $large ? $large : 0}]
}

# phi is chosen so that the widest landing, less the growth of the sides
# from ring to ring, is smallest; the first such value is taken. The search
# takes about 0.2 s at a pitch of 20 um and depends on w, s and full alone,
# so each result is kept for the next coil of the same width and spacing.
proc domlay::coil::window {w s full} {
    variable windows
    if {[info exists windows] && [dict exists $windows $w $s $full]} {
        return [dict get $windows $w $s $full]
    }
    set pitch [expr {$w + $s}]
    set growth [expr {($pitch * (sqrt(2.0) - 1.0))}]
    set best ""
    for {set phi [expr {-2 * $pitch}]} {$phi <= 2 * $pitch} {incr phi} {
        set worst ""
        set j 0
        foreach value [landings $w $s $full $phi] {
            set excess [expr {$value - $j * $growth}]
            if {$worst eq "" || $excess > $worst} {
                set worst $excess
            }
            incr j
        }
        if {$best eq "" || $worst < [lindex $best 0]} {
            set best [list $worst $phi]
        }
    }
    set phi [lindex $best 1]
    dict set windows $w $s $full [list $phi [landings $w $s $full $phi]]
    return [dict get $windows $w $s $full]
}

# Where each ring ends on each side: closed, at a window landing, or at a
# lead. Windows with base k lie on the bottom for k a multiple of 4 and on the
# top otherwise. An odd total ends with a window that joins only the
# secondary, and the primary's outermost ring leaves that side under it.
proc domlay::coil::plan {w s rings} {
    set windows {}
    for {set k 0} {$k + 3 < $rings} {incr k 2} {
        lappend windows [list $k [expr {$k % 4 ? "top" : "bottom"}] 1]
    }
    if {$rings % 2} {
        set k [expr {$rings - 3}]
        lappend windows [list $k [expr {$k % 4 ? "top" : "bottom"}] 0]
    }
    set ends [dict create]
    for {set j 0} {$j < $rings} {incr j} {
        dict set ends $j bottom {lead}
        dict set ends $j top {lead}
    }
    dict set ends 0 top {closed}
    dict set ends 1 top {closed}
    set shape [dict create]
    foreach full {0 1} {
        dict set shape $full [window $w $s $full]
    }
    set placed {}
    foreach entry $windows {
        lassign $entry k side full
        lassign [dict get $shape $full] phi landing
        set members [expr {$full ? 4 : 3}]
        for {set j 0} {$j < $members} {incr j} {
            if {!$full && $j == 1} {
                continue
            }
            dict set ends [expr {$k + $j}] $side [list landing [lindex $landing $j]]
        }
        lappend placed [list $k $side $full $phi $landing]
    }
    set underpass [underpass_space $w]
    if {$rings % 2} {
        # the primary's outermost ring, on the side of the last window
        lassign [lindex $placed end] k side full phi landing
        set q [expr {max([lindex $landing 1], [lindex $landing 2] + [land] + $underpass)}]
        dict set ends [expr {$rings - 2}] $side [list underpass $q]
        set g [expr {($s + 1) / 2}]
        foreach side {bottom top} {
            if {[lindex [dict get $ends [expr {$rings - 1}] $side] 0] eq "lead"} {
                dict set ends [expr {$rings - 1}] $side [list lead $g]
            }
        }
    } else {
        set h [expr {($s + 1) / 2}]
        set g [expr {$h + $w + $s}]
        foreach side {bottom top} {
            if {[lindex [dict get $ends [expr {$rings - 2}] $side] 0] eq "lead"} {
                dict set ends [expr {$rings - 2}] $side [list lead $h]
                dict set ends [expr {$rings - 1}] $side [list lead $g]
            }
        }
    }
    dict for {j sides} $ends {
        dict for {side end} $sides {
            if {[llength $end] < 2 && $end ne "closed"} {
                error "domlay::coil: ring $j has no end on the $side side"
            }
        }
    }
    return [list $placed $ends]
}

proc domlay::coil::underpass_space {w} {
    if {$w >= [domlay::steps coil.underpass_wide_width]} {
        return [domlay::steps coil.underpass_wide_space]
    }
    return [domlay::steps coil.underpass_space]
}

# A landing pad is as long as its via needs, and a lead as wide as the wire.
proc domlay::coil::land {} {
    return [expr {[domlay::steps coil.via_size] + 2 * [domlay::steps coil.via_enclosure]}]
}

# The extent that each end needs on the inner edge of its side, which must
# not pass the inner corner of that side.
proc domlay::coil::reach {end w} {
    lassign $end kind x
    switch -- $kind {
        closed {return 0}
        landing {return [expr {$x + [land]}]}
        default {return [expr {$x + $w}]}
    }
}

proc domlay::coil::fits {a0 w s rings ends} {
    lassign [offsets $a0 $w $s $rings] inner outer
    for {set j 0} {$j < $rings} {incr j} {
        set a [expr {$a0 + $j * ($w + $s)}]
        foreach side {bottom top} {
            if {[reach [dict get $ends $j $side] $w] > [lindex $inner $j] - $a} {
                return 0
            }
        }
    }
    return 1
}

# The smallest opening, in steps, found by bisection on the half opening.
proc domlay::coil::least_opening {w s rings} {
    lassign [plan $w $s $rings] placed ends
    set low 1
    set high [expr {64 * ($w + $s) * $rings}]
    if {![fits $high $w $s $rings $ends]} {
        error "domlay::coil: no opening up to [domlay::format_um [expr {2 * $high}]] um fits"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[fits $middle $w $s $rings $ends]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {2 * $high}]
}

proc domlay::coil::global {side points} {
    set result {}
    foreach {x u} $points {
        lappend result $x [expr {$side eq "bottom" ? -$u : $u}]
    }
    return $result
}

proc domlay::coil::mirror {points} {
    set result {}
    foreach {x y} $points {
        lappend result [expr {-$x}] $y
    }
    return $result
}

proc domlay::coil::box {side x1 u1 x2 u2} {
    return [lrange [domlay::geometry::rect {} {*}[global $side [list $x1 $u1 $x2 $u2]]] 1 end]
}

proc domlay::coil::mirror_box {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# the x where the centre line of the right half of a ring stops on a side
proc domlay::coil::stop {end w} {
    lassign $end kind x
    switch -- $kind {
        closed {return 0}
        landing {return [expr {$x + [land] / 2.0}]}
        default {return [expr {$x + $w / 2.0}]}
    }
}

# A winding's first port is the lead from which its current circulates
# counterclockwise: the left lead on the top side, the right one on the
# bottom. The T-coil joins the second port of A to the first of B.
proc domlay::coil::first {side} {
    return [expr {$side eq "top" ? "left" : "right"}]
}

proc domlay::coil::joined {mode name side} {
    if {$mode ne "tcoil"} {
        return ""
    }
    set first [first $side]
    if {$name eq "B"} {
        return $first
    }
    return [expr {$first eq "left" ? "right" : "left"}]
}

proc domlay::coil::polygon {layer points} {
    return [list $layer {*}$points]
}

# A landing joins the two coil layers at a ring end: the pad on both layers
# with the via inset by the winding layer's enclosure. Every ring end in a
# window has one, on the strip of the winding layer too, so that the via
# layer is its own mirror image.
proc domlay::coil::pad {box name ring} {
    upvar 1 state state
    set enclosure [domlay::steps coil.via_enclosure]
    lassign $box x1 y1 x2 y2
    set cut [list [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] \
                 [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]]
    # Magic centres the cuts in a via area and rounds an odd margin to the
    # left, so a cut area of odd width loses its step away from the axis.
    if {([lindex $cut 2] - [lindex $cut 0]) % 2} {
        if {$x1 >= 0} {
            lset cut 2 [expr {[lindex $cut 2] - 1}]
        } elseif {$x2 <= 0} {
            lset cut 0 [expr {[lindex $cut 0] + 1}]
        }
    }
    dict lappend state rectangles [list [domlay::rule coil.winding_layer] {*}$box] \
        [list [domlay::rule coil.underpass_layer] {*}$box] [list [domlay::rule coil.via_layer] {*}$cut]
    dict lappend state vias [dict create box $box cut $cut winding $name ring $ring]
}

# the sizes that every step of the drawing shares, in grid steps
proc domlay::coil::plan_of {parameters} {
    set parameters [check $parameters]
    dict with parameters {}
    set w [domlay::snap $w]
    set s [domlay::snap $s]
    set a0 [domlay::snap [expr {$din / 2.0}]]
    set rings [expr {$np + $ns}]
    set pitch [expr {$w + $s}]
    lassign [plan $w $s $rings] placed ends
    lassign [offsets $a0 $w $s $rings] inner outer
    set outermost [expr {$a0 + ($rings - 1) * $pitch + $w}]
    set bar [expr {$outermost + $s}]
    set names [dict create P A S B]
    set landing [expr {$bar + $w + max($s, [underpass_space $w])}]
    if {$mode eq "transformer"} {
        set names [dict create P P S S]
        set landing [expr {$outermost + $s}]
    }
    set leadend [expr {$landing + [land] + 2 * $w}]
    return [dict create mode $mode w $w s $s a0 $a0 rings $rings pitch $pitch placed $placed ends $ends \
                inner $inner outer $outer outermost $outermost names $names landing $landing leadend $leadend \
                bar $bar winding [domlay::rule coil.winding_layer] under [domlay::rule coil.underpass_layer]]
}

# the winding of a ring: the secondary holds the outermost
proc domlay::coil::winding_of {plan ring} {
    return [dict get $plan names [expr {([dict get $plan rings] - 1 - $ring) % 2 ? "P" : "S"}]]
}

proc domlay::coil::geometry {parameters} {
    set plan [plan_of $parameters]
    set state [dict create polygons {} rectangles {} paths {} vias {} markers {} polar {} windows {} \
                   asymmetric {} links {} reach {} bars {} ports {}]
    for {set j 0} {$j < [dict get $plan rings]} {incr j} {
        ring $plan $j
        ring_leads $plan $j
        ring_paths $plan $j
        ring_markers $plan $j
    }
    foreach entry [dict get $plan placed] {
        window_strips $plan $entry
        window_pads $plan $entry
        if {![lindex $entry 2]} {
            underpass_lead $plan $entry
        }
        window_gaps $plan $entry
    }
    ports $plan
    if {[dict get $plan mode] eq "tcoil"} {
        tcoil_bar $plan
    }
    dict set state inductor {}
    if {[domlay::rule coil.recognition] eq "inductor"} {
        dict set state markers {}
        dict set state polar {}
        inductor $plan
    }
    set result [dict create]
    foreach key {polygons rectangles paths vias markers polar windows asymmetric links ports inductor} {
        dict set result $key [dict get $state $key]
    }
    foreach key {placed ends leadend mode rings} {
        dict set result $key [dict get $plan $key]
    }
    return $result
}

# the sides of a ring and the x of its ends, with u the distance from the centre
proc domlay::coil::ring_sides {plan j} {
    dict with plan {}
    set a [expr {$a0 + $j * $pitch}]
    set eb [dict get $ends $j bottom]
    set et [dict get $ends $j top]
    return [list $a [expr {$a + $w}] [lindex $inner $j] [lindex $outer $j] $eb $et]
}

proc domlay::coil::ring {plan j} {
    upvar 1 state state
    lassign [ring_sides $plan $j] a b di do eb et
    set xb [lindex $eb 1]
    set xt [expr {$et eq "closed" ? 0 : [lindex $et 1]}]
    set right [list $xb [expr {-$b}] [expr {$do - $b}] [expr {-$b}] $b [expr {-($do - $b)}] \
                   $b [expr {$do - $b}] [expr {$do - $b}] $b $xt $b \
                   $xt $a [expr {$di - $a}] $a $a [expr {$di - $a}] \
                   $a [expr {-($di - $a)}] [expr {$di - $a}] [expr {-$a}] $xb [expr {-$a}]]
    set winding [dict get $plan winding]
    dict lappend state polygons [polygon $winding $right] [polygon $winding [mirror $right]]
}

# Every port lead goes down to the underpass beyond the outermost ring, so
# that every port but the centre tap is on the underpass. The T-coil's joined
# leads end on the bar.
proc domlay::coil::ring_leads {plan j} {
    upvar 1 state state
    dict with plan {}
    lassign [ring_sides $plan $j] a b di do eb et
    set name [winding_of $plan $j]
    foreach side {bottom top} end [list $eb $et] {
        lassign $end kind x
        if {$kind ne "lead"} {
            continue
        }
        set joined [joined $mode $name $side]
        foreach half {right left} {
            set top [expr {$landing + [land]}]
            set reach [expr {$landing + [land] / 2.0}]
            if {$half eq $joined} {
                set top [expr {$bar + $w}]
                set reach [expr {$bar + $w / 2.0}]
            }
            set lead [box $side $x $a [expr {$x + $w}] $top]
            if {$half eq "left"} {
                set lead [mirror_box $lead]
            }
            dict lappend state rectangles [list $winding {*}$lead]
            dict set state reach $j.$side.$half $reach
            if {$half ne $joined} {
                lead_tail $plan $j $side $half $x $reach
            }
        }
    }
}

# a port lead's landing and its underpass on to the port
proc domlay::coil::lead_tail {plan j side half x reach} {
    upvar 1 state state
    dict with plan {}
    set via [box $side $x $landing [expr {$x + $w}] [expr {$landing + [land]}]]
    set tail [box $side $x $landing [expr {$x + $w}] $leadend]
    set centre [global $side [list [expr {$x + $w / 2.0}] $reach [expr {$x + $w / 2.0}] $leadend]]
    if {$half eq "left"} {
        set via [mirror_box $via]
        set tail [mirror_box $tail]
        set centre [mirror $centre]
    }
    pad $via [winding_of $plan $j] $j
    dict lappend state rectangles [list $under {*}$tail]
    dict set state paths ring$j.$half.tail [dict create layer underpass winding [winding_of $plan $j] ring $j \
                                                 points $centre widths [list $w] kinds {straight}]
}

# the centre line of each half, with its leads
proc domlay::coil::ring_paths {plan j} {
    upvar 1 state state
    set w [dict get $plan w]
    lassign [ring_sides $plan $j] a b di do eb et
    set r [expr {$a + $w / 2.0}]
    set dc [expr {($di + $do) / 2.0}]
    set centre [list [stop $eb $w] [expr {-$r}] [expr {$dc - $r}] [expr {-$r}] $r [expr {-($dc - $r)}] \
                    $r [expr {$dc - $r}] [expr {$dc - $r}] $r [stop $et $w] $r]
    set widths [list $w [expr {$do - $di}] $w [expr {$do - $di}] $w]
    set kinds {straight diagonal straight diagonal straight}
    foreach half {right left} {
        set points $centre
        if {$half eq "left"} {
            set points [mirror $centre]
        }
        set pathwidths $widths
        set pathkinds $kinds
        foreach side {bottom top} end [list $eb $et] {
            if {[lindex $end 0] ne "lead"} {
                continue
            }
            set u [dict get $state reach $j.$side.$half]
            set x [lindex $points [expr {$side eq "bottom" ? 0 : "end-1"}]]
            set y [expr {$side eq "bottom" ? -$u : $u}]
            if {$side eq "bottom"} {
                set points [linsert $points 0 $x $y]
                set pathwidths [linsert $pathwidths 0 $w]
                set pathkinds [linsert $pathkinds 0 straight]
            } else {
                lappend points $x $y
                lappend pathwidths $w
                lappend pathkinds straight
            }
        }
        dict set state paths ring$j.$half [dict create layer winding winding [winding_of $plan $j] ring $j \
                                                points $points widths $pathwidths kinds $pathkinds]
    }
    if {$et eq "closed"} {
        dict set state links $j.top.right [list closed $j.top.left]
        dict set state links $j.top.left [list closed $j.top.right]
    }
}

# resistor markers on the straight sides
proc domlay::coil::ring_markers {plan j} {
    upvar 1 state state
    set w [dict get $plan w]
    lassign [ring_sides $plan $j] a b di do eb et
    set corner [expr {$di - $a}]
    foreach side {bottom top} end [list $eb $et] {
        if {$end eq "closed"} {
            if {2 * $corner >= $w} {
                dict set state markers $j.$side.closed [box $side [expr {-$corner}] $a $corner $b]
            }
            continue
        }
        set from [reach $end $w]
        if {$corner - $from >= $w} {
            set marker [box $side $from $a $corner $b]
            dict set state markers $j.$side.right $marker
            dict set state markers $j.$side.left [mirror_box $marker]
        }
    }
    if {2 * $corner >= $w} {
        dict set state markers $j.side.right [list $a [expr {-$corner}] $b $corner]
        dict set state markers $j.side.left [list [expr {-$b}] [expr {-$corner}] [expr {-$a}] $corner]
    }
}

# the inner edge, outer edge and centre of the four rings from k on
proc domlay::coil::band {plan k} {
    dict with plan {}
    set band {}
    for {set j $k} {$j < $k + 4} {incr j} {
        set a [expr {$a0 + $j * $pitch}]
        lappend band [list $a [expr {$a + $w}] [expr {$a + $w / 2.0}]]
    }
    return $band
}

# the strip on the winding layer and its mirror image on the underpass
proc domlay::coil::window_strips {plan entry} {
    upvar 1 state state
    dict with plan {}
    lassign $entry k side full phi landing
    set land [land]
    set dw [diagonal $w]
    set ds [diagonal $s]
    set band [band $plan $k]
    set alow [expr {[lindex $band 0 0] + $phi}]
    set strips [list A $alow [expr {$alow + $dw}] 0 2]
    if {$full} {
        set blow [expr {$alow + $dw + $ds}]
        lappend strips B $blow [expr {$blow + $dw}] 1 3
    }
    foreach {strip low high from to} $strips {
        lassign [lindex $band $from] af bf rf
        lassign [lindex $band $to] at bt rt
        set xr [expr {[lindex $landing $from] + $land}]
        set xl [expr {-([lindex $landing $to] + $land)}]
        set outline [global $side [list $xr $af [expr {$low - $af}] $af [expr {$low - $at}] $at $xl $at \
                                       $xl $bt [expr {$high - $bt}] $bt [expr {$high - $bf}] $bf $xr $bf]]
        dict lappend state polygons [polygon $winding $outline] [polygon $under [mirror $outline]]
        set middle [expr {($low + $high) / 2.0}]
        set centre [global $side [list [expr {[lindex $landing $from] + $land / 2.0}] $rf \
                                      [expr {$middle - $rf}] $rf [expr {$middle - $rt}] $rt \
                                      [expr {-([lindex $landing $to] + $land / 2.0)}] $rt]]
        set ring [expr {$k + $from}]
        set key window$k.$strip
        foreach layer {winding underpass} half {right left} other {left right} {
            set points [expr {$layer eq "winding" ? $centre : [mirror $centre]}]
            dict set state paths $key.$layer [dict create layer $layer winding [winding_of $plan $ring] ring "" \
                                                  points $points widths [list $w $dw $w] \
                                                  kinds {straight diagonal straight}]
            dict set state links $ring.$side.$half [list path $key.$layer [expr {$k + $to}].$side.$other 1]
            dict set state links [expr {$k + $to}].$side.$other [list path $key.$layer $ring.$side.$half 0]
        }
    }
}

proc domlay::coil::window_pads {plan entry} {
    upvar 1 state state
    lassign $entry k side full phi landing
    set band [band $plan $k]
    set land [land]
    set members [expr {$full ? {0 1 2 3} : {0 2}}]
    foreach j $members {
        lassign [lindex $band $j] a b
        set x [lindex $landing $j]
        set ring [expr {$k + $j}]
        set right [box $side $x $a [expr {$x + $land}] $b]
        pad $right [winding_of $plan $ring] $ring
        pad [mirror_box $right] [winding_of $plan $ring] $ring
        dict lappend state windows [box $side [expr {-($x + $land)}] $a [expr {$x + $land}] $b]
    }
}

# the primary's outermost ring leaves under the last ring
proc domlay::coil::underpass_lead {plan entry} {
    upvar 1 state state
    dict with plan {}
    lassign $entry k side full phi landing
    set ring [expr {$k + 1}]
    lassign [lindex [band $plan $k] 1] a b r
    set q [lindex [dict get $ends $ring $side] 1]
    set name [dict get $names P]
    set right [box $side $q $a [expr {$q + $w}] $b]
    pad $right $name $ring
    pad [mirror_box $right] $name $ring
    dict lappend state windows [box $side [expr {-$q}] $a $q $b]
    set lead [box $side $q $a [expr {$q + $w}] $leadend]
    dict lappend state rectangles [list $under {*}$lead] [list $under {*}[mirror_box $lead]]
    set centre [global $side [list [expr {$q + $w / 2.0}] $r [expr {$q + $w / 2.0}] $leadend]]
    foreach half {right left} {
        set points [expr {$half eq "right" ? $centre : [mirror $centre]}]
        dict set state paths ring$ring.$half.lead [dict create layer underpass winding $name ring $ring \
                                                       points $points widths [list $w] kinds {straight}]
    }
}

# the gaps between the bands, short of the primary's leads where the window
# joins only the secondary
proc domlay::coil::window_gaps {plan entry} {
    upvar 1 state state
    lassign $entry k side full phi landing
    set band [band $plan $k]
    set land [land]
    for {set j 0} {$j < ($full ? 3 : 2)} {incr j} {
        if {$full} {
            set x [expr {max([lindex $landing $j], [lindex $landing [expr {$j + 1}]]) + $land}]
        } else {
            set x [lindex [dict get $plan ends [expr {$k + 1}] $side] 1]
        }
        dict lappend state windows [box $side [expr {-$x}] [lindex $band $j 1] $x [lindex $band [expr {$j + 1}] 0]]
    }
}

# Each winding of a transformer is a chain of equal resistors that reads the
# same from both ends. A section of the underpass at its first port, one
# square long and marked as a resistor of the underpass metal, lets LVS tell
# the two ends apart. The metal of both ends stays the same.
proc domlay::coil::ports {plan} {
    upvar 1 state state
    dict with plan {}
    for {set j [expr {$rings - 2}]} {$j < $rings} {incr j} {
        set name [winding_of $plan $j]
        foreach side {bottom top} {
            lassign [dict get $ends $j $side] kind x
            if {$kind ni {lead underpass}} {
                continue
            }
            set joined [joined $mode $name $side]
            foreach half {right left} {
                set number [expr {$half eq [first $side] ? 1 : 2}]
                dict set state links $j.$side.$half [list port $name$number]
                if {$half eq $joined} {
                    dict set state bars $name $half [list $side $x]
                    continue
                }
                set port [box $side $x [expr {$leadend - $w}] [expr {$x + $w}] $leadend]
                set polar [box $side $x [expr {$leadend - 2 * $w}] [expr {$x + $w}] [expr {$leadend - $w}]]
                if {$half eq "left"} {
                    set port [mirror_box $port]
                    set polar [mirror_box $polar]
                }
                if {$mode eq "transformer" && $number == 1} {
                    dict set state polar $j.$side.$half $polar
                }
                set text $name$number
                if {$mode eq "tcoil"} {
                    set text $name
                }
                dict lappend state ports [list $text underpass $port]
            }
        }
    }
}

# The T-coil's bar joins A's joined lead to B's on the underpass, and the
# centre tap leaves the bar at A's end, on the underpass up to a landing
# beside those of A and B and on the winding layer to its port. Each half
# thus passes one via at the bar, and the bar's length adds to B's half.
proc domlay::coil::tcoil_bar {plan} {
    upvar 1 state state
    dict with plan {}
    lassign [dict get $state bars A] ahalf ajoint
    lassign [dict get $state bars B] - bjoint
    lassign $ajoint side x
    lassign $bjoint - xb
    set sign [expr {$ahalf eq "right" ? 1 : -1}]
    set ax1 [expr {min($sign * $x, $sign * ($x + $w))}]
    set ax2 [expr {$ax1 + $w}]
    set bx1 [expr {min(-$sign * $xb, -$sign * ($xb + $w))}]
    set bx2 [expr {$bx1 + $w}]
    pad [box $side $ax1 $bar $ax2 [expr {$bar + $w}]] A [expr {$rings - 2}]
    pad [box $side $bx1 $bar $bx2 [expr {$bar + $w}]] B [expr {$rings - 1}]
    dict lappend state rectangles [list $under {*}[box $side [expr {min($ax1, $bx1)}] $bar \
                                                     [expr {max($ax2, $bx2)}] [expr {$bar + $w}]]] \
        [list $under {*}[box $side $ax1 $bar $ax2 [expr {$landing + [land]}]]] \
        [list $winding {*}[box $side $ax1 $landing $ax2 $leadend]]
    pad [box $side $ax1 $landing $ax2 [expr {$landing + [land]}]] CT null
    set u [expr {$bar + $w / 2.0}]
    set up [expr {$landing + [land] / 2.0}]
    set ajoin [expr {($ax1 + $ax2) / 2.0}]
    set bjoin [expr {($bx1 + $bx2) / 2.0}]
    dict set state paths bar.B [dict create layer underpass winding B ring "" \
                                    points [global $side [list $ajoin $u $bjoin $u]] widths [list $w] \
                                    kinds {straight}]
    dict set state paths lead.CT [dict create layer underpass winding CT ring "" \
                                      points [global $side [list $ajoin $u $ajoin $up]] \
                                      widths [list $w] kinds {straight}]
    dict set state paths lead.CT.tail [dict create layer winding winding CT ring "" \
                                           points [global $side [list $ajoin $up $ajoin $leadend]] \
                                           widths [list $w] kinds {straight}]
    dict lappend state ports [list CT winding [box $side $ax1 [expr {$leadend - $w}] $ax2 $leadend]]
    set extent [expr {max(abs($ax1), abs($ax2), abs($bx1), abs($bx2))}]
    dict lappend state asymmetric [box $side [expr {-$extent}] $bar $extent $leadend]
}

# Where the table asks for an inductor, the coil lies under one inductor
# marker, which ends one wire width short of the port on each lead, with the
# deck's pins in the last square inside it. The deck sorts a device's
# terminals by x, and takes its first and last pins on the underpass and the
# middle one on the winding layer, as the T-coil's leads lie. A transformer
# gets the marker alone, as no device of the kit has four terminals.
proc domlay::coil::inductor {plan} {
    upvar 1 state state
    dict with plan {}
    set edge [expr {$leadend - $w}]
    set reach [dict create bottom [expr {$outermost + $s}] top [expr {$outermost + $s}]]
    set pins {}
    foreach port [dict get $state ports] {
        lassign $port name layer box
        lassign $box x1 y1 x2 y2
        set side [expr {$y1 < 0 ? "bottom" : "top"}]
        dict set reach $side $edge
        set shift [expr {$side eq "top" ? -$w : $w}]
        lappend pins [list $name $layer [list $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]]]
    }
    set x [expr {$outermost + $s}]
    set marker [list [expr {-$x}] [expr {-[dict get $reach bottom]}] $x [dict get $reach top]]
    set device ""
    if {$mode eq "tcoil"} {
        set device [domlay::rule coil.inductor]
        set pins [lsort -integer -index {2 0} $pins]
        set named {}
        foreach pin $pins name {LA LC LB} {
            lassign $pin port layer box
            if {$layer ne [expr {$name eq "LC" ? "winding" : "underpass"}]} {
                error "domlay::coil: the T-coil's port $port lies where the deck wants its $name pin, on the\
                       other layer"
            }
            lappend named [list $name $port $layer $box]
        }
        set pins $named
    } else {
        set pins {}
    }
    dict set state inductor [dict create marker $marker device $device pins $pins]
}

# The deck measures w and s as the least width and space of the winding
# layer under the marker and nr_r as its number of pieces. It takes d as the
# width of the coil across the side opposite the pins, less 2 (nr_r - 1) s
# and 2 nr_r w, which the trial of the scheme found equal to D_in wherever
# nr_r is the number of rings.
proc domlay::coil::inductor_values {plan} {
    dict with plan {}
    set pieces [winding_pieces $plan]
    set diameter [expr {2 * $outermost - 2 * ($pieces - 1) * $s - 2 * $pieces * $w}]
    return [dict create w $w s $s d [expr {max($diameter, 0)}] nr_r $pieces]
}

# The pieces of the winding layer under the marker: the halves of each ring,
# one where a side is closed, joined by the winding layer's window strips
# and by each lead, which stays with its half, and the T-coil's centre tap
# above its landing.
proc domlay::coil::winding_pieces {plan} {
    dict with plan {}
    set parent [dict create]
    for {set j 0} {$j < $rings} {incr j} {
        foreach half {right left} {
            dict set parent $j.$half $j.$half
        }
    }
    set root {{parent node} {
        while {[dict get $parent $node] ne $node} {
            set node [dict get $parent $node]
        }
        return $node
    }}
    set joins {}
    for {set j 0} {$j < $rings} {incr j} {
        if {[dict get $ends $j top] eq "closed" || [dict get $ends $j bottom] eq "closed"} {
            lappend joins [list $j.right $j.left]
        }
    }
    foreach entry $placed {
        lassign $entry k side full
        lappend joins [list $k.right [expr {$k + 2}].left]
        if {$full} {
            lappend joins [list [expr {$k + 1}].right [expr {$k + 3}].left]
        }
    }
    foreach pair $joins {
        lassign $pair a b
        dict set parent [apply $root $parent $a] [apply $root $parent $b]
    }
    set roots {}
    dict for {node -} $parent {
        lappend roots [apply $root $parent $node]
    }
    return [expr {[llength [lsort -unique $roots]] + ($mode eq "tcoil")}]
}

# The pieces of each winding in the order that its current takes from the
# first port to the second: paths with their sense, and resistor markers.
# The T-coil's CT lead is an entry of its own and carries no marker.
proc domlay::coil::walk {geometry} {
    set links [dict get $geometry links]
    set ends [dict get $geometry ends]
    set markers [dict get $geometry markers]
    set polar [dict get $geometry polar]
    set paths [dict get $geometry paths]
    set starts [dict create]
    dict for {terminal link} $links {
        if {[lindex $link 0] eq "port" && [string index [lindex $link 1] end] eq "1"} {
            dict set starts [string range [lindex $link 1] 0 end-1] $terminal
        }
    }
    set order [dict create]
    foreach name [lsort [dict keys $starts]] {
        lassign [split [dict get $starts $name] .] j side half
        set steps {}
        if {[dict exists $paths ring$j.$half.tail]} {
            lappend steps [list path ring$j.$half.tail 0]
        }
        if {[lindex [dict get $ends $j $side] 0] eq "underpass"} {
            lappend steps [list path ring$j.$half.lead 0]
        }
        if {[dict exists $polar $j.$side.$half]} {
            lappend steps [list polar $j.$side.$half]
        }
        while 1 {
            set exit [expr {$side eq "bottom" ? "top" : "bottom"}]
            lappend steps [list path ring$j.$half [expr {$side eq "bottom"}]]
            foreach key [list $j.$side.$half $j.side.$half $j.$exit.$half] {
                if {[dict exists $markers $key]} {
                    lappend steps [list marker $key]
                }
            }
            set link [dict get $links $j.$exit.$half]
            lassign $link kind
            if {$kind eq "port"} {
                break
            }
            if {$kind eq "closed"} {
                if {[dict exists $markers $j.$exit.closed]} {
                    lappend steps [list marker $j.$exit.closed]
                }
                lassign [split [lindex $link 1] .] j side half
                continue
            }
            lassign $link - path next forward
            lappend steps [list path $path $forward]
            lassign [split $next .] j side half
        }
        if {[lindex [dict get $ends $j $exit] 0] eq "underpass"} {
            lappend steps [list path ring$j.$half.lead 1]
        }
        if {[dict exists $paths ring$j.$half.tail]} {
            lappend steps [list path ring$j.$half.tail 1]
        }
        dict set order $name $steps
    }
    if {[dict exists $paths bar.B]} {
        dict set order B [linsert [dict get $order B] 0 [list path bar.B 1]]
        dict set order CT [list [list path lead.CT 1] [list path lead.CT.tail 1]]
    }
    return $order
}

# the layout as painted: polygons first, then rectangles, vias and markers
proc domlay::coil::drawing {geometry} {
    set via [domlay::rule coil.via_layer]
    set shapes {}
    set cuts {}
    foreach rectangle [dict get $geometry rectangles] {
        if {[lindex $rectangle 0] eq $via} {
            lappend cuts $rectangle
        } else {
            lappend shapes $rectangle
        }
    }
    lappend shapes {*}$cuts
    set marker [domlay::rule coil.marker_layer]
    dict for {key box} [dict get $geometry markers] {
        lappend shapes [list $marker {*}$box]
    }
    set marker [domlay::rule coil.port_marker_layer]
    dict for {key box} [dict get $geometry polar] {
        lappend shapes [list $marker {*}$box]
    }
    set labels {}
    foreach port [dict get $geometry ports] {
        lassign $port text layer box
        lappend labels [list $text [domlay::rule coil.${layer}_layer] {*}$box]
    }
    set ports [expr {[dict get $geometry mode] eq "tcoil" ? {A B CT} : {P1 P2 S1 S2}}]
    return [dict create polygons [dict get $geometry polygons] shapes $shapes labels $labels ports $ports]
}

proc domlay::coil::draw {name parameters} {
    domlay::paint::cell $name [drawing [geometry $parameters]]
}

proc domlay::coil::marker_size {box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {$x2 - $x1}]
    set dy [expr {$y2 - $y1}]
    return [list [expr {min($dx, $dy)}] [expr {max($dx, $dy)}]]
}

# the marked pieces of a winding's steps, each as its box, model and layer
proc domlay::coil::resistors {geometry steps} {
    set result {}
    foreach step $steps {
        lassign $step kind key
        switch -- $kind {
            marker {
                lappend result [list [dict get $geometry markers $key] [domlay::rule coil.resistor] winding]
            }
            polar {
                lappend result [list [dict get $geometry polar $key] [domlay::rule coil.port_resistor] underpass]
            }
        }
    }
    return $result
}

# The T-coil is the kit's inductor3 with the values that the deck measures,
# its terminals in the order of its pins along x and then the substrate under
# the marker. Each winding of a transformer is written as the kit's
# two-terminal inductor with its drawn values, which the deck can't extract.
proc domlay::coil::inductor_lines {parameters geometry} {
    set plan [plan_of $parameters]
    set inductor [dict get $geometry inductor]
    set um [list apply {{steps} {return [domlay::format_um $steps]u}}]
    if {[dict get $plan mode] eq "tcoil"} {
        set values [inductor_values $plan]
        set nodes [lmap pin [dict get $inductor pins] {lindex $pin 1}]
        return [list "L1 [join $nodes] sub [dict get $inductor device] w=[{*}$um [dict get $values w]]\
                      s=[{*}$um [dict get $values s]] d=[{*}$um [dict get $values d]] nr_r=[dict get $values nr_r]"]
    }
    set parameters [dict merge [defaults] $parameters]
    set lines {}
    foreach winding {P S} turns [list [dict get $parameters np] [dict get $parameters ns]] index {1 2} {
        lappend lines "L$index ${winding}1 ${winding}2 sub [domlay::rule coil.winding_device]\
                       w=[{*}$um [dict get $plan w]] s=[{*}$um [dict get $plan s]]\
                       d=[{*}$um [expr {2 * [dict get $plan a0]}]] nr_r=$turns"
    }
    return $lines
}

# One metal resistor for each marked piece, chained in the order of the
# current. The T-coil's chain passes CT between its halves.
proc domlay::coil::netlist {name parameters} {
    set geometry [geometry $parameters]
    set tcoil [expr {[dict get $geometry mode] eq "tcoil"}]
    set ports [expr {$tcoil ? {A B CT} : {P1 P2 S1 S2}}]
    set lines [list ".subckt $name [join $ports]"]
    if {[domlay::rule coil.recognition] eq "inductor"} {
        lappend lines {*}[inductor_lines $parameters $geometry]
        lappend lines ".ends $name"
        return [join $lines \n]\n
    }
    set index 0
    dict for {winding steps} [walk $geometry] {
        set node [expr {$tcoil ? ($winding eq "A" ? "A" : "CT") : "${winding}1"}]
        set last [expr {$tcoil ? ($winding eq "A" ? "CT" : "B") : "${winding}2"}]
        set pieces [resistors $geometry $steps]
        set count 0
        foreach piece $pieces {
            lassign $piece box model
            incr index
            incr count
            set next [expr {$count == [llength $pieces] ? $last : "${winding}_$count"}]
            lassign [marker_size $box] w l
            lappend lines "R$index $node $next $model w=[domlay::format_um $w] l=[domlay::format_um $l]"
            set node $next
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

proc domlay::coil::nm {value} {
    set nm [expr {$value * [domlay::rule grid.nm]}]
    if {$nm == round($nm)} {
        return [expr {int(round($nm))}]
    }
    return [format %.1f $nm]
}

proc domlay::coil::json_list {values} {
    return "\[[join $values {, }]\]"
}

proc domlay::coil::json_box {box} {
    return [json_list [lmap value $box {nm $value}]]
}

proc domlay::coil::json_layer {layer} {
    lassign [split [domlay::rule coil.${layer}_gds] /] number type
    set text "\"gds\": \[$number, $type\]"
    if {[domlay::has_rule coil.${layer}_layer]} {
        set text "\"magic\": \"[domlay::rule coil.${layer}_layer]\", $text"
    }
    if {$layer in {winding underpass inductor_pin}} {
        lassign [split [domlay::rule coil.${layer}_label_gds] /] number type
        append text ", \"label\": \[$number, $type\]"
    }
    return "\{$text\}"
}

# The geometry record: every centre-line segment in the order of its
# winding's current, from the first port to the second, with every via,
# port, resistor marker, crossing window and the T-coil's asymmetric region.
proc domlay::coil::record {name parameters} {
    set geometry [geometry $parameters]
    set parameters [dict merge [defaults] $parameters]
    set paths [dict get $geometry paths]
    set grid [domlay::rule grid.nm]
    set segments {}
    set resistors {}
    set index 0
    dict for {winding steps} [walk $geometry] {
        foreach step $steps {
            if {[lindex $step 0] ne "path"} {
                incr index
                lassign [lindex [resistors $geometry [list $step]] 0] box model layer
                lassign [marker_size $box] w l
                lappend resistors "{\"name\": \"R$index\", \"winding\": \"$winding\", \"layer\": \"$layer\",\
                                   \"box\": [json_box $box], \"w_nm\": [nm $w], \"l_nm\": [nm $l]}"
                continue
            }
            lassign $step - key forward
            set path [dict get $paths $key]
            set points [dict get $path points]
            set widths [dict get $path widths]
            set kinds [dict get $path kinds]
            set pairs {}
            foreach {x y} $points {
                lappend pairs [list $x $y]
            }
            set count [llength $widths]
            for {set i 0} {$i < $count} {incr i} {
                set k [expr {$forward ? $i : $count - 1 - $i}]
                set start [lindex $pairs [expr {$forward ? $k : $k + 1}]]
                set end [lindex $pairs [expr {$forward ? $k + 1 : $k}]]
                set width [lindex $widths $k]
                set kind [lindex $kinds $k]
                set widthnm [expr {$kind eq "diagonal" ? [format %.3f [expr {$width * $grid / sqrt(2.0)}]] : [nm $width]}]
                set ring [dict get $path ring]
                lappend segments "{\"winding\": \"[dict get $path winding]\", \"path\": \"$key\",\
                                  \"ring\": [expr {$ring eq {} ? {null} : $ring}],\
                                  \"layer\": \"[dict get $path layer]\", \"kind\": \"$kind\",\
                                  \"start\": [json_list [lmap value $start {nm $value}]],\
                                  \"end\": [json_list [lmap value $end {nm $value}]], \"width_nm\": $widthnm}"
            }
        }
    }
    set vias [lmap via [dict get $geometry vias] {
        format {{"winding": "%s", "ring": %s, "pad": %s, "cut": %s}} [dict get $via winding] \
            [dict get $via ring] [json_box [dict get $via box]] [json_box [dict get $via cut]]
    }]
    set ports [lmap port [dict get $geometry ports] {
        lassign $port text layer box
        format {{"name": "%s", "layer": "%s", "box": %s}} $text $layer [json_box $box]
    }]
    set inductor null
    set layers "\"winding\": [json_layer winding], \"underpass\": [json_layer underpass],\
                \"via\": [json_layer via], \"marker\": [json_layer marker], \"port_marker\": [json_layer port_marker]"
    if {[dict get $geometry inductor] ne ""} {
        set pins [lmap pin [dict get $geometry inductor pins] {
            lassign $pin text port layer box
            format {{"name": "%s", "port": "%s", "layer": "%s", "box": %s}} $text $port $layer [json_box $box]
        }]
        set inductor "{\"marker\": [json_box [dict get $geometry inductor marker]],\
                      \"device\": \"[dict get $geometry inductor device]\", \"pins\": [json_list $pins]}"
        append layers ", \"inductor\": [json_layer inductor], \"inductor_pin\": [json_layer inductor_pin],\
                       \"device_text\": [json_layer device_text]"
    }
    set lines [list "\{" \
                   "  \"generator\": \"domlay::coil\"," \
                   "  \"cell\": \"$name\"," \
                   "  \"kit\": \"$domlay::kit\"," \
                   "  \"mode\": \"[dict get $parameters mode]\"," \
                   "  \"np\": [dict get $parameters np], \"ns\": [dict get $parameters ns]," \
                   "  \"w_nm\": [nm [domlay::snap [dict get $parameters w]]],\
                      \"s_nm\": [nm [domlay::snap [dict get $parameters s]]],\
                      \"din_nm\": [nm [expr {2 * [domlay::snap [expr {[dict get $parameters din] / 2.0}]]}]]," \
                   "  \"grid_nm\": $grid," \
                   "  \"axis_x_nm\": 0," \
                   "  \"current\": \"each winding's segments run from its first port to its second, start to end\"," \
                   "  \"layers\": {$layers}," \
                   "  \"segments\": \[\n    [join $segments ",\n    "]\n  \]," \
                   "  \"vias\": \[\n    [join $vias ",\n    "]\n  \]," \
                   "  \"ports\": \[\n    [join $ports ",\n    "]\n  \]," \
                   "  \"resistors\": \[\n    [join $resistors ",\n    "]\n  \]," \
                   "  \"windows\": [json_list [lmap box [dict get $geometry windows] {json_box $box}]]," \
                   "  \"asymmetric\": [json_list [lmap box [dict get $geometry asymmetric] {json_box $box}]]," \
                   "  \"inductor\": $inductor" \
                   "\}"]
    return [join $lines \n]\n
}
