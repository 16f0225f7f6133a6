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

# Resistor array: units strips of A and B at ratio B:A of 1:ratio in one
# symmetric row between two dummies
proc velta::res_pattern {units ratio} {
    set na [expr {$units / (1 + $ratio)}]
    if {$na < 1 || $na * (1 + $ratio) != $units} {
        error "velta: $units units cannot be split 1:$ratio"
    }
    return [list [concat D [symmetric_row $na [expr {$units - $na}]] D]]
}

# Track order above and below a resistor row, nearest the row first.
# A strap's length grows with its track's distance from the row, so the
# tracks are ordered until A and B have the same mean strap length per unit:
# the best single swap of two tracks is taken while it helps, and when none
# does, the best pair of swaps. Starts from the order of first appearance.
proc velta::res_track_order {row nets body} {
    set order [dict create top {} bottom {}]
    foreach unit $nets {
        lassign $unit top bottom
        foreach side {top bottom} net [list $top $bottom] {
            if {$net ne $body && $net ni [dict get $order $side]} {
                dict lappend order $side $net
            }
        }
    }
    set best [res_strap_balance $row $nets $order]
    while {$best != 0} {
        set next [res_best_swap $row $nets $order $best]
        if {$next eq ""} {
            set limit $best
            foreach candidate [res_swaps $order] {
                set found [res_best_swap $row $nets $candidate $limit]
                if {$found ne ""} {
                    set next $found
                    set limit [lindex $found 0]
                }
            }
        }
        if {$next eq ""} break
        lassign $next best order
    }
    return $order
}

# |nB sum(A levels) - nA sum(B levels)| over both straps of every unit
proc velta::res_strap_balance {row nets order} {
    set sum [dict create A 0 B 0]
    set count [dict create A 0 B 0]
    foreach letter $row unit $nets {
        if {$letter ni {A B}} continue
        lassign $unit top bottom
        dict incr sum $letter [expr {[lsearch -exact [dict get $order top] $top] + [lsearch -exact [dict get $order bottom] $bottom]}]
        dict incr count $letter
    }
    return [expr {abs([dict get $count B] * [dict get $sum A] - [dict get $count A] * [dict get $sum B])}]
}

# Every order one swap of two tracks away
proc velta::res_swaps {order} {
    set result {}
    foreach side {top bottom} {
        set list [dict get $order $side]
        for {set i 0} {$i < [llength $list]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
                set swapped $list
                lset swapped $i [lindex $list $j]
                lset swapped $j [lindex $list $i]
                lappend result [dict replace $order $side $swapped]
            }
        }
    }
    return $result
}

# The swap that lowers the balance most below limit, as {balance order}, or ""
proc velta::res_best_swap {row nets order limit} {
    set found ""
    foreach candidate [res_swaps $order] {
        set balance [res_strap_balance $row $nets $candidate]
        if {$balance < $limit} {
            set limit $balance
            set found [list $balance $candidate]
        }
    }
    return $found
}

# Ratio error in % that the Metal2 runs of the series nodes add to B/(R A).
# A node joins two strip ends along its track, so its run is the distance of
# the two strips. Ports sit on their via and add no run, and every strip end
# has the same contact and via, so only the runs differ between A and B. The
# body is the kit's typical rppd (260 ohm/sq, width grown by 12 nm, 35 ohm um
# per head) and Metal2 is 88 mohm/sq on the drawn track.
proc velta::res_wiring_error {row nets w l ratio} {
    variable track
    variable strip_space
    set pitch [expr {($w + $strip_space) / 1000.0}]
    set positions [dict create]
    set i 0
    foreach letter $row unit $nets {
        foreach net $unit {
            if {$net ni [res_ports]} {
                dict lappend positions [list $letter $net] $i
            }
        }
        incr i
    }
    set run [dict create A 0 B 0]
    set count [dict create A 0 B 0]
    dict for {key places} $positions {
        dict incr run [lindex $key 0] [expr {[tcl::mathfunc::max {*}$places] - [tcl::mathfunc::min {*}$places]}]
    }
    foreach letter $row {
        if {$letter in {A B}} {
            dict incr count $letter
        }
    }
    set ohms [expr {([dict get $run B] - $ratio * [dict get $run A]) * $pitch * 0.088 / ($track / 1000.0)}]
    set w_um [expr {$w / 1000.0}]
    set unit [expr {260.0 * $l / 1000.0 / ($w_um + 0.012) + 70.0 / $w_um}]
    return [expr {100.0 * $ohms / ([dict get $count B] * $unit)}]
}

# MIM array: rows by cols matched units, the most nearly square grid that
# holds them with rows no more than cols. At 1:1 a grid whose checkerboard is
# point symmetric (rows + cols even) comes first, since it needs no search.
proc velta::cap_grid {units {ratio 1}} {
    set grids {}
    for {set rows [expr {int(sqrt($units))}]} {$rows >= 1} {incr rows -1} {
        if {$units % $rows == 0} {
            lappend grids [list $rows [expr {$units / $rows}]]
        }
    }
    if {$ratio == 1} {
        foreach grid $grids {
            if {([lindex $grid 0] + [lindex $grid 1]) % 2 == 0} {
                return $grid
            }
        }
    }
    return [lindex $grids 0]
}

# Matched units of a MIM array, bottom row first, A and B placed point
# symmetric about the array's centre. Every placement of A by pairs of cells
# that map onto each other is tried, and the best is kept: A spread as evenly
# as the count allows over the rows and then the columns, then A and B at the
# same mean square distance from the centre, so that a gradient that grows
# with the square of the distance cancels too, then the largest least
# distance between two A units, then the fewest A units at that distance.
# Ties keep the first placement found, so the pattern is repeatable. At 1:1
# a checkerboard that is point symmetric is taken without a search. The mean
# square distances are taken at the unit pitches in x and y, the least
# distance in grid steps.
proc velta::cap_pattern {rows cols ratio {pitch_x 1} {pitch_y 1}} {
    set units [expr {$rows * $cols}]
    set na [expr {$units / (1 + $ratio)}]
    if {$na < 1 || $na * (1 + $ratio) != $units} {
        error "velta: $units units cannot be split 1:$ratio"
    }
    if {$ratio == 1 && ($rows + $cols) % 2 == 0} {
        set grid {}
        for {set r 0} {$r < $rows} {incr r} {
            set row {}
            for {set c 0} {$c < $cols} {incr c} {
                lappend row [expr {($r + $c) % 2 == 0 ? "A" : "B"}]
            }
            lappend grid $row
        }
        return $grid
    }
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mate [list [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]]
            set cell [list $r $c]
            if {$cell eq $mate} {
                set centre [list $cell]
            } elseif {[lindex $mate 0] * $cols + [lindex $mate 1] > $r * $cols + $c} {
                lappend pairs [list $cell $mate]
            }
        }
    }
    set take [expr {$na / 2}]
    set fixed {}
    if {$na % 2 == 1} {
        if {$centre eq ""} {
            error "velta: $na A units cannot be placed point symmetric in $rows by $cols"
        }
        set fixed $centre
    }
    set best {}
    set best_cost {}
    foreach chosen [choose [llength $pairs] $take] {
        set cells $fixed
        foreach index $chosen {
            lappend cells {*}[lindex $pairs $index]
        }
        set cost [cap_spread_cost $cells $rows $cols $pitch_x $pitch_y]
        if {$best_cost eq "" || [cost_less $cost $best_cost]} {
            set best $cells
            set best_cost $cost
        }
    }
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $cols} {incr c} {
            lappend row [expr {[list $r $c] in $best ? "A" : "B"}]
        }
        lappend grid $row
    }
    return $grid
}

# Every way to pick k of 0..n-1, in increasing order
proc velta::choose {n k {first 0}} {
    if {$k == 0} {
        return [list {}]
    }
    set result {}
    for {set i $first} {$i <= $n - $k} {incr i} {
        foreach rest [choose $n [expr {$k - 1}] [expr {$i + 1}]] {
            lappend result [concat $i $rest]
        }
    }
    return $result
}

# Lexicographic cost of A's cells: row spread, column spread, the difference
# of A's and B's mean square distance from the centre, minus the least squared
# distance in grid steps, the count of pairs at that distance. The mean square
# distances are taken in half pitches scaled by the pitches, and compared as
# whole numbers, n_B sum_A against n_A sum_B.
proc velta::cap_spread_cost {cells rows cols {pitch_x 1} {pitch_y 1}} {
    set per_row [lrepeat $rows 0]
    set per_col [lrepeat $cols 0]
    foreach cell $cells {
        lassign $cell r c
        lset per_row $r [expr {[lindex $per_row $r] + 1}]
        lset per_col $c [expr {[lindex $per_col $c] + 1}]
    }
    set cost {}
    foreach counts [list $per_row $per_col] {
        set spread 0
        foreach count $counts {
            set spread [expr {$spread + ($count * [llength $counts] - [llength $cells]) ** 2}]
        }
        lappend cost $spread
    }
    set sum_a 0
    set sum_all 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set square [expr {((2 * $r - $rows + 1) * $pitch_y) ** 2 + ((2 * $c - $cols + 1) * $pitch_x) ** 2}]
            incr sum_all $square
            if {[list $r $c] in $cells} {
                incr sum_a $square
            }
        }
    }
    set na [llength $cells]
    set nb [expr {$rows * $cols - $na}]
    lappend cost [expr {abs($nb * $sum_a - $na * ($sum_all - $sum_a))}]
    set least {}
    set at_least 0
    foreach a $cells {
        foreach b $cells {
            if {$a >= $b} continue
            set d [expr {([lindex $a 0] - [lindex $b 0]) ** 2 + ([lindex $a 1] - [lindex $b 1]) ** 2}]
            if {$least eq "" || $d < $least} {
                set least $d
                set at_least 1
            } elseif {$d == $least} {
                incr at_least
            }
        }
    }
    if {$least eq ""} {
        set least 0
    }
    return [concat $cost [expr {-$least}] $at_least]
}

proc velta::cost_less {a b} {
    foreach x $a y $b {
        if {$x < $y} {return 1}
        if {$x > $y} {return 0}
    }
    return 0
}

# The matched grid with a complete ring of dummies D around it
proc velta::cap_ring {grid} {
    set cols [llength [lindex $grid 0]]
    set edge [lrepeat [expr {$cols + 2}] D]
    set rows [list $edge]
    foreach row $grid {
        lappend rows [concat D $row D]
    }
    lappend rows $edge
    return $rows
}

# The full grid of a MIM array from its parameters, dummies included
proc velta::cap_units {p} {
    variable mim_gap
    set pitch_x [expr {[dict get $p w] + [dict get $mim_gap x]}]
    set pitch_y [expr {[dict get $p l] + [dict get $mim_gap y]}]
    return [cap_ring [cap_pattern [dict get $p rows] [dict get $p cols] [dict get $p ratio] $pitch_x $pitch_y]]
}
