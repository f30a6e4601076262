# Runs in tclsh for netlists and in Magic for layouts. Magic passes the
# script's own arguments after its name in argv.
set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
if {[lsearch -exact $argv [info script]] < 0} {
    set arguments $argv
}
lassign $arguments what kit folder
source [file join [file dirname [file normalize [info script]]] domlay.tcl]
if {[catch {
    switch -- $what {
        netlists {domlay::write_netlists $kit $folder}
        layouts {domlay::write_layouts $kit $folder}
        table {domlay::write_table $kit $folder}
        trends {domlay::write_trends $kit $folder}
        sweep {domlay::write_sweep $kit $folder}
        default {error "build.tcl: unknown target '$what'"}
    }
} message]} {
    puts stderr "error: $message"
    if {[info commands quit] ne ""} {
        quit -noprompt
    }
    exit 1
}
puts "built $what $kit"
if {[info commands magic::drc] ne ""} {
    quit -noprompt
}
