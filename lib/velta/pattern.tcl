# Unit placement patterns

namespace eval velta {}

# Rows of A and B units with a dummy D at each end of every row.
# One row ABBA... below 8 fingers per side, else two rows, the second with A and B swapped.
proc velta::pair_pattern {fingers} {
    if {$fingers < 8} {
        set row {}
        for {set i 0} {$i < $fingers / 2} {incr i} {
            lappend row A B B A
        }
        return [list [concat D $row D]]
    }
    set first {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend first [lindex {A B B A} [expr {$i % 4}]]
    }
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
