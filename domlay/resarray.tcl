namespace eval domlay::resarray {}

# The unit is a vertical strip of the resistor body between two contacted
# ends. The units of every group share one row, with dummies at its ends.
proc domlay::resarray::defaults {} {
    set model [domlay::rule res.default]
    return [list model $model w [domlay::um [least_width $model]] l 2.0 groups {1 1} connect series \
                dummies 1 track [domlay::um [domlay::steps res.track]] guard [domlay::um [domlay::steps default.guard]]]
}

# the table entry that holds a model
proc domlay::resarray::entry {model} {
    foreach entry [domlay::rule res.entries] {
        if {[domlay::rule res.$entry.name] eq $model} {
            return $entry
        }
    }
    set names [lmap entry [domlay::rule res.entries] {domlay::rule res.$entry.name}]
    error "domlay::resarray: model '$model' is no resistor of the rule table of $domlay::kit\
           (it has [join $names {, }])"
}

proc domlay::resarray::least_width {model} {
    set key res.[entry $model]
    set widths [dict keys [domlay::rule $key.width_models]]
    if {[llength $widths]} {
        return [expr {[lindex [lsort -integer $widths] 0] / [domlay::rule grid.nm]}]
    }
    return [domlay::steps $key.w_min]
}

proc domlay::resarray::check {parameters} {
    set parameters [dict merge [defaults] $parameters]
    dict with parameters {}
    set key res.[entry $model]
    foreach name {w l track} {
        if {![string is double -strict [set $name]]} {
            error "domlay::resarray: $name '[set $name]' is not a number"
        }
    }
    set widths [domlay::rule $key.width_models]
    set nm [expr {[domlay::snap $w] * [domlay::rule grid.nm]}]
    if {[llength $widths]} {
        if {![dict exists $widths $nm]} {
            set choices [join [lmap width [lsort -integer [dict keys $widths]] {expr {$width / 1000.0}}] {, }]
            error "domlay::resarray: w $w um has no model of $model\
                   ([domlay::rulename $key.width_models] on $domlay::kit takes only $choices um)"
        }
    } elseif {$nm < [domlay::rule $key.w_min]} {
        error "domlay::resarray: w $w um is below [expr {[domlay::rule $key.w_min] / 1000.0}] um\
               ([domlay::rulename $key.w_min] on $domlay::kit)"
    }
    if {[domlay::snap $l] * [domlay::rule grid.nm] < [domlay::rule $key.l_min]} {
        error "domlay::resarray: l $l um is below [expr {[domlay::rule $key.l_min] / 1000.0}] um\
               ([domlay::rulename $key.l_min] on $domlay::kit)"
    }
    domlay::mos::check_bus resarray $track track m2
    set least [expr {[domlay::steps via1.size] + 2 * max([domlay::steps via1.m1_enclosure], [domlay::steps via1.m2_enclosure])}]
    if {[domlay::snap $track] < $least} {
        error "domlay::resarray: track $track um is below [domlay::um $least] um, a via1 with its metal enclosure\
               ([domlay::rulename via1.size] and [domlay::rulename via1.m2_enclosure] on $domlay::kit)"
    }
    if {![llength $groups]} {
        error "domlay::resarray: groups '$groups' holds no group"
    }
    foreach count $groups {
        if {![string is integer -strict $count] || $count < 1} {
            error "domlay::resarray: groups '$groups' holds '$count', which is not a whole number of units, at least 1"
        }
    }
    if {[llength $connect] != 1 && [llength $connect] != [llength $groups]} {
        error "domlay::resarray: connect '$connect' has [llength $connect] words for [llength $groups] groups\
               (one word for all, or one for each group)"
    }
    foreach word $connect {
        if {$word ni {series parallel}} {
            error "domlay::resarray: connect '$word' is neither series nor parallel"
        }
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "domlay::resarray: dummies '$dummies' must be a whole number of units, at least 0"
    }
    domlay::guard::check [list type n width $guard]
    return $parameters
}

# The order of the groups along the row. Each group puts half of its units
# on each side of the middle, and the group that lags most in its share of
# the pairs placed so far takes the next place from the outside in. The
# units left over from odd counts take the middle.
proc domlay::resarray::placement {groups} {
    set pairs [lmap count $groups {expr {$count / 2}}]
    set placed [lrepeat [llength $groups] 0]
    set half {}
    set total [tcl::mathop::+ {*}$pairs]
    for {set step 0} {$step < $total} {incr step} {
        set best -1
        foreach count $pairs done $placed index [lsearch -all $pairs *] {
            if {$done >= $count} {
                continue
            }
            set share [expr {($done + 0.5) / $count}]
            if {$best < 0 || $share < $least} {
                set best $index
                set least $share
            }
        }
        lappend half [expr {$best + 1}]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set middle {}
    set index 0
    foreach count $groups {
        incr index
        if {$count % 2} {
            lappend middle $index
        }
    }
    return [concat $half $middle [lreverse $half]]
}

# The units in row order, each as {group top bottom}, with the nets of its
# two ends. A series group runs along the row from its first unit to its
# last, turning at every unit so that each inner node joins two ends on one
# side of the row. A parallel group joins all its units from one side to
# the other. Each group starts on the side where the one before it ended.
proc domlay::resarray::plan {parameters} {
    dict with parameters {}
    set count [llength $groups]
    if {[llength $connect] == 1} {
        set connect [lrepeat $count $connect]
    }
    set order [placement $groups]
    set nodes [list A]
    for {set group 1} {$group < $count} {incr group} {
        lappend nodes T$group
    }
    lappend nodes B
    set ends [lrepeat [llength $order] {}]
    set side top
    for {set group 1} {$group <= $count} {incr group} {
        set start [lindex $nodes [expr {$group - 1}]]
        set end [lindex $nodes $group]
        set places [lsearch -all -exact $order $group]
        if {[lindex $connect [expr {$group - 1}]] eq "parallel"} {
            foreach place $places {
                lset ends $place [expr {$side eq "top" ? [list $start $end] : [list $end $start]}]
            }
            set side [expr {$side eq "top" ? "bottom" : "top"}]
            continue
        }
        set from $start
        set index 0
        foreach place $places {
            incr index
            set to [expr {$index == [llength $places] ? $end : "N${group}_$index"}]
            lset ends $place [expr {$side eq "top" ? [list $from $to] : [list $to $from]}]
            set side [expr {$side eq "top" ? "bottom" : "top"}]
            set from $to
        }
    }
    set units {}
    foreach group [concat [lrepeat $dummies 0] $order [lrepeat $dummies 0]] \
        pair [concat [lrepeat $dummies {SUB SUB}] $ends [lrepeat $dummies {SUB SUB}]] {
        lappend units [list $group {*}$pair]
    }
    return [list $units [concat $nodes SUB]]
}

# the model name of a width
proc domlay::resarray::model_name {model w} {
    set key res.[entry $model]
    set widths [domlay::rule $key.width_models]
    if {[llength $widths]} {
        return [dict get $widths [expr {[domlay::snap $w] * [domlay::rule grid.nm]}]]
    }
    return [domlay::rule $key.model]
}

# One strip with its left edge at x, the body from 0 to its drawn length.
# Returns the shapes and the metal1 pads of the bottom and the top end.
proc domlay::resarray::strip {model x width length} {
    set key res.[entry $model]
    set body [domlay::rule $key.layer]
    set end [domlay::rule $key.end_layer]
    set contact [domlay::rule $key.contact]
    set endlength [domlay::steps $key.end_length]
    set space [domlay::steps $key.contact_space]
    set cut [domlay::steps $key.contact_length]
    set inset [domlay::steps $key.contact_inset]
    set m1 [domlay::rule layer.m1]
    set x2 [expr {$x + $width}]
    set shapes [list [domlay::geometry::rect $body $x 0 $x2 $length] \
                    [domlay::geometry::rect $end $x [expr {-$endlength}] $x2 0] \
                    [domlay::geometry::rect $end $x $length $x2 [expr {$length + $endlength}]]]
    set pads {}
    foreach box [list [list [expr {$x + $inset}] [expr {-$space - $cut}] [expr {$x2 - $inset}] [expr {-$space}]] \
                     [list [expr {$x + $inset}] [expr {$length + $space}] [expr {$x2 - $inset}] [expr {$length + $space + $cut}]]] {
        set stack [domlay::geometry::stack $contact $key.stack $box vertical]
        lappend shapes {*}$stack
        lappend pads [domlay::mos::layer_box $stack $m1]
    }
    return [list $shapes $pads]
}

proc domlay::resarray::geometry {parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] units ports
    dict with parameters {}
    set key res.[entry $model]
    set width [domlay::snap $w]
    set length [expr {[domlay::snap $l] - [domlay::steps $key.length_delta]}]
    set pitch [expr {$width + [domlay::steps $key.space]}]
    set m1 [domlay::rule layer.m1]
    set m2 [domlay::rule layer.m2]
    set via [domlay::rule layer.via1]
    set viasize [domlay::steps via1.size]
    set viam1 [domlay::steps via1.m1_enclosure]
    set viam2 [domlay::steps via1.m2_enclosure]
    set track [domlay::snap $track]
    set riser [expr {$viasize + 2 * $viam1}]
    set enclosure [expr {max($viam1, $viam2)}]
    set trackspace [domlay::metal_space m2 $track]

    # strips
    set shapes {}
    set strips {}
    set pads {}
    set index 0
    foreach unit $units {
        lassign [strip $model [expr {$index * $pitch}] $width $length] own ends
        lappend shapes {*}$own
        lappend strips $own
        lappend pads $ends
        incr index
    }
    set resistors [domlay::geometry::bbox $shapes]
    lassign [lindex $pads 0 0] - padbottom - -
    lassign [lindex $pads 0 1] - - - padtop

    # one metal2 track a net on each side, the first nearest the row
    set tracks [dict create top {} bottom {}]
    foreach unit $units {
        lassign $unit group top bottom
        if {$group == 0} {
            continue
        }
        foreach side {top bottom} net [list $top $bottom] {
            if {$net ni [dict get $tracks $side]} {
                dict lappend tracks $side $net
            }
        }
    }
    set reach [dict create]
    foreach side {top bottom} {
        set count [llength [dict get $tracks $side]]
        dict set reach $side [expr {$count * $track + ($count - 1) * $trackspace}]
    }
    set risertop [expr {$padtop + [dict get $reach top]}]
    set riserbottom [expr {$padbottom - [dict get $reach bottom]}]

    # Each riser is as wide as its pad and meets its own track through a via
    # array across the whole crossing, so its resistance changes little with
    # the track that it meets.
    set heights [dict create]
    set spans [dict create]
    set index 0
    foreach unit $units {
        lassign $unit group top bottom
        lassign [lindex $pads $index 0] rx1 - rx2 by2
        lassign [lindex $pads $index 1] - ty1 - -
        incr index
        if {$group == 0} {
            continue
        }
        lappend shapes [domlay::geometry::rect $m1 $rx1 $ty1 $rx2 $risertop] \
            [domlay::geometry::rect $m1 $rx1 $riserbottom $rx2 $by2]
        foreach side {top bottom} net [list $top $bottom] {
            set offset [expr {[lsearch -exact [dict get $tracks $side] $net] * ($track + $trackspace)}]
            if {$side eq "top"} {
                set y1 [expr {$padtop + $offset}]
            } else {
                set y1 [expr {$padbottom - $offset - $track}]
            }
            lappend shapes [domlay::geometry::rect $via [expr {$rx1 + $enclosure}] [expr {$y1 + $enclosure}] \
                                [expr {$rx2 - $enclosure}] [expr {$y1 + $track - $enclosure}]]
            dict lappend spans $net $rx1 $rx2
            dict set heights $net $y1
        }
    }

    # each track labelled at its middle
    set labels {}
    foreach net [dict keys $heights] {
        set y1 [dict get $heights $net]
        set x1 [tcl::mathfunc::min {*}[dict get $spans $net]]
        set x2 [tcl::mathfunc::max {*}[dict get $spans $net]]
        lassign [domlay::mos::track_span $x1 $x2 $track] x1 x2
        lappend shapes [domlay::geometry::rect $m2 $x1 $y1 $x2 [expr {$y1 + $track}]]
        set middle [expr {($x1 + $x2) / 2}]
        set height [expr {$y1 + $track / 2}]
        lappend labels [domlay::geometry::label $net $m2 $middle $height $middle $height]
    }

    # The ring keeps the metal clearance from the wiring and the resistor's
    # own space from its poly, whichever is further on each side.
    set widest [expr {max($track, [lindex [lindex $pads 0 0] 2] - [lindex [lindex $pads 0 0] 0])}]
    set clearance [domlay::guard::clearance $guard $widest]
    set wiring [domlay::geometry::grow [domlay::geometry::bbox $shapes [list $m1 $m2]] $clearance]
    set poly [domlay::geometry::grow $resistors [domlay::steps $key.tap_space]]
    set inner [list [expr {min([lindex $wiring 0], [lindex $poly 0])}] [expr {min([lindex $wiring 1], [lindex $poly 1])}] \
                   [expr {max([lindex $wiring 2], [lindex $poly 2])}] [expr {max([lindex $wiring 3], [lindex $poly 3])}]]
    set ring [domlay::guard::geometry [list type n width $guard net SUB] $inner]
    lassign $inner - iy1 - iy2

    # dummies reach the ring on metal1 from both ends
    set index 0
    foreach unit $units {
        if {[lindex $unit 0] == 0} {
            lassign [lindex $pads $index 0] - - - by2
            lassign [lindex $pads $index 1] - ty1 - -
            set centre [expr {$index * $pitch + $width / 2}]
            set rx1 [expr {$centre - $riser / 2}]
            lappend shapes [domlay::geometry::rect $m1 $rx1 $ty1 [expr {$rx1 + $riser}] $iy2] \
                [domlay::geometry::rect $m1 $rx1 $iy1 [expr {$rx1 + $riser}] $by2]
        }
        incr index
    }
    return [dict create shapes [concat [dict get $ring shapes] $shapes] \
                labels [concat $labels [dict get $ring labels]] \
                ports $ports units $units strips $strips pitch $pitch]
}

proc domlay::resarray::netlist {name parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] units ports
    dict with parameters {}
    set suffix [domlay::rule res.size_suffix]
    set device [model_name $model $w]
    set lines [list ".subckt $name [join $ports]"]
    set index 0
    foreach unit $units {
        lassign $unit group top bottom
        incr index
        lappend lines "[domlay::rule res.prefix]R$index $top $bottom SUB $device w=$w$suffix l=$l$suffix"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

proc domlay::resarray::draw {name parameters} {
    domlay::paint::cell $name [geometry $parameters]
}
