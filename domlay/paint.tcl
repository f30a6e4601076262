namespace eval domlay::paint {}

proc domlay::paint::cell {name geometry} {
    set scale [domlay::rule grid.magic_units]
    # Coordinates are read in the units in force, which a kit's start-up file
    # may set to microns, so internal units are set before the snap grid.
    units internal
    snap internal
    load $name -silent
    if {[dict exists $geometry polygons]} {
        foreach entry [dict get $geometry polygons] {
            polygon [lindex $entry 0] {*}[lmap value [lrange $entry 1 end] {expr {$value * $scale}}]
        }
    }
    foreach shape [dict get $geometry shapes] {
        lassign $shape layer x1 y1 x2 y2
        box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        paint $layer
    }
    set ports [dict get $geometry ports]
    foreach entry [dict get $geometry labels] {
        lassign $entry text layer x1 y1 x2 y2
        box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        label $text c $layer
        set index [lsearch -exact $ports $text]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
}
