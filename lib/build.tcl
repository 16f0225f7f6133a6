# magic -dnull -noconsole -rcfile <kit magicrc> lib/build.tcl RECORD GDS
# Draws one parameter record and writes its GDS.
lappend auto_path [file dirname [file normalize [info script]]]
package require velta

# Magic's own quit leaves with status 0, so a refusal must call exit itself
proc fail {message} {
    puts stderr $message
    exit 1
}

set arguments [lrange $argv [expr {[llength $argv] - 2}] end]
lassign $arguments record gds
if {![string match *.gds $gds]} {
    fail "usage: magic ... lib/build.tcl cells/NAME.params OUT.gds"
}
if {[catch {
    lassign [velta::record_options $record] family options
    drc off
    set generator [dict get $velta::generators $family]
    set cell [velta::$generator {*}$options]
    select top cell
    file mkdir [file dirname $gds]
    gds write $gds
} message]} {
    fail $message
}
quit -noprompt
