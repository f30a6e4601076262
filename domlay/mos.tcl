namespace eval domlay::mos {}

proc domlay::mos::check_size {generator type w l} {
    if {$type ni {n p}} {
        error "domlay::$generator: type '$type' is neither n nor p"
    }
    foreach {name value} [list w $w l $l] {
        set least [domlay::rule mos.$type.${name}_min]
        if {![string is double -strict $value]} {
            error "domlay::$generator: $name '$value' is not a number"
        }
        if {[domlay::snap $value] * [domlay::rule grid.nm] < $least} {
            error "domlay::$generator: $name $value um is below [expr {$least / 1000.0}] um\
                   ([domlay::rulename mos.$type.${name}_min] on $domlay::kit)"
        }
    }
}

# A bus of any width is drawn with the wide-metal spacing of its width on
# its metals. Only a bus wider than a line may be without slots is refused,
# because the generators draw no slots.
proc domlay::mos::check_bus {generator bus {name bus} {metals {m1 m2}}} {
    if {![string is double -strict $bus] || $bus <= 0} {
        error "domlay::$generator: $name '$bus' must be a width in um"
    }
    foreach metal $metals {
        if {[domlay::rule $metal.max_width] eq ""} {
            continue
        }
        set widest [domlay::steps $metal.max_width]
        if {[domlay::snap $bus] > $widest} {
            error "domlay::$generator: $name $bus um is wider than [domlay::format_um $widest] um,\
                   the widest [domlay::rule layer.$metal] line without slots ([domlay::rulename $metal.max_width] on $domlay::kit)"
        }
    }
}

# the contact gap and column width of a row
proc domlay::mos::column {} {
    set gap [expr {max([domlay::steps contact.gate_space], [domlay::steps contact.diff_enclosure])}]
    set width [expr {max([domlay::steps contact.size] + 2 * $gap, [domlay::steps gate.diff_extension])}]
    return [list $gap $width]
}

# One diffusion strip of fingers that share their source and drain columns.
# nets names the net of each column and gates the gate net of each finger.
proc domlay::mos::row {type w l nets gates} {
    set fingers [llength $gates]
    if {[llength $nets] != $fingers + 1} {
        error "domlay::mos: $fingers fingers need [expr {$fingers + 1}] column nets, got [llength $nets]"
    }
    set contact [domlay::steps contact.size]
    lassign [column] gap column
    set pitch [expr {$column + $l}]
    set inset [domlay::steps contact.diff_enclosure]
    if {$w - 2 * $inset < $contact} {
        error "domlay::mos: w [domlay::format_um $w] um leaves no room for a contact\
               ([domlay::rulename contact.size] and [domlay::rulename contact.diff_enclosure] on $domlay::kit)"
    }
    set overhang [domlay::steps gate.poly_extension]
    set diff [domlay::rule mos.$type.diff]
    set shapes [list [domlay::geometry::rect $diff 0 0 [expr {$fingers * $pitch + $column}] $w]]
    set gatebox {}
    for {set f 0} {$f < $fingers} {incr f} {
        set x [expr {$f * $pitch + $column}]
        lappend gatebox [list $x [expr {$x + $l}]]
        lappend shapes [domlay::geometry::rect [domlay::rule layer.poly] \
                            $x [expr {-$overhang}] [expr {$x + $l}] [expr {$w + $overhang}]]
    }
    set contacts {}
    set stacks {}
    for {set c 0} {$c <= $fingers} {incr c} {
        set x [expr {$c * $pitch + $gap}]
        set box [list $x $inset [expr {$x + $contact}] [expr {$w - $inset}]]
        lappend contacts $box
        set stack [domlay::geometry::stack [domlay::rule mos.$type.contact] stack.diff $box vertical]
        lappend stacks $stack
        lappend shapes {*}$stack
    }
    return [dict create shapes $shapes contacts $contacts stacks $stacks gates $gatebox \
                pitch $pitch column $column w $w l $l nets $nets gatenets $gates type $type]
}

proc domlay::mos::layer_box {stack layer} {
    foreach shape $stack {
        if {[lindex $shape 0] eq $layer} {
            return [lrange $shape 1 4]
        }
    }
    error "domlay::mos: stack has no $layer"
}

# The row with its wiring. Columns of the net `down` join a metal1 bus
# below the row, the nets in `up` each get a metal2 track above it (the
# first lowest), fingers whose gate is `topgate` join a poly bus above the
# row, and fingers whose gate is `bottomgate` join poly buses below it that
# are contacted at the outer column of each run.
proc domlay::mos::array {type w l nets gates down up topgate bottomgate bus} {
    foreach net $up {
        if {$net in $nets || ($net eq $topgate && $net in $gates)} {
            continue
        }
        if {$net in $gates} {
            error "domlay::mos: net $net in up has no column, and of the gates only the top gate $topgate is contacted above the row"
        }
        error "domlay::mos: net $net in up has no column and is not the top gate $topgate"
    }
    set row [row $type $w $l $nets $gates]
    set topbus [top_gate_bus $row $topgate $up]
    set bottombuses [bottom_gate_buses $row $bottomgate]
    set sourcebus [source_bus $row $down $bus]
    set wiring [tracks $row $up [dict get $topbus anchors] [dict get $topbus top] $bus]
    set shapes [concat [dict get $row shapes] [dict get $topbus shapes] [dict get $bottombuses shapes] \
                    [dict get $sourcebus shapes] [dict get $wiring shapes]]
    set labels [concat [dict get $sourcebus labels] [dict get $wiring labels]]
    return [dict create shapes $shapes labels $labels]
}

# The poly bus above the row, with top its upper edge (w without a bus).
# Every column of the gate net is contacted to the bus, which reaches the
# outer ones. anchors holds the metal1 box of the contact past the last
# column, which the bus gets when the gate net has no column. A gate net
# left out of up keeps that pad alone, so the pad grows away from the row
# to the least metal1 area.
proc domlay::mos::top_gate_bus {row topgate up} {
    set type [dict get $row type]
    set w [dict get $row w]
    set nets [dict get $row nets]
    set gates [dict get $row gatenets]
    set contacts [dict get $row contacts]
    set stacks [dict get $row stacks]
    set gateboxes [dict get $row gates]
    set fingers [llength $gates]
    set poly [domlay::rule layer.poly]
    set li [domlay::rule layer.li]
    set m1 [domlay::rule layer.m1]
    set pc [domlay::rule layer.polycontact]
    set contact [domlay::steps contact.size]
    set pcspace [domlay::steps mos.$type.polycontact_space]
    set pcenclosure [domlay::steps contact.poly_enclosure]
    set pcend [domlay::steps contact.poly_enclosure_end]
    set overhang [domlay::steps gate.poly_extension]
    set polyspace [domlay::steps poly.space]
    set busheight [expr {$contact + 2 * $pcenclosure}]
    set shapes {}
    set topfingers [lsearch -all -exact $gates $topgate]
    set anchors [dict create]
    set top $w
    if {[llength $topfingers]} {
        set x1 [lindex $gateboxes [lindex $topfingers 0] 0]
        set x2 [lindex $gateboxes [lindex $topfingers end] 1]
        set tied [lsearch -all -exact $nets $topgate]
        foreach c $tied {
            lassign [lindex $contacts $c] cx1 - cx2 -
            set x1 [expr {min($x1, $cx1 - $pcend)}]
            set x2 [expr {max($x2, $cx2 + $pcend)}]
        }
        set own {}
        if {![llength $tied]} {
            set own [gate_contact $stacks]
            lassign [layer_box $own $pc] - - ox2 -
            set x2 [expr {max($x2, $ox2 + $pcend)}]
        }
        # the bus clears the poly ends of the other gates near it by the poly space
        set busbottom [expr {$w + $pcspace}]
        for {set f 0} {$f < $fingers} {incr f} {
            lassign [lindex $gateboxes $f] gx1 gx2
            if {[lindex $gates $f] ne $topgate && $gx1 < $x2 + $polyspace && $gx2 > $x1 - $polyspace} {
                set busbottom [expr {max($busbottom, $w + $overhang + $polyspace)}]
            }
        }
        set top [expr {$busbottom + $busheight}]
        set y1 [expr {$busbottom + $pcenclosure}]
        foreach f $topfingers {
            lassign [lindex $gateboxes $f] gx1 gx2
            lappend shapes [domlay::geometry::rect $poly $gx1 $w $gx2 $top]
        }
        foreach c $tied {
            lassign [lindex $contacts $c] cx1 - cx2 -
            set stack [domlay::geometry::stack $pc stack.poly [list $cx1 $y1 $cx2 [expr {$y1 + $contact}]] vertical]
            lappend shapes {*}$stack
            lassign [layer_box [lindex $stacks $c] $li] lx1 ly1 lx2 -
            lassign [layer_box $stack $li] - - - ly2
            lappend shapes [domlay::geometry::rect $li $lx1 $ly1 $lx2 $ly2]
        }
        if {[llength $own]} {
            set own [domlay::geometry::move $own 0 $y1]
            lappend shapes {*}$own
            set pad [layer_box $own $m1]
            dict lappend anchors $topgate $pad
            if {$topgate ni $up} {
                lassign $pad px1 py1 px2 py2
                set length [least_length m1.min_area [expr {$py2 - $py1}]]
                lappend shapes [domlay::geometry::rect $m1 $px1 $py1 [expr {max($px2, $px1 + $length)}] $py2]
            }
        }
        lappend shapes [domlay::geometry::rect $poly $x1 $busbottom $x2 $top]
    }
    return [dict create shapes $shapes top $top anchors $anchors]
}

# the least length of a line of this width that meets an area rule
proc domlay::mos::least_length {key width} {
    set area [domlay::area_steps $key]
    return [expr {($area + $width - 1) / $width}]
}

# A track that spans x1 to x2 grows about its middle to the least metal2 area.
proc domlay::mos::track_span {x1 x2 width} {
    set short [expr {[least_length m2.min_area $width] - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short / 2}]
        set x2 [expr {$x2 + $short - $short / 2}]
    }
    return [list $x1 $x2]
}

# A poly contact to metal1 past the last column, at height 0, clear of that
# column's strap and of the via pads that tracks puts on both. A via of an
# odd size in grid steps has its larger half to the right of the centre.
proc domlay::mos::gate_contact {stacks} {
    set li [domlay::rule layer.li]
    set m1 [domlay::rule layer.m1]
    set contact [domlay::steps contact.size]
    set viasize [domlay::steps via1.size]
    set viam1 [domlay::steps via1.m1_enclosure]
    set last [lindex $stacks end]
    set stack [domlay::geometry::stack [domlay::rule layer.polycontact] stack.polymetal \
                   [list 0 0 $contact $contact] vertical]
    lassign [layer_box $last $li] - - lastli -
    lassign [layer_box $stack $li] ownli - - -
    set shift [expr {$lastli + [domlay::steps li.space] - $ownli}]
    lassign [layer_box $last $m1] mx1 - mx2 -
    lassign [layer_box $stack $m1] ox1 - ox2 -
    set lastcentre [expr {($mx1 + $mx2) / 2}]
    set owncentre [expr {($ox1 + $ox2) / 2}]
    set right [expr {max($mx2 - $lastcentre, $viasize - $viasize / 2 + $viam1)}]
    set left [expr {max($owncentre - $ox1, $viasize / 2 + $viam1)}]
    set reach [expr {$right + [domlay::steps m1.space] + $left}]
    set shift [expr {max($shift, $lastcentre + $reach - $owncentre)}]
    return [domlay::geometry::move $stack $shift 0]
}

proc domlay::mos::bottom_gate_buses {row bottomgate} {
    set type [dict get $row type]
    set nets [dict get $row nets]
    set gates [dict get $row gatenets]
    set contacts [dict get $row contacts]
    set stacks [dict get $row stacks]
    set gateboxes [dict get $row gates]
    set fingers [llength $gates]
    set poly [domlay::rule layer.poly]
    set li [domlay::rule layer.li]
    set pc [domlay::rule layer.polycontact]
    set contact [domlay::steps contact.size]
    set pcspace [domlay::steps mos.$type.polycontact_space]
    set pcenclosure [domlay::steps contact.poly_enclosure]
    set pcend [domlay::steps contact.poly_enclosure_end]
    set busheight [expr {$contact + 2 * $pcenclosure}]
    set shapes {}
    set runs {}
    for {set f 0} {$f < $fingers} {incr f} {
        if {[lindex $gates $f] ne $bottomgate} {
            continue
        }
        if {[llength $runs] && [lindex $runs end 1] == $f - 1} {
            lset runs end 1 $f
        } else {
            lappend runs [list $f $f]
        }
    }
    set bottom [expr {-($pcspace + $busheight)}]
    foreach run $runs {
        lassign $run first last
        if {$first == 0} {
            set c 0
        } elseif {$last == $fingers - 1} {
            set c $fingers
        } else {
            error "domlay::mos: fingers $first to $last of gate $bottomgate are not at an end of the row"
        }
        if {[lindex $nets $c] ne $bottomgate} {
            error "domlay::mos: end column $c is [lindex $nets $c], not the bottom gate net $bottomgate"
        }
        lassign [lindex $contacts $c] cx1 - cx2 -
        set x1 [expr {min([lindex $gateboxes $first 0], $cx1 - $pcend)}]
        set x2 [expr {max([lindex $gateboxes $last 1], $cx2 + $pcend)}]
        lappend shapes [domlay::geometry::rect $poly $x1 $bottom $x2 [expr {-$pcspace}]]
        for {set f $first} {$f <= $last} {incr f} {
            lassign [lindex $gateboxes $f] gx1 gx2
            lappend shapes [domlay::geometry::rect $poly $gx1 $bottom $gx2 0]
        }
        set y1 [expr {$bottom + $pcenclosure}]
        set stack [domlay::geometry::stack $pc stack.poly [list $cx1 $y1 $cx2 [expr {$y1 + $contact}]] vertical]
        lappend shapes {*}$stack
        lassign [layer_box $stack $li] lx1 ly1 lx2 -
        lassign [layer_box [lindex $stacks $c] $li] - - - ly2
        lappend shapes [domlay::geometry::rect $li $lx1 $ly1 $lx2 $ly2]
    }
    return [dict create shapes $shapes]
}

proc domlay::mos::source_bus {row down bus} {
    set nets [dict get $row nets]
    set stacks [dict get $row stacks]
    set m1 [domlay::rule layer.m1]
    set m1space [domlay::metal_space m1 $bus]
    set shapes {}
    set labels {}
    set lowest {}
    foreach stack $stacks {
        set y [lindex [layer_box $stack $m1] 1]
        if {$lowest eq "" || $y < $lowest} {
            set lowest $y
        }
    }
    set bustop [expr {$lowest - $m1space}]
    set busbottom [expr {$bustop - $bus}]
    set columns [lsearch -all -exact $nets $down]
    if {[llength $columns]} {
        set x1 [lindex [layer_box [lindex $stacks [lindex $columns 0]] $m1] 0]
        set x2 [lindex [layer_box [lindex $stacks [lindex $columns end]] $m1] 2]
        lappend shapes [domlay::geometry::rect $m1 $x1 $busbottom $x2 $bustop]
        lappend labels [domlay::geometry::label $down $m1 $x1 $busbottom $x2 $bustop]
        set straps {}
        foreach c $columns {
            lassign [layer_box [lindex $stacks $c] $m1] sx1 - sx2 sy2
            lappend shapes [domlay::geometry::rect $m1 $sx1 $busbottom $sx2 $sy2]
            lappend straps [list $sx1 $sx2]
        }
        lappend shapes {*}[halo_joins $straps $bustop $bus]
    }
    return [dict create shapes $shapes labels $labels]
}

# Straps that leave a wide bus closer than the halo space are joined over
# the halo length above it, so that the metal attached to the bus is one
# piece there.
proc domlay::mos::halo_joins {straps bustop bus} {
    if {[domlay::rule m1.halo_length] eq "" || $bus < [domlay::steps m1.wide_width]} {
        return {}
    }
    set m1 [domlay::rule layer.m1]
    set space [domlay::steps m1.halo_space]
    set top [expr {$bustop + [domlay::steps m1.halo_length]}]
    set joins {}
    foreach left [lrange $straps 0 end-1] right [lrange $straps 1 end] {
        if {[lindex $right 0] - [lindex $left 1] < $space} {
            lappend joins [domlay::geometry::rect $m1 [lindex $left 1] $bustop [lindex $right 0] $top]
        }
    }
    return $joins
}

# The drain and gate tracks on metal2 above everything drawn up to top.
# anchors holds the metal1 boxes that earlier steps made for nets in up,
# and every column of such a net is added to them.
proc domlay::mos::tracks {row up anchors top bus} {
    set w [dict get $row w]
    set nets [dict get $row nets]
    set stacks [dict get $row stacks]
    set fingers [llength [dict get $row gatenets]]
    set m1 [domlay::rule layer.m1]
    set via [domlay::rule layer.via1]
    set m2 [domlay::rule layer.m2]
    set viasize [domlay::steps via1.size]
    set viam1 [domlay::steps via1.m1_enclosure]
    set viam2 [domlay::steps via1.m2_enclosure]
    set m2space [domlay::steps m2.space]
    set trackspace [domlay::metal_space m2 $bus]
    if {[llength $up] && $bus < $viasize + 2 * $viam2} {
        error "domlay::mos: bus [domlay::format_um $bus] um is too narrow for a via\
               ([domlay::rulename via1.size] and [domlay::rulename via1.m2_enclosure] on $domlay::kit)"
    }
    set shapes {}
    set extra {}
    set labels {}
    for {set c 0} {$c <= $fingers} {incr c} {
        if {[lindex $nets $c] in $up} {
            dict lappend anchors [lindex $nets $c] [layer_box [lindex $stacks $c] $m1]
        }
    }
    set ceiling [expr {max($top, $w)}]
    set tx1 {}
    set tx2 {}
    foreach net $up {
        if {![dict exists $anchors $net]} {
            error "domlay::mos: net $net in up has no column and no contact from an earlier step"
        }
        foreach box [dict get $anchors $net] {
            lassign $box ax1 - ax2 ay2
            set ceiling [expr {max($ceiling, $ay2)}]
            set centre [expr {($ax1 + $ax2) / 2}]
            set vx1 [expr {$centre - $viasize / 2 - $viam2}]
            set vx2 [expr {$centre - $viasize / 2 + $viasize + $viam2}]
            if {$tx1 eq "" || $vx1 < $tx1} {
                set tx1 $vx1
            }
            if {$tx2 eq "" || $vx2 > $tx2} {
                set tx2 $vx2
            }
        }
    }
    # every track spans all the columns it serves and those of the others
    if {[llength $up]} {
        lassign [track_span $tx1 $tx2 $bus] tx1 tx2
    }
    set track [expr {$ceiling + $m2space}]
    foreach net $up {
        set vy1 [expr {$track + ($bus - $viasize) / 2}]
        set vy2 [expr {$vy1 + $viasize}]
        foreach box [dict get $anchors $net] {
            lassign $box sx1 sy1 sx2 -
            set centre [expr {($sx1 + $sx2) / 2}]
            set vx1 [expr {$centre - $viasize / 2}]
            set vx2 [expr {$vx1 + $viasize}]
            lappend shapes [domlay::geometry::rect $m1 $sx1 $sy1 $sx2 $vy2]
            lappend shapes [domlay::geometry::rect $m1 [expr {$vx1 - $viam1}] [expr {$vy1 - $viam1}] \
                                [expr {$vx2 + $viam1}] [expr {$vy2 + $viam1}]]
            lappend extra [domlay::geometry::rect $via $vx1 $vy1 $vx2 $vy2]
        }
        lappend extra [domlay::geometry::rect $m2 $tx1 $track $tx2 [expr {$track + $bus}]]
        lappend labels [domlay::geometry::label $net $m2 $tx1 $track $tx2 [expr {$track + $bus}]]
        set track [expr {$track + $bus + $trackspace}]
    }
    return [dict create shapes [concat $shapes $extra] labels $labels]
}

# A single device of fingers with shared source and drain columns, dummies
# at both ends, inside its guard ring.
proc domlay::mos::defaults {} {
    return [list type n w 1.0 l 0.5 fingers 4 dummies 1 {*}[widths]]
}

# the kit's default bus and guard ring widths in um
proc domlay::mos::widths {} {
    return [list bus [domlay::um [domlay::steps default.bus]] guard [domlay::um [domlay::steps default.guard]]]
}

proc domlay::mos::check {parameters} {
    set parameters [dict merge [defaults] $parameters]
    dict with parameters {}
    check_size mos $type $w $l
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "domlay::mos: fingers '$fingers' must be a whole number, at least 1"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "domlay::mos: dummies '$dummies' must be a whole number of fingers, at least 0"
    }
    if {$fingers % 2 && $dummies} {
        error "domlay::mos: $fingers fingers end on a drain column, which a dummy can't share (use an even count or no dummies)"
    }
    check_bus mos $bus
    domlay::guard::check [list type $type width $guard]
    return $parameters
}

proc domlay::mos::plan {parameters} {
    dict with parameters {}
    set nets [lrepeat $dummies S]
    set gates [lrepeat $dummies S]
    for {set f 0} {$f < $fingers} {incr f} {
        lappend nets [expr {$f % 2 ? "D" : "S"}]
        lappend gates G
    }
    lappend nets [expr {$fingers % 2 ? "D" : "S"}]
    lappend nets {*}[lrepeat $dummies S]
    lappend gates {*}[lrepeat $dummies S]
    return [list $nets $gates]
}

# The array of a plan inside its guard ring, and the schematic of the same
# plan with one device a finger. Both are shared by every generator of a row.
proc domlay::mos::ringed {parameters nets gates up topgate ports} {
    dict with parameters {}
    set array [array $type [domlay::snap $w] [domlay::snap $l] $nets $gates S $up $topgate S [domlay::snap $bus]]
    set shapes [dict get $array shapes]
    set clearance [domlay::guard::clearance $guard [domlay::snap $bus]]
    set inner [domlay::geometry::grow [domlay::geometry::bbox $shapes] $clearance]
    set ring [domlay::guard::geometry [list type $type width $guard net B] $inner]
    return [dict create shapes [concat [dict get $ring shapes] $shapes] \
                labels [concat [dict get $array labels] [dict get $ring labels]] \
                ports $ports]
}

proc domlay::mos::devices {nets gates} {
    set devices {}
    foreach gate $gates left [lrange $nets 0 end-1] right [lrange $nets 1 end] {
        set drain [expr {$left eq "S" ? $right : $left}]
        lappend devices [list $drain $gate S B]
    }
    return $devices
}

proc domlay::mos::schematic {name parameters nets gates ports} {
    return [domlay::netlist::subcircuit $name $ports [dict get $parameters type] \
                [dict get $parameters w] [dict get $parameters l] [devices $nets $gates]]
}

proc domlay::mos::geometry {parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] nets gates
    return [ringed $parameters $nets $gates {D G} G {D G S B}]
}

proc domlay::mos::netlist {name parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] nets gates
    return [schematic $name $parameters $nets $gates {D G S B}]
}

proc domlay::mos::draw {name parameters} {
    domlay::paint::cell $name [geometry $parameters]
}
