package require tcltest
namespace import ::tcltest::*
package require velta

proc device_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {lappend lines $line}
    }
    return $lines
}

test netlist-ports "subcircuit line and port order" -body {
    set text [velta::netlist pair {-name velta_pair_small -w 1 -l 0.5 -fingers 2 -type nmos}]
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt velta_pair_small da db ga gb s b}
test netlist-devices "one device per finger and dummy" -body {
    set lines [device_lines [velta::netlist pair {-name p -w 2 -l 2 -fingers 8 -type nmos}]]
    set a [llength [lsearch -all $lines {XMA* da ga s b *}]]
    set b [llength [lsearch -all $lines {XMB* db gb s b *}]]
    set d [llength [lsearch -all $lines {XMD* b b b b *}]]
    list $a $b $d [llength $lines]
} -result {8 8 4 20}
test netlist-size "sizes in um on every device" -body {
    set lines [device_lines [velta::netlist pair {-name p -w 2 -l 0.13 -fingers 2 -type pmos}]]
    lsort -unique [lmap line $lines {lrange $line 5 end}]
} -result {{sg13_lv_pmos w=2u l=0.13u ng=1 m=1}}
test netlist-bad "bad parameters stop the netlister too" -body {
    catch {velta::netlist pair {-name p -w 2 -l 0.1 -fingers 2 -type nmos}} message
    set message
} -match glob -result {*under the sg13_lv_nmos minimum*}
test netlist-family "unknown family" -body {
    catch {velta::netlist nokit {-name p}} message
    set message
} -match glob -result {*no netlister for family 'nokit'}
test netlist-mirror-ports "mirror subcircuit line" -body {
    set text [velta::netlist mirror {-name velta_mirror_large -w 2 -l 2 -fingers 2 -ratio 1:4 -type pmos}]
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt velta_mirror_large da db g s b}
test netlist-mirror-devices "reference, output and dummy fingers" -body {
    set lines [device_lines [velta::netlist mirror {-name m -w 2 -l 1 -fingers 2 -ratio 2 -type nmos}]]
    set a [llength [lsearch -all $lines {XMA* da g s b sg13_lv_nmos w=2u l=1u *}]]
    set b [llength [lsearch -all $lines {XMB* db g s b sg13_lv_nmos w=2u l=1u *}]]
    set d [llength [lsearch -all $lines {XMD* b b b b *}]]
    list $a $b $d [llength $lines]
} -result {2 4 2 8}
