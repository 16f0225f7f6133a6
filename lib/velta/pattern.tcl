# Unit placement patterns

namespace eval velta {}

# Rows of A and B units with a dummy D at each end of every row.
# A row is built of blocks ABBA and BAAB in turn, so that a row of an even
# count of blocks ends in A on one side and B on the other. Below 8 fingers
# per side there is one row, else two rows, the second with A and B swapped.
proc velta::pair_row {count} {
    set row {}
    for {set i 0} {$i < $count} {incr i} {
        set block [expr {($i / 4) % 2 == 0 ? "ABBA" : "BAAB"}]
        lappend row [string index $block [expr {$i % 4}]]
    }
    return $row
}

proc velta::pair_pattern {fingers} {
    if {$fingers < 8} {
        return [list [concat D [pair_row [expr {2 * $fingers}]] D]]
    }
    set first [pair_row $fingers]
    set second [string map {A B B A} $first]
    return [list [concat D $first D] [concat D $second D]]
}

# Centroid of one letter over the rows, in unit pitches
proc velta::centroid {rows letter} {
    set x 0.0
    set y 0.0
    set count 0
    set r 0
    foreach row $rows {
        set c 0
        foreach unit $row {
            if {$unit eq $letter} {
                set x [expr {$x + $c}]
                set y [expr {$y + $r}]
                incr count
            }
            incr c
        }
        incr r
    }
    if {$count == 0} {
        error "velta: no unit $letter in the pattern"
    }
    return [list [expr {$x / $count}] [expr {$y / $count}] $count]
}
