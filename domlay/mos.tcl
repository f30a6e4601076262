namespace eval domlay::mos {}

proc domlay::mos::defaults {} {
    return {type n w 1.0 l 0.5 fingers 2 bus 0.5}
}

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

# One diffusion strip of fingers that share their source and drain columns.
# nets names the net of each column and gates the gate net of each finger.
proc domlay::mos::row {type w l nets gates} {
    set fingers [llength $gates]
    if {[llength $nets] != $fingers + 1} {
        error "domlay::mos: $fingers fingers need [expr {$fingers + 1}] column nets, got [llength $nets]"
    }
    set contact [domlay::steps contact.size]
    set gap [expr {max([domlay::steps contact.gate_space], [domlay::steps contact.diff_enclosure])}]
    set column [expr {$contact + 2 * $gap}]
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
    set row [row $type $w $l $nets $gates]
    set shapes [dict get $row shapes]
    set labels {}
    set poly [domlay::rule layer.poly]
    set li [domlay::rule layer.li]
    set m1 [domlay::rule layer.m1]
    set pc [domlay::rule layer.polycontact]
    set contact [domlay::steps contact.size]
    set pcspace [domlay::steps mos.$type.polycontact_space]
    set pcenclosure [domlay::steps contact.poly_enclosure]
    set pcend [domlay::steps contact.poly_enclosure_end]
    set busheight [expr {$contact + 2 * $pcenclosure}]
    set contacts [dict get $row contacts]
    set stacks [dict get $row stacks]
    set gateboxes [dict get $row gates]
    set fingers [llength $gates]
    set extra [list]

    # top gate bus
    set top [expr {$w + $pcspace + $busheight}]
    set topfingers [lsearch -all -exact $gates $topgate]
    if {[llength $topfingers]} {
        set x1 [lindex $gateboxes [lindex $topfingers 0] 0]
        set x2 [lindex $gateboxes [lindex $topfingers end] 1]
        lappend shapes [domlay::geometry::rect $poly $x1 [expr {$w + $pcspace}] $x2 $top]
        foreach f $topfingers {
            lassign [lindex $gateboxes $f] gx1 gx2
            lappend shapes [domlay::geometry::rect $poly $gx1 $w $gx2 $top]
        }
        set tied 0
        for {set c 0} {$c <= $fingers} {incr c} {
            if {[lindex $nets $c] ne $topgate} {
                continue
            }
            lassign [lindex $contacts $c] cx1 - cx2 -
            if {$cx1 < $x1 + $pcend || $cx2 > $x2 - $pcend} {
                continue
            }
            set y1 [expr {$w + $pcspace + $pcenclosure}]
            set stack [domlay::geometry::stack $pc stack.poly [list $cx1 $y1 $cx2 [expr {$y1 + $contact}]] vertical]
            lappend shapes {*}$stack
            lassign [layer_box [lindex $stacks $c] $li] lx1 ly1 lx2 -
            lassign [layer_box $stack $li] - - - ly2
            lappend shapes [domlay::geometry::rect $li $lx1 $ly1 $lx2 $ly2]
            incr tied
        }
        if {!$tied} {
            error "domlay::mos: gate net $topgate has no column inside its bus to be contacted at"
        }
    }

    # bottom gate buses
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

    # source bus below
    set m1space [domlay::steps m1.space]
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
        foreach c $columns {
            lassign [layer_box [lindex $stacks $c] $m1] sx1 - sx2 sy2
            lappend shapes [domlay::geometry::rect $m1 $sx1 $busbottom $sx2 $sy2]
        }
    }

    # drain tracks above
    set via [domlay::rule layer.via1]
    set m2 [domlay::rule layer.m2]
    set viasize [domlay::steps via1.size]
    set viam1 [domlay::steps via1.m1_enclosure]
    set m2space [domlay::steps m2.space]
    if {$bus < $viasize + 2 * [domlay::steps via1.m2_enclosure]} {
        error "domlay::mos: bus [domlay::format_um $bus] um is too narrow for a via\
               ([domlay::rulename via1.size] and [domlay::rulename via1.m2_enclosure] on $domlay::kit)"
    }
    set ceiling [expr {max($top, $w)}]
    foreach stack $stacks {
        set ceiling [expr {max($ceiling, [lindex [layer_box $stack $m1] 3])}]
    }
    set track [expr {$ceiling + $m2space}]
    foreach net $up {
        set columns [lsearch -all -exact $nets $net]
        if {![llength $columns]} {
            error "domlay::mos: net $net has no column"
        }
        set vy1 [expr {$track + ($bus - $viasize) / 2}]
        set vy2 [expr {$vy1 + $viasize}]
        set tx1 {}
        set tx2 {}
        foreach c $columns {
            lassign [lindex $contacts $c] cx1 - cx2 -
            set centre [expr {($cx1 + $cx2) / 2}]
            set vx1 [expr {$centre - $viasize / 2}]
            set vx2 [expr {$vx1 + $viasize}]
            lassign [layer_box [lindex $stacks $c] $m1] sx1 sy1 sx2 -
            lappend shapes [domlay::geometry::rect $m1 $sx1 $sy1 $sx2 $vy2]
            lappend shapes [domlay::geometry::rect $m1 [expr {$vx1 - $viam1}] [expr {$vy1 - $viam1}] \
                                [expr {$vx2 + $viam1}] [expr {$vy2 + $viam1}]]
            lappend extra [domlay::geometry::rect $via $vx1 $vy1 $vx2 $vy2]
            if {$tx1 eq "" || $vx1 < $tx1} {
                set tx1 $vx1
            }
            if {$tx2 eq "" || $vx2 > $tx2} {
                set tx2 $vx2
            }
        }
        set tx1 [expr {$tx1 - [domlay::steps via1.m2_enclosure]}]
        set tx2 [expr {$tx2 + [domlay::steps via1.m2_enclosure]}]
        lappend extra [domlay::geometry::rect $m2 $tx1 $track $tx2 [expr {$track + $bus}]]
        lappend labels [domlay::geometry::label $net $m2 $tx1 $track $tx2 [expr {$track + $bus}]]
        set track [expr {$track + $bus + $m2space}]
    }
    return [dict create shapes [concat $shapes $extra] labels $labels]
}
