namespace eval domlay::netlist {}

proc domlay::netlist::subcircuit {name ports type w l devices} {
    set prefix [domlay::rule mos.prefix]
    set model [domlay::rule mos.$type.model]
    set suffix [domlay::rule mos.size_suffix]
    set lines [list ".subckt $name [join $ports]"]
    set index 0
    foreach device $devices {
        incr index
        lappend lines "${prefix}M$index [join $device] $model w=$w$suffix l=$l$suffix"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}
