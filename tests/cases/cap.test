package require tcltest
namespace import ::tcltest::*
package require velta

proc cap_error {args} {
    catch {velta::cap_params $args} message
    return $message
}

# letters of a grid at its point mirror, row and column counts of A
proc cap_rotated {grid} {
    set rows {}
    foreach row [lreverse $grid] {
        lappend rows [lreverse $row]
    }
    return $rows
}

proc cap_count {grid letter} {
    return [llength [lsearch -all -exact [concat {*}$grid] $letter]]
}

proc cap_column_counts {grid letter} {
    set counts {}
    for {set c 0} {$c < [llength [lindex $grid 0]]} {incr c} {
        lappend counts [llength [lsearch -all -exact [lmap row $grid {lindex $row $c}] $letter]]
    }
    return $counts
}

# parameters: 4.2 to 30 um wide, 2.9 to 30 um long, N a multiple of 1 + R
test cap-width-under "W just under the least unit" -body {
    cap_error -w 4.195 -l 5 -units 4 -ratio 1:1
} -match glob -result {*-w 4.195 um is outside 4.2 to 30 um*}
test cap-width-least "W at the least unit passes" -body {
    dict get [velta::cap_params {-w 4.2 -l 5 -units 4 -ratio 1:1}] w
} -result 4200
test cap-length-under "L just under the least unit" -body {
    cap_error -w 5 -l 2.895 -units 4 -ratio 1:1
} -match glob -result {*-l 2.895 um is outside 2.9 to 30 um*}
test cap-length-least "L at the least unit passes" -body {
    dict get [velta::cap_params {-w 5 -l 2.9 -units 4 -ratio 1:1}] l
} -result 2900
test cap-length-over "L just over the greatest unit" -body {
    cap_error -w 5 -l 30.005 -units 4 -ratio 1:1
} -match glob -result {*-l 30.005 um is outside 2.9 to 30 um*}
test cap-width-greatest "W at the greatest unit passes" -body {
    dict get [velta::cap_params {-w 30 -l 5 -units 4 -ratio 1:1}] w
} -result 30000
test cap-off-grid "W off the 5 nm grid" -body {
    cap_error -w 5.002 -l 5 -units 4 -ratio 1:1
} -match glob -result {*-w 5.002 um is off the 5 nm grid}
test cap-units-not-multiple "N one past a multiple of 1 + R" -body {
    cap_error -w 5 -l 5 -units 17 -ratio 1:3
} -match glob -result {*-units 17 is not a multiple of 4*}
test cap-units-prime "a prime N gives one row between dummy rows" -body {
    set p [velta::cap_params {-w 5 -l 5 -units 5 -ratio 1:4}]
    list [dict get $p rows] [dict get $p cols]
} -result {1 5}
test cap-units-two "two units at 1:1 leave A without a symmetric partner" -body {
    cap_error -w 5 -l 5 -units 2 -ratio 1:1
} -match glob -result {*1 A units, an odd count, and the 1 by 2 grid has no centre unit*}
test cap-odd-a-no-centre "an odd A count needs the centre of an odd grid" -body {
    cap_error -w 5 -l 5 -units 6 -ratio 1:5
} -match glob -result {*1 A units, an odd count, and the 2 by 3 grid has no centre unit*}
test cap-odd-a-centre "an odd A count takes the centre of a 3 by 3 grid" -body {
    dict get [velta::cap_params {-w 5 -l 5 -units 9 -ratio 1:2}] rows
} -result 3
test cap-search-limit "a grid past the search limit is refused" -body {
    cap_error -w 5 -l 5 -units 48 -ratio 1:3
} -match glob -result {*-units 48 at 1:3 has 134596 symmetric placements of A, more than the 25000*}
test cap-search-checkerboard "a 1:1 checkerboard needs no search" -body {
    dict get [velta::cap_params {-w 5 -l 5 -units 64 -ratio 1:1}] rows
} -result 8
test cap-search-odd-checkerboard "a 1:1 grid whose checkerboard is not point symmetric is searched" -body {
    cap_error -w 5 -l 5 -units 42 -ratio 1:1
} -match glob -result {*-units 42 at 1:1 has * symmetric placements of A, more than the 25000*}
test cap-search-72 "72 units at 1:1 take the 6 by 12 checkerboard" -body {
    set p [velta::cap_params {-w 5 -l 5 -units 72 -ratio 1:1}]
    list [dict get $p rows] [dict get $p cols]
} -result {6 12}
test cap-missing-option "every option is required" -body {
    cap_error -w 5 -l 5 -units 4
} -match glob -result {*missing option -ratio}

# grids: the most nearly square, rows no more than columns
test cap-grid-square "16 units are 4 by 4" -body {
    velta::cap_grid 16
} -result {4 4}
test cap-grid-wide "8 units are 2 by 4" -body {
    velta::cap_grid 8
} -result {2 4}
test cap-grid-prime "7 units are one row" -body {
    velta::cap_grid 7
} -result {1 7}
test cap-grid-checkerboard "72 units at 1:1 are 6 by 12, whose checkerboard is point symmetric, not 8 by 9" -body {
    velta::cap_grid 72 1
} -result {6 12}
test cap-grid-ratio "72 units at 1:2 are the most nearly square 8 by 9" -body {
    velta::cap_grid 72 2
} -result {8 9}
test cap-grid-no-checkerboard "a 1:1 count with no even-sum grid keeps the most nearly square" -body {
    velta::cap_grid 6 1
} -result {2 3}

# placement
test cap-pattern-small "2 by 2 at 1:1 puts A on a diagonal" -body {
    velta::cap_pattern 2 2 1
} -result {{A B} {B A}}
test cap-pattern-medium "4 by 4 at 1:1 is a checkerboard" -body {
    velta::cap_pattern 4 4 1
} -result {{A B A B} {B A B A} {A B A B} {B A B A}}
test cap-pattern-large "4 by 4 at 1:3 puts one A in every row and column, no two side by side" -body {
    velta::cap_pattern 4 4 3
} -result {{B A B B} {B B B A} {A B B B} {B B A B}}
test cap-pattern-centre "3 by 3 at 1:2 puts one A on the centre" -body {
    lindex [velta::cap_pattern 3 3 2] 1 1
} -result A
test cap-pattern-sparse "two A units of 16 sit where B's mean square distance from the centre is theirs" -body {
    velta::cap_pattern 4 4 7
} -result {{B A B B} {B B B B} {B B B B} {B B A B}}
test cap-pattern-single-row "one row of five at 1:4 puts A in the middle" -body {
    velta::cap_pattern 1 5 4
} -result {{B B A B B}}
# In half pitches from the centre of a 4 by 4 grid the squares sum to 160 over
# all cells. A corner is 9 + 9 = 18 out, so A at two corners sums 36 against
# B's 124: |14 * 36 - 2 * 124| = 256. A knight's place is 9 + 1 = 10 out,
# so |14 * 20 - 2 * 140| = 0.
test cap-cost-second-moment "A at the corners costs more than A at the knight's places" -body {
    set corners [velta::cap_spread_cost {{0 0} {3 3}} 4 4]
    set knight [velta::cap_spread_cost {{0 1} {3 2}} 4 4]
    list [lindex $corners 2] [lindex $knight 2] [velta::cost_less $knight $corners] [velta::cost_less $corners $knight]
} -result {256 0 1 0}
foreach {rows cols ratio} {2 2 1 4 4 1 4 4 3 2 4 1 3 3 2 2 6 2 4 6 1 4 4 7 1 5 4 6 6 1 3 5 4} {
    test cap-pattern-symmetric-$rows-$cols-$ratio "A and B map onto themselves at the point mirror" -body {
        set grid [velta::cap_pattern $rows $cols $ratio]
        expr {$grid eq [cap_rotated $grid]}
    } -result 1
    test cap-pattern-centroid-$rows-$cols-$ratio "A and B share the array's centre" -body {
        set grid [velta::cap_pattern $rows $cols $ratio]
        set centre [list [expr {($cols - 1) / 2.0}] [expr {($rows - 1) / 2.0}]]
        list [expr {[lrange [velta::centroid $grid A] 0 1] eq $centre}] \
             [expr {[lrange [velta::centroid $grid B] 0 1] eq $centre}]
    } -result {1 1}
    test cap-pattern-counts-$rows-$cols-$ratio "B holds R times A's units" -body {
        set grid [velta::cap_pattern $rows $cols $ratio]
        expr {[cap_count $grid B] == $ratio * [cap_count $grid A]}
    } -result 1
}
test cap-pattern-columns "2 by 6 at 1:2 spreads A over the columns" -body {
    cap_column_counts [velta::cap_pattern 2 6 2] A
} -result {1 0 1 1 0 1}
test cap-pattern-split "a count that does not split is refused" -body {
    catch {velta::cap_pattern 2 2 2} message
    set message
} -result {velta: 4 units cannot be split 1:2}

# the spread cost picks the least in both orders
test cap-cost-less "a smaller first figure wins whatever follows" -body {
    list [velta::cost_less {0 1 -2 9} {1 0 -5 0}] [velta::cost_less {1 0 -5 0} {0 1 -2 9}]
} -result {1 0}
test cap-cost-equal "equal costs are not less" -body {
    velta::cost_less {0 0 -2 4} {0 0 -2 4}
} -result 0
test cap-cost-distance "a larger least distance wins" -body {
    list [velta::cost_less [velta::cap_spread_cost {{0 0} {1 1}} 2 2] [velta::cap_spread_cost {{0 0} {0 1}} 2 2]] \
         [velta::cost_less [velta::cap_spread_cost {{0 0} {0 1}} 2 2] [velta::cap_spread_cost {{0 0} {1 1}} 2 2]]
} -result {1 0}
test cap-choose "every pick of 2 of 4" -body {
    velta::choose 4 2
} -result {{0 1} {0 2} {0 3} {1 2} {1 3} {2 3}}

# the dummy ring
test cap-ring "the matched grid sits in a complete ring of dummies" -body {
    velta::cap_ring {{A B} {B A}}
} -result {{D D D D} {D A B D} {D B A D} {D D D D}}

# netlist
test cap-netlist-small "one line for every unit, dummies on the ring" -body {
    set text [velta::netlist cap {-name velta_cap_small -w 5 -l 5 -units 4 -ratio 1:1}]
    list [regexp -all -line {^XCA\d+ ta ba cap_cmim w=5u l=5u$} $text] \
         [regexp -all -line {^XCB\d+ tb bb cap_cmim w=5u l=5u$} $text] \
         [regexp -all -line {^XCD\d+ sub sub cap_cmim w=5u l=5u$} $text] \
         [regexp -line {^\.subckt velta_cap_small ta ba tb bb sub$} $text]
} -result {2 2 12 1}
test cap-netlist-large "1:3 has three B units for each A" -body {
    set text [velta::netlist cap {-name velta_cap_large -w 10 -l 10 -units 16 -ratio 1:3}]
    list [regexp -all -line {^XCA\d+ ta ba } $text] [regexp -all -line {^XCB\d+ tb bb } $text] \
         [regexp -all -line {^XCD\d+ sub sub } $text]
} -result {4 12 20}
test cap-nets-unknown "an unknown letter is refused" -body {
    catch {velta::cap_nets C} message
    set message
} -result {velta: unknown unit 'C'}

