package require tcltest
namespace import ::tcltest::*
package require velta

proc letters {rows letter} {
    set n 0
    foreach row $rows {
        foreach unit $row {
            if {$unit eq $letter} {incr n}
        }
    }
    return $n
}

foreach fingers {2 4 6 8 10 12 16} {
    set rows [velta::pair_pattern $fingers]
    if {$fingers % 4 == 0 || $fingers >= 8} {
        test pattern-ends-$fingers "A and B hold equally many row ends" -body {
            set ends [concat {*}[lmap row $rows {list [lindex $row 1] [lindex $row end-1]}]]
            expr {[llength [lsearch -all $ends A]] - [llength [lsearch -all $ends B]]}
        } -result 0
    }
    test pattern-count-$fingers "A and B each have $fingers units" -body {
        list [letters $rows A] [letters $rows B]
    } -result [list $fingers $fingers]
    test pattern-centroid-$fingers "A and B share one centroid" -body {
        lassign [velta::centroid $rows A] ax ay
        lassign [velta::centroid $rows B] bx by
        list [expr {abs($ax - $bx) < 1e-9}] [expr {abs($ay - $by) < 1e-9}]
    } -result {1 1}
    test pattern-dummies-$fingers "every row ends in dummies" -body {
        set ends {}
        foreach row $rows {
            lappend ends [lindex $row 0] [lindex $row end] [expr {"D" in [lrange $row 1 end-1]}]
        }
        lsort -unique $ends
    } -result {0 D}
}
test pattern-rows "one row below 8 fingers, two from 8" -body {
    list [llength [velta::pair_pattern 6]] [llength [velta::pair_pattern 8]]
} -result {1 2}
test pattern-abba "two per side is ABBA, so A holds both ends" -body {
    velta::pair_pattern 2
} -result {{D A B B A D}}
test pattern-six "six per side ends in A on both sides" -body {
    velta::pair_pattern 6
} -result {{D A B B A B A A B A B B A D}}
test pattern-swap "second row swaps A and B" -body {
    velta::pair_pattern 8
} -result {{D A B B A B A A B D} {D B A A B A B B A D}}
test pattern-medium "four per side is ABBA BAAB, one side at each end" -body {
    velta::pair_pattern 4
} -result {{D A B B A B A A B D}}
test centroid-moved "a moved unit breaks the centroid" -body {
    set rows {{D A B A B D}}
    lassign [velta::centroid $rows A] ax
    lassign [velta::centroid $rows B] bx
    expr {$bx - $ax}
} -result 1.0
test centroid-missing "a letter that is not there" -body {
    catch {velta::centroid {{D A B B A D}} C} message
    set message
} -match glob -result {*no unit C*}

# symmetric rows for the mirror and the resistor array
foreach {na nb} {1 2 2 1 2 2 2 4 2 8 3 2 2 3 4 4 2 6 4 12 6 6 8 2} {
    set row [velta::symmetric_row $na $nb]
    test symmetric-$na-$nb "$na A and $nb B: counts, one centroid, a mirror image" -body {
        lassign [velta::centroid [list $row] A] ax - count_a
        lassign [velta::centroid [list $row] B] bx - count_b
        list $count_a $count_b [expr {abs($ax - $bx) < 1e-9}] [expr {$row eq [lreverse $row]}]
    } -result [list $na $nb 1 1]
}
test symmetric-spread "A spread over each half" -body {
    velta::symmetric_row 4 12
} -result {B B A B B B A B B A B B B A B B}
test symmetric-both-odd "two odd groups" -body {
    catch {velta::symmetric_row 3 5} message
    set message
} -match glob -result {*cannot share one symmetric row*}
test symmetric-empty "an empty group" -body {
    catch {velta::symmetric_row 0 4} message
    set message
} -match glob -result {*at least one unit*}
test mirror-pattern "the three acceptance mirrors" -body {
    list [velta::mirror_pattern 2 1] [velta::mirror_pattern 2 2] [velta::mirror_pattern 2 4]
} -result {{{D B A A B D}} {{D B A B B A B D}} {{D B B A B B B B A B B D}}}
