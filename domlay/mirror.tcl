namespace eval domlay::mirror {}

# The unit device is two fingers that share a drain. The input is one unit
# and the output ratio units, with the input unit in the middle of the row.
proc domlay::mirror::defaults {} {
    return [list type n w 2.0 l 1.0 ratio 4 dummies 2 {*}[domlay::mos::widths]]
}

proc domlay::mirror::check {parameters} {
    set parameters [dict merge [defaults] $parameters]
    dict with parameters {}
    domlay::mos::check_size mirror $type $w $l
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "domlay::mirror: ratio '$ratio' must be a whole number of units, at least 1"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "domlay::mirror: dummies '$dummies' must be a whole number of fingers, at least 0"
    }
    domlay::mos::check_bus mirror $bus
    domlay::guard::check [list type $type width $guard]
    return $parameters
}

proc domlay::mirror::plan {parameters} {
    dict with parameters {}
    set left [expr {$ratio / 2}]
    set units [concat [lrepeat $left OUT] IN [lrepeat [expr {$ratio - $left}] OUT]]
    set nets [lrepeat $dummies S]
    set gates [lrepeat $dummies S]
    foreach unit $units {
        lappend nets S $unit
        lappend gates IN IN
    }
    lappend nets {*}[lrepeat [expr {$dummies + 1}] S]
    lappend gates {*}[lrepeat $dummies S]
    return [list $nets $gates]
}

proc domlay::mirror::geometry {parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] nets gates
    return [domlay::mos::ringed $parameters $nets $gates {OUT IN} IN {IN OUT S B}]
}

proc domlay::mirror::netlist {name parameters} {
    set parameters [check $parameters]
    lassign [plan $parameters] nets gates
    return [domlay::mos::schematic $name $parameters $nets $gates {IN OUT S B}]
}

proc domlay::mirror::draw {name parameters} {
    domlay::paint::cell $name [geometry $parameters]
}
