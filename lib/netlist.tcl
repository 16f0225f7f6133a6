# tclsh lib/netlist.tcl RECORD OUT: writes the subcircuit of one parameter record
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require velta

lassign $argv record out
if {$out eq ""} {
    puts stderr "usage: tclsh lib/netlist.tcl cells/NAME.params OUT.spice"
    exit 2
}
if {[catch {
    lassign [velta::record_options $record] family arguments
    set text [velta::netlist $family $arguments]
} message]} {
    puts stderr $message
    exit 1
}
file mkdir [file dirname $out]
set channel [open $out w]
puts -nonewline $channel $text
close $channel
