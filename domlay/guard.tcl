namespace eval domlay::guard {}

# type n gives the p-substrate tie around n devices, type p the n-well tie
# around p devices.
proc domlay::guard::defaults {} {
    return [list type n width [domlay::um [domlay::steps default.guard]] net B]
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
    if {[domlay::rule m1.max_width] ne "" && [domlay::snap $width] > [domlay::steps m1.max_width]} {
        error "domlay::guard: width $width um is wider than [domlay::format_um [domlay::steps m1.max_width]] um,\
               the widest [domlay::rule layer.m1] line without slots ([domlay::rulename m1.max_width] on $domlay::kit)"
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
    set gap [domlay::steps stack.tap_row_space]
    set offsets [rows $width]
    set first [lindex $offsets 0]
    set last [expr {[lindex $offsets end] + $size}]
    set low [expr {$oy1 + $last + $gap}]
    set high [expr {$y2 + $first - $gap}]
    if {$high - $low < $size} {
        error "domlay::guard: the box inside the ring is too short for contacts on its sides"
    }
    set strips {}
    foreach offset $offsets {
        lappend strips \
            [list horizontal [expr {$ox1 + $end}] [expr {$oy1 + $offset}] [expr {$ox2 - $end}] [expr {$oy1 + $offset + $size}]] \
            [list horizontal [expr {$ox1 + $end}] [expr {$y2 + $offset}] [expr {$ox2 - $end}] [expr {$y2 + $offset + $size}]] \
            [list vertical [expr {$ox1 + $offset}] $low [expr {$ox1 + $offset + $size}] $high] \
            [list vertical [expr {$x2 + $offset}] $low [expr {$x2 + $offset + $size}] $high]
    }
    # Only the wiring layers run around the whole ring. A cut layer stays on
    # its contact rows, because Magic fills a cut area with as many cuts as
    # fit and a ring-wide area leaves them no enclosure.
    set wiring {}
    foreach layer [lmap entry [domlay::rule stack.tap] {lindex $entry 0}] {
        if {$layer in [list [domlay::rule layer.li] [domlay::rule layer.m1]]} {
            lappend wiring $layer
        }
    }
    foreach layer $wiring {
        foreach side $sides {
            lappend shapes [domlay::geometry::rect $layer {*}$side]
        }
    }
    foreach strip $strips {
        set stack [domlay::geometry::stack $contact stack.tap [lrange $strip 1 4] [lindex $strip 0]]
        foreach shape $stack {
            if {[lindex $shape 0] ni $wiring} {
                lappend shapes $shape
            }
        }
    }
    set top [domlay::geometry::stack_top stack.tap]
    set labels [list [domlay::geometry::label $net $top $ox1 $oy1 $ox2 $y1]]
    return [dict create shapes $shapes labels $labels outer $outer]
}

# Offsets of the contact rows across a side, from its lower or left edge, as
# many rows as fit the width with the kit's diffusion enclosure on both edges.
proc domlay::guard::rows {width} {
    set size [domlay::steps contact.size]
    set gap [domlay::steps stack.tap_row_space]
    set count [expr {1 + ($width - 2 * [domlay::steps contact.diff_enclosure] - $size) / ($size + $gap)}]
    set first [expr {($width - $count * $size - ($count - 1) * $gap) / 2}]
    set offsets {}
    for {set row 0} {$row < $count} {incr row} {
        lappend offsets [expr {$first + $row * ($size + $gap)}]
    }
    return $offsets
}

# The ring keeps the metal1 space of the wider of itself and the widest
# metal1 line inside it, given in grid steps.
proc domlay::guard::clearance {width {inner 0}} {
    set metal [domlay::metal_space m1 [expr {max([domlay::snap $width], $inner)}]]
    return [expr {max([domlay::steps tap.diff_space], $metal, [domlay::steps poly.space])}]
}
