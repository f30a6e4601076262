namespace eval domlay::caparray {}

# Identical MIM units in a common-centroid core, with rings of dummy units
# around it and a p-substrate tie ring around everything. Each unit's top
# plate leaves upwards to a bus of its group above its row, and its bottom
# plate downwards to a bus below the row, so that no top-plate wire passes
# over a bottom plate.
proc domlay::caparray::defaults {} {
    return [list model [domlay::rule mim.name] w 10.0 l 10.0 groups {4 4} rows 2 dummies 1 \
                guard [domlay::um [domlay::steps default.guard]]]
}

proc domlay::caparray::fail {message} {
    return -code error "domlay::caparray: $message"
}

proc domlay::caparray::check {parameters} {
    set parameters [dict merge [defaults] $parameters]
    dict with parameters {}
    set kit $domlay::kit
    if {$model ni [list [domlay::rule mim.name] [domlay::rule mim.model]]} {
        fail "model '$model' is not a capacitor of the rule table of $kit, which has\
              [domlay::rule mim.name] ([domlay::rulename mim.name] on $kit)"
    }
    foreach {name value} [list w $w l $l] {
        if {![string is double -strict $value]} {
            fail "$name '$value' is not a number"
        }
        set size [expr {[domlay::snap $value] * [domlay::rule grid.nm]}]
        set least [domlay::rule mim.min_width]
        if {$size < $least} {
            fail "$name $value um is below [expr {$least / 1000.0}] um ([domlay::rulename mim.min_width] on $kit)"
        }
        set most [domlay::rule mim.max_width]
        if {$most ne "" && $size > $most} {
            fail "$name $value um is above [expr {$most / 1000.0}] um ([domlay::rulename mim.max_width] on $kit)"
        }
    }
    set area [expr {double([domlay::snap $w]) * [domlay::snap $l] * [domlay::rule grid.nm] ** 2}]
    set least [domlay::rule mim.min_area]
    if {$least ne "" && $area < $least} {
        fail "w $w um by l $l um is below the least area of [expr {$least / 1e6}] um2\
              ([domlay::rulename mim.min_area] on $kit)"
    }
    set most [domlay::rule mim.max_area]
    if {$most ne "" && $area > $most} {
        fail "w $w um by l $l um is above the largest area of [expr {$most / 1e6}] um2\
              ([domlay::rulename mim.max_area] on $kit)"
    }
    set aspect [domlay::rule mim.max_aspect]
    if {$aspect ne "" && max([domlay::snap $w], [domlay::snap $l]) > $aspect * min([domlay::snap $w], [domlay::snap $l])} {
        fail "w $w um by l $l um is longer than $aspect times its width ([domlay::rulename mim.max_aspect] on $kit)"
    }
    if {![llength $groups]} {
        fail "groups '$groups' is empty, it needs the unit count of each group"
    }
    foreach count $groups {
        if {![string is integer -strict $count] || $count < 1} {
            fail "groups '$groups' holds '$count', each group needs a whole number of units, at least 1"
        }
    }
    set units [tcl::mathop::+ {*}$groups]
    if {![string is integer -strict $rows] || $rows < 1} {
        fail "rows '$rows' must be a whole number, at least 1"
    }
    if {$units % $rows} {
        fail "rows $rows does not divide the $units units of groups '$groups' into full rows"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        fail "dummies '$dummies' must be a whole number of rings, at least 0"
    }
    domlay::guard::check [list type n width $guard]
    return $parameters
}

# The core's sites in rows from the bottom, each the number of its group.
# A site and its mirror through the centre of the core take the same group,
# so that each group's centroid is the centre. Pairs go to the groups in
# turn by the largest shortfall against each group's share, which spreads
# the units of a group. A group with an odd count puts one unit on the
# centre site, and two such groups share a pair when the core has no centre.
proc domlay::caparray::core {groups rows} {
    set units [tcl::mathop::+ {*}$groups]
    set columns [expr {$units / $rows}]
    set items {}
    set odd {}
    set group 0
    foreach count $groups {
        incr group
        for {set i 0} {$i < $count / 2} {incr i} {
            lappend items $group
        }
        if {$count % 2} {
            lappend odd $group
        }
    }
    set sites [lrepeat $units 0]
    if {$units % 2} {
        lset sites [expr {$units / 2}] [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    foreach {first second} $odd {
        lappend items [list $first $second]
    }
    set kinds [lsort -unique $items]
    set share [dict create]
    foreach kind $kinds {
        dict set share $kind [llength [lsearch -all -exact $items $kind]]
    }
    set used [dict create]
    set pairs [expr {$units / 2}]
    for {set slot 0} {$slot < $pairs} {incr slot} {
        set best ""
        foreach kind $kinds {
            set given [expr {[dict exists $used $kind] ? [dict get $used $kind] : 0}]
            if {$given >= [dict get $share $kind]} {
                continue
            }
            set shortfall [expr {double([dict get $share $kind]) * ($slot + 1) / $pairs - $given}]
            if {$best eq "" || $shortfall > $most + 1e-9} {
                set best $kind
                set most $shortfall
            }
        }
        dict incr used $best
        lassign [expr {[llength $best] == 2 ? $best : [list $best $best]}] here there
        lset sites $slot $here
        lset sites [expr {$units - 1 - $slot}] $there
    }
    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend plan [lrange $sites [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $plan
}

# the core inside its rings of dummies, group 0
proc domlay::caparray::plan {parameters} {
    dict with parameters {}
    set core [core $groups $rows]
    set width [expr {[llength [lindex $core 0]] + 2 * $dummies}]
    set plan {}
    for {set ring 0} {$ring < $dummies} {incr ring} {
        lappend plan [lrepeat $width 0]
    }
    foreach row $core {
        lappend plan [concat [lrepeat $dummies 0] $row [lrepeat $dummies 0]]
    }
    for {set ring 0} {$ring < $dummies} {incr ring} {
        lappend plan [lrepeat $width 0]
    }
    return $plan
}

proc domlay::caparray::ports {groups} {
    set ports {}
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        lappend ports TOP$group BOTTOM$group
    }
    return [concat $ports SUB]
}

proc domlay::caparray::centred {centre size y1 y2} {
    set x1 [expr {$centre - $size / 2}]
    return [list $x1 $y1 [expr {$x1 + $size}] $y2]
}

proc domlay::caparray::geometry {parameters} {
    set parameters [check $parameters]
    dict with parameters {}
    set rect domlay::geometry::rect
    set plan [plan $parameters]
    set count [llength $groups]
    set w [domlay::snap $w]
    set l [domlay::snap $l]
    foreach key {bottom_enclosure contact_enclosure top_enclosure space short_space top_space
                 top_via_size top_via_enclosure top_bus_width top_bus_space bottom_via_size
                 bottom_via_enclosure bottom_bus_width bottom_bus_space short_via_size
                 short_via_enclosure} {
        set $key [domlay::steps mim.$key]
    }
    foreach key {layer contact bottom top top_bus bottom_bus top_via bottom_via short_via} {
        set layer_$key [domlay::rule mim.$key]
    }
    set plate_width [expr {$w + 2 * $bottom_enclosure}]
    set plate_height [expr {$l + 2 * $bottom_enclosure}]
    set pitch_x [expr {$w + $space}]
    set plate_gap [expr {$space - 2 * $bottom_enclosure}]
    set stub $top_via_size
    set top_bus [expr {max($top_bus_width, $top_via_size + 2 * $top_via_enclosure)}]
    set bottom_bus [expr {max($bottom_bus_width, $bottom_via_size + 2 * $bottom_via_enclosure)}]
    set pad [expr {$short_via_size + 2 * $short_via_enclosure}]
    # the bottom channel holds the dummies' bus lowest, then the groups'
    set bottom_pitch [expr {$bottom_bus + $bottom_bus_space}]
    set bottom_channel [expr {($count + 1) * $bottom_pitch - $bottom_bus_space}]
    set below [expr {$short_space + $pad + $bottom_bus_space}]
    set top_pitch [expr {$top_bus + $top_bus_space}]
    set top_channel [expr {$count * $top_pitch - $top_bus_space}]
    set above $top_bus_space
    set between [expr {2 * $top_bus_space}]
    set pitch_y [expr {$bottom_channel + $below + $plate_height + $above + $top_channel + $between}]

    set shapes {}
    set labels {}
    set top_vias {}
    set bottom_vias {}
    set reach [dict create]
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $pitch_y}]
        set plate_y [expr {$base + $bottom_channel + $below}]
        set top_base [expr {$plate_y + $plate_height + $above}]
        for {set column 0} {$column < $columns} {incr column} {
            set group [lindex $plan $row $column]
            set plate_x [expr {$column * $pitch_x}]
            set x1 [expr {$plate_x + $bottom_enclosure}]
            set y1 [expr {$plate_y + $bottom_enclosure}]
            set x2 [expr {$x1 + $w}]
            set y2 [expr {$y1 + $l}]
            set centre [expr {($x1 + $x2) / 2}]
            lappend shapes [$rect $layer_bottom $plate_x $plate_y [expr {$plate_x + $plate_width}] [expr {$plate_y + $plate_height}]]
            lappend shapes [$rect $layer_layer $x1 $y1 $x2 $y2]
            lappend shapes [$rect $layer_contact {*}[domlay::geometry::grow [list $x1 $y1 $x2 $y2] [expr {-$contact_enclosure}]]]
            lappend shapes [$rect $layer_top {*}[domlay::geometry::grow [list $x1 $y1 $x2 $y2] $top_enclosure]]
            set strap_top [expr {$y2 + $top_enclosure}]
            set strap_bottom [expr {$y1 - $top_enclosure}]
            # bottom plate down to its bus
            set bus [expr {$base + $group * $bottom_pitch}]
            lappend shapes [$rect $layer_bottom {*}[centred $centre $bottom_bus $bus $plate_y]]
            dict lappend reach bottom [list [expr {$centre - $bottom_bus / 2}] [expr {$centre - $bottom_bus / 2 + $bottom_bus}]]
            lappend bottom_vias [$rect $layer_bottom_via {*}[centred $centre $bottom_via_size \
                [expr {$bus + ($bottom_bus - $bottom_via_size) / 2}] [expr {$bus + ($bottom_bus - $bottom_via_size) / 2 + $bottom_via_size}]]]
            if {$group == 0} {
                # a dummy's top plate comes down onto its bottom plate's stub
                set via_y2 [expr {$plate_y - $short_space}]
                set via_y1 [expr {$via_y2 - $short_via_size}]
                lappend shapes [$rect $layer_bottom {*}[centred $centre $pad [expr {$via_y1 - $short_via_enclosure}] [expr {$via_y2 + $short_via_enclosure}]]]
                lappend shapes [$rect $layer_top {*}[centred $centre $stub [expr {$via_y1 - $short_via_enclosure}] $strap_bottom]]
                lappend bottom_vias [$rect $layer_short_via {*}[centred $centre $short_via_size $via_y1 $via_y2]]
                continue
            }
            # top plate up to its bus
            set bus [expr {$top_base + ($group - 1) * $top_pitch}]
            lappend shapes [$rect $layer_top {*}[centred $centre $stub $strap_top [expr {$bus + $top_bus}]]]
            set via_y1 [expr {$bus + ($top_bus - $top_via_size) / 2}]
            lappend top_vias [$rect $layer_top_via {*}[centred $centre $top_via_size $via_y1 [expr {$via_y1 + $top_via_size}]]]
            dict lappend reach top [list [expr {$centre - $stub / 2}] [expr {$centre - $stub / 2 + $stub}]]
        }
    }
    set array_right [expr {($columns - 1) * $pitch_x + $plate_width}]
    set top_right [tcl::mathfunc::max {*}[lmap span [dict get $reach top] {lindex $span 1}]]
    set bottom_left [tcl::mathfunc::min {*}[lmap span [dict get $reach bottom] {lindex $span 0}]]

    # The groups' top buses are joined by bars on the top-plate metal left of
    # the array, and their bottom buses by bars on the bottom-plate metal
    # right of it.
    set top_gap [expr {max($plate_gap, $top_space) + max(0, $top_enclosure - $bottom_enclosure)}]
    set bottom_space [domlay::steps mim.bottom_space]
    for {set group 1} {$group <= $count} {incr group} {
        set bar_x2 [expr {-$top_gap - ($group - 1) * ($stub + $top_space)}]
        set bar_x1 [expr {$bar_x2 - $stub}]
        set first [expr {$bottom_channel + $below + $plate_height + $above + ($group - 1) * $top_pitch}]
        set last [expr {($rows - 1) * $pitch_y + $first}]
        lappend shapes [$rect $layer_top $bar_x1 $first $bar_x2 [expr {$last + $top_bus}]]
        lappend labels [domlay::geometry::label TOP$group $layer_top $bar_x1 $first $bar_x2 [expr {$last + $top_bus}]]
        set left_bar($group) [list $bar_x1 $bar_x2]
        set bar_x1 [expr {$array_right + $plate_gap + ($group - 1) * ($bottom_bus + $bottom_space)}]
        set bar_x2 [expr {$bar_x1 + $bottom_bus}]
        set first [expr {$group * $bottom_pitch}]
        set last [expr {($rows - 1) * $pitch_y + $first}]
        lappend shapes [$rect $layer_bottom $bar_x1 $first $bar_x2 [expr {$last + $bottom_bus}]]
        lappend labels [domlay::geometry::label BOTTOM$group $layer_bottom $bar_x1 $first $bar_x2 [expr {$last + $bottom_bus}]]
        set right_bar($group) [list $bar_x1 $bar_x2]
    }
    set descent_x [expr {$array_right + $plate_gap + $count * ($bottom_bus + $bottom_space)}]
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $pitch_y}]
        for {set group 1} {$group <= $count} {incr group} {
            lassign $left_bar($group) bx1 bx2
            set bus [expr {$base + $bottom_channel + $below + $plate_height + $above + ($group - 1) * $top_pitch}]
            lappend shapes [$rect $layer_top_bus [expr {$bx1 - $top_via_enclosure}] $bus \
                                [expr {$top_right + $top_via_enclosure}] [expr {$bus + $top_bus}]]
            set via_y1 [expr {$bus + ($top_bus - $top_via_size) / 2}]
            lappend top_vias [$rect $layer_top_via {*}[centred [expr {($bx1 + $bx2) / 2}] $top_via_size $via_y1 [expr {$via_y1 + $top_via_size}]]]
            lassign $right_bar($group) bx1 bx2
            set bus [expr {$base + $group * $bottom_pitch}]
            lappend shapes [$rect $layer_bottom_bus $bottom_left $bus $bx2 [expr {$bus + $bottom_bus}]]
            set via_y1 [expr {$bus + ($bottom_bus - $bottom_via_size) / 2}]
            lappend bottom_vias [$rect $layer_bottom_via {*}[centred [expr {($bx1 + $bx2) / 2}] $bottom_via_size $via_y1 [expr {$via_y1 + $bottom_via_size}]]]
        }
        # the dummies' bus goes past the bars and down to metal1
        set bus $base
        set end [descent_end $descent_x]
        lappend shapes [$rect $layer_bottom_bus $bottom_left $bus $end [expr {$bus + $bottom_bus}]]
        lappend shapes {*}[descent $descent_x [expr {$bus + $bottom_bus / 2}]]
    }
    set shapes [concat $shapes $top_vias $bottom_vias]
    set clearance [domlay::guard::clearance $guard]
    set inner [domlay::geometry::grow [domlay::geometry::bbox $shapes] $clearance]
    set ring [domlay::guard::geometry [list type n width $guard net SUB] $inner]
    # metal1 from each descent into the ring
    set m1 [domlay::rule layer.m1]
    foreach shape $shapes {
        if {[lindex $shape 0] eq $m1 && [lindex $shape 1] >= $descent_x} {
            lassign $shape - x1 y1 x2 y2
            lappend shapes [$rect $m1 $x1 $y1 [expr {[lindex $inner 2] + [domlay::snap $guard] / 2}] $y2]
        }
    }
    return [dict create shapes [concat [dict get $ring shapes] $shapes] \
                labels [concat $labels [dict get $ring labels]] \
                ports [ports $groups] plan $plan]
}

# The vias of the descent list, from the bottom buses' metal to metal1, in
# a staircase to the right of x, on a line at y. Each via's lower metal
# runs on to the next via, and the last one, metal1, is the one that the
# ring is joined to.
proc domlay::caparray::descent {x y} {
    set rect domlay::geometry::rect
    set grid [domlay::rule grid.nm]
    set shapes {}
    foreach step [domlay::rule mim.descent] {
        lassign $step via lower size enclosure
        set size [expr {$size / $grid}]
        set enclosure [expr {$enclosure / $grid}]
        set width [expr {$size + 2 * $enclosure}]
        set vx1 [expr {$x + $enclosure}]
        set vy1 [expr {$y - $size / 2}]
        lappend shapes [$rect $via $vx1 $vy1 [expr {$vx1 + $size}] [expr {$vy1 + $size}]]
        set next [expr {$x + 2 * $width}]
        lappend shapes [$rect $lower $x [expr {$vy1 - $enclosure}] [expr {$next + $width}] [expr {$vy1 + $size + $enclosure}]]
        set x $next
    }
    return $shapes
}

proc domlay::caparray::descent_end {x} {
    set grid [domlay::rule grid.nm]
    lassign [lindex [domlay::rule mim.descent] 0] - - size enclosure
    return [expr {$x + ($size + 2 * $enclosure) / $grid}]
}

proc domlay::caparray::netlist {name parameters} {
    set parameters [check $parameters]
    dict with parameters {}
    set plan [plan $parameters]
    set model [domlay::rule mim.model]
    set suffix [domlay::rule mim.size_suffix]
    set size "w=[domlay::format_um [domlay::snap $w]]$suffix l=[domlay::format_um [domlay::snap $l]]$suffix"
    set lines [list ".subckt $name [join [ports $groups]]"]
    set units 0
    set dummies 0
    foreach row $plan {
        foreach group $row {
            if {$group == 0} {
                lappend lines "XD[incr dummies] SUB SUB $model $size"
            } else {
                lappend lines "XC[incr units] TOP$group BOTTOM$group $model $size"
            }
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

proc domlay::caparray::draw {name parameters} {
    domlay::paint::cell $name [geometry $parameters]
}
