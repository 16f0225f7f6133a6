package require tcltest
namespace import ::tcltest::*
package require velta

# the track and jumper procs draw nothing, so tclsh can run them
set velta_lib [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib velta]
source [file join $velta_lib draw.tcl]
source [file join $velta_lib mos.tcl]

proc large_pair_rows {} {
    lmap row [velta::pair_pattern 8] {lmap letter $row {velta::pair_nets $letter}}
}
proc row_tracks {row rank} {
    set lower [velta::draw::track_order [concat [lmap unit $row {lindex $unit 2}] [lmap unit $row {lindex $unit 1}]] b]
    set upper [velta::draw::track_order [lmap unit $row {lindex $unit 0}] b]
    list [velta::draw::shielded $lower $row b $rank] [velta::draw::shielded $upper $row b $rank]
}

test tracks-rank "nets in order of first appearance over the whole array" -body {
    velta::draw::net_rank [large_pair_rows] b
} -result {ga da s gb db b}
test tracks-first-row "body tracks on both sides, the source in the middle, far half listed" -body {
    row_tracks [lindex [large_pair_rows] 0] {ga da s gb db b}
} -result {{{{b shield} da s db b} db} {{{b shield} ga gb b} gb}}
# The second row starts with B, and must still keep A's tracks first, so that
# da and db span the same levels between the rows.
test tracks-second-row "the swapped row keeps the first row's order" -body {
    row_tracks [lindex [large_pair_rows] 1] {ga da s gb db b}
} -result {{{{b shield} da s db b} db} {{{b shield} ga gb b} gb}}
test tracks-mirror "a shared gate has the middle to itself" -body {
    set row [lmap letter [lindex [velta::mirror_pattern 2 2] 0] {velta::mirror_nets $letter}]
    row_tracks $row {g da s db b}
} -result {{{{b shield} da s db b} db} {{{b shield} g b} {}}}

test jumpers-sides "A's jumpers left of the array and B's right, each side outwards" -body {
    set placed [dict create left 0 right 10000 right_nets {db gb} \
        tracks [dict create {b shield} {1 9} da {2 10} s {3 11} db {4 12} b {5 13} ga {6 14} gb {7 15}]]
    velta::draw::jumper_columns $placed b
} -result {da -700 s -1300 db 10700 ga -1900 gb 11300}
test jumpers-one-row "nets on one track get no jumper" -body {
    set placed [dict create left 0 right 10000 right_nets {db} \
        tracks [dict create {b shield} 1 da 2 s 3 db 4 b 5]]
    velta::draw::jumper_columns $placed b
} -result {}
