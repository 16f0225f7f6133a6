package require tcltest
namespace import ::tcltest::*
package require velta

proc res_error {args} {
    catch {velta::res_params $args} message
    return $message
}

proc res_letters {row letter} {
    return [llength [lsearch -all -exact $row $letter]]
}

# parameters: rppd minimum W and L 0.5 um, N a multiple of 1 + R
test res-width-under-kit "W just under the rppd minimum" -body {
    res_error -w 0.495 -l 4 -units 4 -ratio 1:1
} -match glob -result {*-w 0.495 um is under the rppd minimum of 0.5 um}
test res-width-at-kit "W at the rppd minimum passes" -body {
    dict get [velta::res_params {-w 0.5 -l 4 -units 4 -ratio 1:1}] w
} -result 500
test res-length-under-kit "L just under the rppd minimum" -body {
    res_error -w 1 -l 0.495 -units 4 -ratio 1:1
} -match glob -result {*-l 0.495 um is under the rppd minimum of 0.5 um}
test res-length-at-kit "L at the rppd minimum passes where the wiring allows it" -body {
    dict get [velta::res_params {-w 0.5 -l 0.5 -units 4 -ratio 1:1}] l
} -result 500
test res-off-grid "L off the 5 nm grid" -body {
    res_error -w 1 -l 4.002 -units 4 -ratio 1:1
} -match glob -result {*-l 4.002 um is off the 5 nm grid}
test res-micron-suffix "a trailing u is accepted" -body {
    dict get [velta::res_params {-w 1u -l 20u -units 8 -ratio 1:3}] l
} -result 20000
test res-units-not-multiple "N one past a multiple of 1 + R" -body {
    res_error -w 1 -l 20 -units 9 -ratio 1:3
} -match glob -result {*-units 9 is not a multiple of 4*}
test res-units-under-group "N one under 1 + R" -body {
    res_error -w 1 -l 20 -units 3 -ratio 1:3
} -match glob -result {*-units 3 is under 4*}
test res-units-group "N equal to 1 + R passes" -body {
    dict get [velta::res_params {-w 1 -l 20 -units 3 -ratio 1:2}] units
} -result 3
test res-units-both-odd "odd A and odd B cannot share one symmetric row" -body {
    res_error -w 1 -l 10 -units 6 -ratio 1:1
} -match glob -result {*3 A and 3 B units, both odd*}
test res-units-zero "zero units" -body {
    res_error -w 1 -l 10 -units 0 -ratio 1:1
} -match glob -result {*-units 0 is under 2*}
test res-units-garbled "N not a whole number" -body {
    res_error -w 1 -l 10 -units 8.0 -ratio 1:1
} -match glob -result {*-units '8.0' is not a whole number}
test res-ratio-zero "ratio 1:0" -body {
    res_error -w 1 -l 10 -units 8 -ratio 1:0
} -match glob -result {*-ratio '1:0' is not 1:N*}
test res-ratio-garbled "ratio not a number" -body {
    res_error -w 1 -l 10 -units 8 -ratio 1:three
} -match glob -result {*-ratio '1:three' is not 1:N*}
test res-ratio-bare "a bare N is the ratio 1:N" -body {
    dict get [velta::res_params {-w 1 -l 20 -units 8 -ratio 3}] ratio
} -result 3
test res-width-garbled "W not a length" -body {
    res_error -w 0,5 -l 4 -units 4 -ratio 1:1
} -match glob -result {*-w '0,5' is not a length in um}
test res-option-unknown "an option of the MOS generators" -body {
    res_error -w 1 -l 10 -units 8 -ratio 1:1 -fingers 2
} -match glob -result {velta::resarray: unknown option -fingers*}
test res-option-missing "ratio left out" -body {
    res_error -w 1 -l 10 -units 8
} -match glob -result {*missing option -ratio}
test res-name-bad "a name that is not a cell name" -body {
    res_error -w 1 -l 10 -units 8 -ratio 1:1 -name 2res
} -match glob -result {*-name '2res' is not a cell name}

# pattern: one symmetric row between two dummies
foreach {units ratio} {4 1 8 1 8 3 12 2 10 4 16 1 24 5} {
    set rows [velta::res_pattern $units $ratio]
    set na [expr {$units / (1 + $ratio)}]
    test res-pattern-count-$units-$ratio "$units units at 1:$ratio" -body {
        set row [lindex $rows 0]
        list [llength $rows] [res_letters $row A] [res_letters $row B] [res_letters $row D]
    } -result [list 1 $na [expr {$units - $na}] 2]
    test res-pattern-centroid-$units-$ratio "A and B share one centroid" -body {
        lassign [velta::centroid $rows A] ax
        lassign [velta::centroid $rows B] bx
        expr {abs($ax - $bx) < 1e-9}
    } -result 1
    test res-pattern-dummies-$units-$ratio "dummies at both ends and nowhere else" -body {
        set row [lindex $rows 0]
        list [lindex $row 0] [lindex $row end] [expr {"D" in [lrange $row 1 end-1]}]
    } -result {D D 0}
}
test res-pattern-small "the small array" -body {
    velta::res_pattern 4 1
} -result {{D B A A B D}}
test res-pattern-large "the large array" -body {
    velta::res_pattern 8 3
} -result {{D B B A B B A B B D}}
test res-pattern-split "a count that does not split" -body {
    catch {velta::res_pattern 6 3} message
    set message
} -match glob -result {*cannot be split 1:3}

# nets: each string runs from its first port to its second through every unit once
proc res_walk {row nets letter} {
    set prefix [string tolower $letter]
    set ends {}
    foreach unit_letter $row unit $nets {
        if {$unit_letter eq $letter} {lappend ends $unit}
    }
    set node ${prefix}1
    set path $node
    foreach unit $ends {
        lassign $unit top bottom
        if {$top eq $node} {
            set node $bottom
        } elseif {$bottom eq $node} {
            set node $top
        } else {
            return "broken at $node"
        }
        lappend path $node
    }
    return $path
}
test res-nets-a "A of the large array in series" -body {
    set row [lindex [velta::res_pattern 8 3] 0]
    res_walk $row [velta::res_nets $row] A
} -result {a1 a_1 a2}
test res-nets-b "B of the large array in series" -body {
    set row [lindex [velta::res_pattern 8 3] 0]
    res_walk $row [velta::res_nets $row] B
} -result {b1 b_1 b_2 b_3 b_4 b_5 b2}
test res-nets-sides "a node joins two ends on one side" -body {
    set row [lindex [velta::res_pattern 16 1] 0]
    set sides [dict create]
    foreach unit [velta::res_nets $row] {
        lassign $unit top bottom
        dict lappend sides $top top
        dict lappend sides $bottom bottom
    }
    dict unset sides sub
    lsort -unique [dict values $sides]
} -result {{bottom bottom} top {top top}}
test res-nets-dummy "dummy ends on the body" -body {
    lindex [velta::res_nets {D A B D}] 0
} -result {sub sub}
test res-nets-unknown "a unit that is not A, B or D" -body {
    catch {velta::res_nets {D A C D}} message
    set message
} -match glob -result {*unknown unit 'C'}

# track order: every net once on its side, equal mean strap length for A and B
foreach {units ratio} {4 1 8 1 8 3 12 2} {
    test res-tracks-$units-$ratio "tracks of $units units at 1:$ratio" -body {
        set row [lindex [velta::res_pattern $units $ratio] 0]
        set nets [velta::res_nets $row]
        set order [velta::res_track_order $row $nets sub]
        set top [lsort -unique [lmap unit $nets {lindex $unit 0}]]
        set bottom [lsort -unique [lmap unit $nets {lindex $unit 1}]]
        list [expr {[lsort [dict get $order top]] eq [lsearch -all -inline -not $top sub]}] \
             [expr {[lsort [dict get $order bottom]] eq [lsearch -all -inline -not $bottom sub]}] \
             [velta::res_strap_balance $row $nets $order]
    } -result {1 1 0}
}

# netlister
proc res_devices {text} {
    return [lsearch -all -inline -glob [split $text \n] X*]
}
test res-netlist-ports "subcircuit line and port order" -body {
    set text [velta::netlist res {-name velta_res_small -w 0.5 -l 4 -units 4 -ratio 1:1}]
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt velta_res_small a1 a2 b1 b2 sub}
test res-netlist-devices "one rppd per strip, dummies on sub" -body {
    set lines [res_devices [velta::netlist res {-name r -w 1 -l 20 -units 8 -ratio 1:3}]]
    set a [llength [lsearch -all $lines {XRA* a* a* sub rppd *}]]
    set b [llength [lsearch -all $lines {XRB* b* b* sub rppd *}]]
    set d [llength [lsearch -all $lines {XRD* sub sub sub rppd *}]]
    list $a $b $d [llength $lines]
} -result {2 6 2 10}
test res-netlist-size "sizes on every strip" -body {
    set lines [res_devices [velta::netlist res {-name r -w 0.5 -l 4 -units 4 -ratio 1:1}]]
    lsort -unique [lmap line $lines {lrange $line 4 end}]
} -result {{rppd w=0.5u l=4u b=0 m=1}}
test res-netlist-bad "bad parameters stop the netlister too" -body {
    catch {velta::netlist res {-name r -w 1 -l 20 -units 6 -ratio 1:3}} message
    set message
} -match glob -result {*not a multiple of 4*}
test res-record "a res record gives the generator's options" -body {
    set path [makeFile "family res\nw 0.5\nl 4\nunits 4\nratio 1:1\n" velta_res_record.params]
    velta::record_options $path
} -result {res {-name velta_res_record -w 0.5 -l 4 -units 4 -ratio 1:1}}

# wiring of the series nodes
proc res_estimate {w l units ratio} {
    set row [lindex [velta::res_pattern $units $ratio] 0]
    format %.4f [velta::res_wiring_error $row [velta::res_nets $row] $w $l $ratio]
}
# Small array D B A A B D: A's node runs one pitch and B's three, so B has
# 2 x 0.98 um of 0.3 um Metal2 more, 1.96 x 0.088 / 0.3 = 0.575 ohm, against
# two units of 260 x 4 / 0.512 + 2 x 35 / 0.5 = 2171.25 ohm: +0.0132 %.
test res-wiring-small "the small array's estimate against the arithmetic above" -body {
    res_estimate 500 4000 4 1
} -result 0.0132
# Large array D B B A B B A B B D: A runs 3 pitches, B 7, so B has 7 - 3 x 3
# = -2 pitches of 1.48 um, -0.868 ohm, against six units of 5208.3 ohm.
test res-wiring-large "the large array reads negative" -body {
    res_estimate 1000 20000 8 3
} -result -0.0028
test res-wiring-just-under "W 0.7 um, L 0.75 um: 0.093 % is drawn" -body {
    dict get [velta::res_params {-w 0.7 -l 0.75 -units 4 -ratio 1:1}] w
} -result 700
test res-wiring-just-past "W 0.75 um, L 0.75 um: 0.103 % is refused" -body {
    res_error -w 0.75 -l 0.75 -units 4 -ratio 1:1
} -match glob -result {*-w 0.75 -l 0.75 um: the series wiring of A and B differs by about 0.10 % of the ratio, over 0.1 %*}
test res-wiring-negative "a B string short of wire is refused too" -body {
    res_error -w 2 -l 0.5 -units 8 -ratio 1:3
} -match glob -result {*differs by about -0.24 % of the ratio, over 0.1 %*}
