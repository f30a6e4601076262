namespace eval domlay::geometry {}

proc domlay::geometry::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {
        lassign [list $x2 $x1] x1 x2
    }
    if {$y1 > $y2} {
        lassign [list $y2 $y1] y1 y2
    }
    return [list $layer $x1 $y1 $x2 $y2]
}

proc domlay::geometry::bbox {shapes {layers {}}} {
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {[llength $layers] && $layer ni $layers} {
            continue
        }
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
            continue
        }
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                     [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $box
}

proc domlay::geometry::grow {box dx {dy ""}} {
    if {$dy eq ""} {
        set dy $dx
    }
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# A contact box with the layers above it up to metal1. Enclosures in the
# rule table are given across and along a strap, and a horizontal strap
# takes them the other way round.
proc domlay::geometry::stack {contact key box direction} {
    lassign $box x1 y1 x2 y2
    set shapes [list [rect $contact $x1 $y1 $x2 $y2]]
    set grid [domlay::rule grid.nm]
    foreach layer [domlay::rule $key] {
        lassign $layer name across along
        if {$across % $grid || $along % $grid} {
            error "domlay: key '$key' of kit '$domlay::kit' has an enclosure off the $grid nm grid"
        }
        set across [expr {$across / $grid}]
        set along [expr {$along / $grid}]
        if {$direction eq "horizontal"} {
            lassign [list $along $across] across along
        }
        lappend shapes [rect $name [expr {$x1 - $across}] [expr {$y1 - $along}] \
                            [expr {$x2 + $across}] [expr {$y2 + $along}]]
    }
    return $shapes
}

proc domlay::geometry::stack_top {key} {
    return [lindex [domlay::rule $key] end 0]
}

proc domlay::geometry::enclosure {key layer} {
    foreach entry [domlay::rule $key] {
        lassign $entry name across along
        if {$name eq $layer} {
            set grid [domlay::rule grid.nm]
            return [list [expr {$across / $grid}] [expr {$along / $grid}]]
        }
    }
    error "domlay: key '$key' of kit '$domlay::kit' has no layer '$layer'"
}

proc domlay::geometry::label {text layer x1 y1 x2 y2} {
    return [list $text $layer $x1 $y1 $x2 $y2]
}

proc domlay::geometry::move {shapes dx dy} {
    set moved {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lappend moved [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                           [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}
