namespace eval domlay::guard {}

# type n gives the p-substrate tie around n devices, type p the n-well tie
# around p devices.
proc domlay::guard::defaults {} {
    return {type n width 0.29 net B}
}

proc domlay::guard::least_width {} {
    return [expr {[domlay::steps contact.size] + 2 * [domlay::steps contact.diff_enclosure]}]
}

proc domlay::guard::check {parameters} {
    set parameters [dict merge [defaults] $parameters]
    dict with parameters {}
    if {$type ni {n p}} {
        error "domlay::guard: type '$type' is neither n nor p"
    }
    if {![string is double -strict $width]} {
        error "domlay::guard: width '$width' is not a number"
    }
    set least [least_width]
    if {[domlay::snap $width] < $least} {
        error "domlay::guard: width $width um is below [domlay::format_um $least] um\
               ([domlay::rulename contact.size] + 2 [domlay::rulename contact.diff_enclosure] on $domlay::kit)"
    }
    return $parameters
}

proc domlay::guard::geometry {parameters inner} {
    set parameters [check $parameters]
    dict with parameters {}
    set width [domlay::snap $width]
    lassign $inner x1 y1 x2 y2
    set outer [domlay::geometry::grow $inner $width]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]
    set shapes {}
    set well [domlay::rule mos.$type.well]
    if {$well ne ""} {
        lappend shapes [domlay::geometry::rect $well {*}[domlay::geometry::grow $outer [domlay::steps well.tap_enclosure]]]
    }
    set tap [domlay::rule mos.$type.tap]
    foreach side $sides {
        lappend shapes [domlay::geometry::rect $tap {*}$side]
    }
    set contact [domlay::rule mos.$type.tapcontact]
    set size [domlay::steps contact.size]
    set end [domlay::steps contact.tap_enclosure]
    set space [domlay::steps contact.space]
    set across [expr {($width - $size) / 2}]
    set strips [list \
        [list [expr {$ox1 + $end}] [expr {$oy1 + $across}] [expr {$ox2 - $end}] [expr {$oy1 + $across + $size}]] \
        [list [expr {$ox1 + $end}] [expr {$y2 + $across}] [expr {$ox2 - $end}] [expr {$y2 + $across + $size}]] \
        [list [expr {$ox1 + $across}] [expr {$oy1 + $across + $size + $space}] \
             [expr {$ox1 + $across + $size}] [expr {$oy2 - $across - $size - $space}]] \
        [list [expr {$x2 + $across}] [expr {$oy1 + $across + $size + $space}] \
             [expr {$x2 + $across + $size}] [expr {$oy2 - $across - $size - $space}]]]
    set stacklayers {}
    foreach strip $strips direction {horizontal horizontal vertical vertical} {
        set stack [domlay::geometry::stack $contact stack.tap $strip $direction]
        lappend shapes [lindex $stack 0]
        lappend stacklayers {*}[lrange $stack 1 end]
    }
    # the layers above the contacts follow the whole ring so it stays closed
    foreach layer [lsort -unique [lmap shape $stacklayers {lindex $shape 0}]] {
        foreach side $sides {
            lappend shapes [domlay::geometry::rect $layer {*}$side]
        }
    }
    lappend shapes {*}$stacklayers
    set top [domlay::geometry::stack_top stack.tap]
    set labels [list [domlay::geometry::label $net $top $ox1 $oy1 $ox2 $y1]]
    return [dict create shapes $shapes labels $labels outer $outer]
}

proc domlay::guard::clearance {} {
    return [expr {max([domlay::steps tap.diff_space], [domlay::steps m1.space], [domlay::steps poly.space])}]
}
