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

# One mirror-symmetric row of na A units and nb B units, no dummies.
# A is spread evenly over the left half and the right half is its mirror
# image, so both centroids fall on the row's centre. An odd group takes the
# middle place; two odd groups cannot share one symmetric row.
proc velta::symmetric_row {na nb} {
    if {$na < 1 || $nb < 1} {
        error "velta: a symmetric row needs at least one unit of A and of B"
    }
    if {$na % 2 == 1 && $nb % 2 == 1} {
        error "velta: $na A and $nb B units cannot share one symmetric row; one count must be even"
    }
    set half [expr {($na + $nb) / 2}]
    set a_half [expr {$na / 2}]
    set left [lrepeat $half B]
    for {set i 0} {$i < $a_half} {incr i} {
        lset left [expr {int(($i + 0.5) * $half / $a_half)}] A
    }
    set middle {}
    if {$na % 2 == 1} {
        set middle A
    } elseif {$nb % 2 == 1} {
        set middle B
    }
    return [concat $left $middle [lreverse $left]]
}

# Mirror: the reference A of fingers units and the output B of ratio times as
# many, in one row between two dummies
proc velta::mirror_pattern {fingers ratio} {
    return [list [concat D [symmetric_row $fingers [expr {$fingers * $ratio}]] D]]
}
