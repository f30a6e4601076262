namespace eval domlay {
    variable root [file dirname [file normalize [info script]]]
    variable kit ""
    variable rules [dict create]
    variable rulenames [dict create]
}

proc domlay::kits {} {
    variable root
    set kits {}
    foreach path [lsort [glob -nocomplain -directory [file join $root rules] *.tcl]] {
        lappend kits [file rootname [file tail $path]]
    }
    return $kits
}

# The table is read in a safe interpreter that knows only `key`, so a table
# can set values and nothing else.
proc domlay::read_table {kit path} {
    if {![file readable $path]} {
        error "domlay: kit '$kit' has no rule table (tables exist for: [join [kits] {, }])"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    interp alias $reader key {} domlay::table_key $kit
    variable loading [dict create]
    variable loading_names [dict create]
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "domlay: rule table of kit '$kit' is garbled: $message"
    }
    return [list $loading $loading_names]
}

proc domlay::table_key {kit args} {
    variable loading
    variable loading_names
    if {[llength $args] < 2 || [llength $args] > 3} {
        error "key takes a name, a value and an optional rule name, got '$args'"
    }
    lassign $args name value rulename
    if {![regexp {^[a-z0-9_]+(\.[a-z0-9_]+)*$} $name]} {
        error "bad key name '$name'"
    }
    if {[dict exists $loading $name]} {
        error "key '$name' is given twice"
    }
    dict set loading $name $value
    dict set loading_names $name $rulename
}

proc domlay::use {kit {path ""}} {
    variable root
    variable rules
    variable rulenames
    if {$path eq ""} {
        set path [file join $root rules $kit.tcl]
    }
    lassign [read_table $kit $path] table names
    set domlay::kit $kit
    set rules $table
    set rulenames $names
    # the coil's windows depend on the table
    unset -nocomplain coil::windows
    return $kit
}

proc domlay::rule {name} {
    variable rules
    variable kit
    if {$kit eq ""} {
        error "domlay: no kit in use (call domlay::use first)"
    }
    if {![dict exists $rules $name]} {
        error "domlay: rule table of kit '$kit' has no key '$name'"
    }
    return [dict get $rules $name]
}

proc domlay::has_rule {name} {
    variable rules
    return [dict exists $rules $name]
}

proc domlay::rulename {name} {
    variable rulenames
    rule $name
    set text [dict get $rulenames $name]
    if {$text eq ""} {
        return $name
    }
    return $text
}

# A rule in nm becomes grid steps here, once. A value off the grid is a
# table error, not something to round.
proc domlay::steps {name} {
    set value [rule $name]
    set grid [rule grid.nm]
    if {![string is integer -strict $value]} {
        error "domlay: key '$name' of kit '$domlay::kit' is not a whole number of nm: '$value'"
    }
    if {$value % $grid != 0} {
        error "domlay: key '$name' of kit '$domlay::kit' ($value nm) is off the $grid nm grid"
    }
    return [expr {$value / $grid}]
}

# The space in grid steps that a metal line of this width keeps from other
# nets: the ordinary space, or that of the widest wide-metal rule whose
# width it reaches. The rules are applied whatever the parallel run, and a
# rule with empty keys is not in the kit.
proc domlay::metal_space {metal width} {
    set space [steps $metal.space]
    foreach rule {wide wider} {
        if {[rule $metal.${rule}_width] ne "" && $width >= [steps $metal.${rule}_width]} {
            set space [expr {max($space, [steps $metal.${rule}_space])}]
        }
    }
    return $space
}

# An area rule in nm2 becomes square grid steps.
proc domlay::area_steps {name} {
    set value [rule $name]
    set square [expr {[rule grid.nm] ** 2}]
    if {![string is integer -strict $value] || $value % $square != 0} {
        error "domlay: key '$name' of kit '$domlay::kit' is not a whole number of square grid steps: '$value' nm2"
    }
    return [expr {$value / $square}]
}

proc domlay::snap {um} {
    set grid [rule grid.nm]
    return [expr {int(round($um * 1000.0 / $grid))}]
}

proc domlay::um {steps} {
    return [expr {$steps * [rule grid.nm] / 1000.0}]
}

proc domlay::format_um {steps} {
    return [string trimright [string trimright [format %.4f [um $steps]] 0] .]
}

foreach part {geometry netlist mos guard mirror ccpair resarray caparray coil paint} {
    source [file join $domlay::root $part.tcl]
}
unset part

# A kit's gallery, or with a part named its file gallery/KIT_PART.tcl, such
# as the coil sweep.
proc domlay::gallery {kit {part ""}} {
    variable root
    set file [expr {$part eq "" ? $kit : "${kit}_$part"}]
    set path [file join [file dirname $root] gallery $file.tcl]
    if {![file readable $path]} {
        error "domlay: kit '$kit' has no gallery[expr {$part eq "" ? "" : " $part"}]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    variable cells {}
    interp alias $reader cell {} apply {{name generator parameters} {
        lappend domlay::cells [list $name $generator $parameters]
    }}
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "domlay: gallery of kit '$kit' is garbled: $message"
    }
    return $cells
}

proc domlay::write_netlists {kit folder} {
    use $kit
    file mkdir $folder
    foreach entry [gallery $kit] {
        lassign $entry name generator parameters
        set channel [open [file join $folder $name.spice] w]
        puts -nonewline $channel [${generator}::netlist $name $parameters]
        close $channel
    }
}

# Every key of the table as one JSON object of strings, for the model builder.
proc domlay::write_table {kit folder} {
    variable rules
    use $kit
    file mkdir $folder
    set pairs {}
    foreach name [lsort [dict keys $rules]] {
        set value [string map {\\ \\\\ \" \\\"} [dict get $rules $name]]
        lappend pairs "  \"$name\": \"$value\""
    }
    set channel [open [file join $folder rules.json] w]
    puts $channel "\{\n[join $pairs ",\n"]\n\}"
    close $channel
}

# The transformers of section 4.4 of Monolithic Transformers for RF
# Electronics, 54 of them, at S of 10 um.
proc domlay::trend_grid {} {
    set points {}
    foreach w {10 15 20} {
        foreach din {120 135 150} {
            foreach {np ns} {3 4 4 4 4 5 5 5 5 6 6 6} {
                lappend points [list trend_${np}x${ns}_w${w}_din${din} \
                                    [list mode transformer np $np ns $ns w $w s 10 din $din]]
            }
        }
    }
    return $points
}

# One geometry record a point, or NAME.refused with the generator's message.
# Only the coil's own refusals make a refused point. Any other error, a
# missing rule key for one, stops the step. The list of points is written
# last, so a step that stopped leaves none for the report to read.
proc domlay::write_trends {kit folder} {
    use $kit
    file mkdir $folder
    set manifest [file join $folder points.json]
    file delete $manifest
    set entries {}
    foreach point [trend_grid] {
        lassign $point name parameters
        set base [file join $folder $name]
        file delete $base.json $base.refused
        if {[catch {coil::check $parameters} message]} {
            if {![string match "domlay::coil: *" $message]} {
                return -code error $message
            }
            set channel [open $base.refused w]
            puts $channel $message
        } else {
            set channel [open $base.json w]
            puts -nonewline $channel [coil::record $name $parameters]
        }
        close $channel
        dict with parameters {}
        lappend entries "  {\"name\": \"$name\", \"mode\": \"$mode\", \"np\": $np, \"ns\": $ns,\
                         \"w_um\": $w, \"s_um\": $s, \"din_um\": $din}"
    }
    set channel [open $manifest w]
    puts $channel "\{\"kit\": \"$kit\", \"points\": \[\n[join $entries ",\n"]\n\]\}"
    close $channel
}

# Layouts, schematics and records of the coil sweep, and a signoff
# configuration that lists them for drc. A refused point is printed and
# skipped.
proc domlay::write_sweep {kit folder} {
    use $kit
    file mkdir $folder
    set names {}
    set cells {}
    foreach entry [gallery $kit sweep] {
        lassign $entry name generator parameters
        if {$generator ne "coil"} {
            error "domlay: the sweep of kit '$kit' holds $name, which is no coil"
        }
        if {[catch {coil::check $parameters} message]} {
            puts "refused $name: $message"
            continue
        }
        coil::draw $name $parameters
        gds write [file join $folder $name.gds]
        foreach {suffix text} [list spice [coil::netlist $name $parameters] json [coil::record $name $parameters]] {
            set channel [open [file join $folder $name.$suffix] w]
            puts -nonewline $channel $text
            close $channel
        }
        lappend names "    \"$name\","
        set ports [expr {[dict get $parameters mode] eq "tcoil" ? "A B CT" : "P1 P2 S1 S2"}]
        lappend cells "\[\[cell\]\]\nname = \"$name\"\nports = \"$ports\"\n"
    }
    set channel [open [file join $folder sweep.toml] w]
    puts $channel "include = \"signoff/domlay_$kit.limits.toml\"\nname = \"coil_sweep_$kit\"\n"
    puts $channel "\[library\]\ncells = \[\n[join $names \n]\n\]"
    puts $channel "layout = \"$folder/{cell}.gds\"\nschematic = \"$folder/{cell}.spice\"\n"
    puts -nonewline $channel [join $cells \n]
    close $channel
}

proc domlay::write_layouts {kit folder} {
    use $kit
    file mkdir $folder
    foreach entry [gallery $kit] {
        lassign $entry name generator parameters
        ${generator}::draw $name $parameters
        gds write [file join $folder $name.gds]
        if {[info commands ${generator}::record] ne ""} {
            set channel [open [file join $folder $name.json] w]
            puts -nonewline $channel [${generator}::record $name $parameters]
            close $channel
        }
    }
}
