# cap_cmim array with its plate wiring and dummy ties

# MIM unit array. Each unit is a cap_cmim with its Metal5 bottom plate 0.6 um
# beyond the MIM (MIM.c) and its TopMetal1 top plate over the Vmim field,
# 0.5 um inside the MIM, which keeps it away from the neighbours' plates.
namespace eval velta::draw {
    variable mim_border 600
    variable mim_inset 500
    # a column gap holds one TopMetal2 lane over one Metal4 track
    variable lane_gap [dict get $::velta::mim_gap x]
    variable row_gap [dict get $::velta::mim_gap y]
    variable lane 2000
    variable via6 1900
    # bottom-plate tab into the column gap: its Via4 0.27 um off the gap's
    # centre on the unit's own side and 0.81 um clear of every MIM (MIM.i)
    variable tab 300
    variable tab_via 270
    variable gap_track 830
    # Metal3 bar that joins the tracks of one net, beyond the dummy rows
    variable bar 2700
    # dummy tie: TopVia1 1.117 um clear of the Vmim field, TopMetal1 0.32 um round it
    variable tie_near 920
    variable tie_far 1540
    variable tie_metal 1640
    variable tie_end 1860
    variable tie_tab 1000
    # TopMetal1 bus 1.64 um clear of the dummies' ties (TM1.b)
    variable bus 2000
    variable bus_near 3500
    variable mim_ring_gap 1000
}

# A MIM array: rows of units from the bottom, each A, B or the dummy D, the
# dummies a complete ring. A's top and bottom plates are ports ta and ba, B's
# tb and bb; dummies are tied to the ptap guard ring, which is the body.
# Returns the ring's outer box and the origin of every unit by letter.
proc velta::draw::cap_array {w l grid ports body} {
    variable layers
    set placed [mim_units $w $l $grid]
    set gaps [column_gaps $placed]
    set sides [matched_sides $placed $gaps]
    set buses [top_plates $placed $gaps $sides]
    set bars [bottom_plates $placed $gaps $sides]
    set box [mim_ring_box $placed $buses]
    dummy_ties $placed $box
    set outer [guard_ring [dict get $layers nmos] $box]
    cap_labels $ports $buses $bars $box $body
    return [dict create outer $outer units [dict get $placed units]]
}

# Units on a grid of pitch W + 2.4 um by L + 2.6 um, the lower left MIM at 0 0
proc velta::draw::mim_units {w l grid} {
    variable lane_gap
    variable row_gap
    set pitch_x [expr {$w + $lane_gap}]
    set pitch_y [expr {$l + $row_gap}]
    set units [dict create A {} B {} D {}]
    set r 0
    foreach row $grid {
        set c 0
        foreach letter $row {
            set x [expr {$c * $pitch_x}]
            set y [expr {$r * $pitch_y}]
            mim_unit $x $y $w $l
            dict lappend units $letter [list $x $y $r $c]
            incr c
        }
        incr r
    }
    set rows [llength $grid]
    return [dict create w $w l $l pitch_x $pitch_x pitch_y $pitch_y rows $rows \
                cols [llength [lindex $grid 0]] units $units \
                top [expr {($rows - 1) * $pitch_y + $l}]]
}

proc velta::draw::mim_unit {x y w l} {
    variable mim_border
    variable mim_inset
    rect m5 [expr {$x - $mim_border}] [expr {$y - $mim_border}] [expr {$x + $w + $mim_border}] [expr {$y + $l + $mim_border}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + $mim_inset}] [expr {$y + $mim_inset}] [expr {$x + $w - $mim_inset}] [expr {$y + $l - $mim_inset}]
}

# The gaps between columns, from the left, each {x lane track}: the
# TopMetal2 lanes take ta and tb in turn, and under each lane runs the Metal4
# track of the other capacitor's bottom plate, so that no top-plate lane ever
# crosses its own capacitor's bottom-plate wiring. A lane or track that no
# unit joins is tied to the ring instead of its net, since on its net it would
# only add to that capacitor's wiring.
proc velta::draw::column_gaps {placed} {
    variable lane_gap
    set gaps {}
    for {set k 0} {$k < [dict get $placed cols] - 1} {incr k} {
        set x [expr {($k + 1) * [dict get $placed pitch_x] - $lane_gap / 2}]
        lappend gaps [expr {$k % 2 == 0 ? [list $x ta bb] : [list $x tb ba]}]
    }
    return $gaps
}

# Every matched unit with the gap of its lane and the gap of its track, each
# {side x}: its top plate joins the lane of its own net on one side, its
# bottom plate the track of its own net on the other.
proc velta::draw::matched_sides {placed gaps} {
    set result {}
    foreach letter {A B} net {ta tb} {
        foreach unit [dict get $placed units $letter] {
            lassign $unit x y r c
            set left [list left [lindex $gaps [expr {$c - 1}] 0]]
            set right [list right [lindex $gaps $c 0]]
            set sides [expr {[lindex $gaps [expr {$c - 1}] 1] eq $net ? [list $left $right] : [list $right $left]}]
            lappend result [list $x [expr {$y + [dict get $placed l] / 2}] {*}$sides]
        }
    }
    return $result
}

# A unit's TopVia2 at the side of its top plate nearest a lane and the
# TopMetal2 stub across to that lane
proc velta::draw::lane_stub {x y_mid w side lane_x} {
    variable lane
    variable via6
    variable mim_inset
    if {$side eq "left"} {
        set via_x0 [expr {$x + $mim_inset}]
        set stub [list [expr {$lane_x - $lane / 2}] [expr {$via_x0 + $via6}]]
    } else {
        set via_x0 [expr {$x + $w - $mim_inset - $via6}]
        set stub [list $via_x0 [expr {$lane_x + $lane / 2}]]
    }
    rect via6 $via_x0 [expr {$y_mid - $via6 / 2}] [expr {$via_x0 + $via6}] [expr {$y_mid + $via6 / 2}]
    rect m7 [lindex $stub 0] [expr {$y_mid - $lane / 2}] [lindex $stub 1] [expr {$y_mid + $lane / 2}]
}

# A unit's Metal5 tab from its bottom plate into a gap, with its Via4 onto
# the gap's track 0.27 um off the centre on the unit's own side
proc velta::draw::track_tab {x y_mid w side track_x} {
    variable tab
    variable tab_via
    variable mim_border
    if {$side eq "left"} {
        set via_x [expr {$track_x + $tab_via}]
        rect m5 [expr {$via_x - 145}] [expr {$y_mid - $tab / 2}] [expr {$x - $mim_border + 100}] [expr {$y_mid + $tab / 2}]
    } else {
        set via_x [expr {$track_x - $tab_via}]
        rect m5 [expr {$x + $w + $mim_border - 100}] [expr {$y_mid - $tab / 2}] [expr {$via_x + 145}] [expr {$y_mid + $tab / 2}]
    }
    rect via4 [expr {$via_x - 100}] [expr {$y_mid - 100}] [expr {$via_x + 100}] [expr {$y_mid + 100}]
}

# The dummy of the top row left of gap k, which ties the gap's unused lane
# or track to the ring: returns its x and middle
proc velta::draw::gap_dummy {placed k} {
    set row [expr {[dict get $placed rows] - 1}]
    foreach unit [dict get $placed units D] {
        lassign $unit x y r c
        if {$r == $row && $c == $k} {
            return [list $x [expr {$y + [dict get $placed l] / 2}]]
        }
    }
    error "velta: no dummy above gap $k"
}

# Top plates: each matched unit drops a TopVia2 at the side of its top plate
# nearest its lane and joins the lane with a TopMetal2 stub. The lanes end on
# TopMetal1 buses beyond the dummy rows, ta's above the array and tb's below
# it, each joined by one TopVia2 a lane; a lane stops at the far edge of the
# dummy row on its other end. A stack of vias at the outer end of each bus
# brings the net down to a Metal2 pad. Returns each bus's level and the point
# of its pad.
proc velta::draw::top_plates {placed gaps sides} {
    variable lane
    variable via6
    variable bus
    variable bus_near
    set w [dict get $placed w]
    set top [dict get $placed top]

    # stubs
    set used {}
    foreach unit $sides {
        lassign $unit x y_mid lane_side
        lappend used [lindex $lane_side 1]
        lane_stub $x $y_mid $w {*}$lane_side
    }

    # lanes and buses; a lane that no unit joins is tied to a dummy of the
    # top row, so that every gap holds a lane over its track
    set buses [dict create \
        ta [dict create y [expr {$top + $bus_near + $bus / 2}] x [expr {$w / 2}]] \
        tb [dict create y [expr {-$bus_near - $bus / 2}] \
                        x [expr {([dict get $placed cols] - 1) * [dict get $placed pitch_x] + $w / 2}]]]
    set ends [dict create ta [list 0 [expr {[dict get $buses ta y] + $bus / 2}]] \
                          tb [list [expr {[dict get $buses tb y] - $bus / 2}] $top]]
    set k 0
    set joined {}
    foreach gap $gaps {
        lassign $gap x net
        if {$x in $used} {
            rect m7 [expr {$x - $lane / 2}] [lindex [dict get $ends $net] 0] [expr {$x + $lane / 2}] [lindex [dict get $ends $net] 1]
            set y [dict get $buses $net y]
            rect via6 [expr {$x - $via6 / 2}] [expr {$y - $via6 / 2}] [expr {$x + $via6 / 2}] [expr {$y + $via6 / 2}]
            lappend joined $gap
        } else {
            rect m7 [expr {$x - $lane / 2}] 0 [expr {$x + $lane / 2}] $top
            lane_stub {*}[gap_dummy $placed $k] $w right $x
        }
        incr k
    }
    dict for {net place} $buses {
        set x [dict get $place x]
        set y [dict get $place y]
        set xs [list $x]
        foreach gap $joined {
            if {[lindex $gap 1] eq $net} {
                lappend xs [lindex $gap 0]
            }
        }
        set xs [lsort -integer $xs]
        rect m6 [expr {[lindex $xs 0] - $lane / 2}] [expr {$y - $bus / 2}] [expr {[lindex $xs end] + $lane / 2}] [expr {$y + $bus / 2}]
        via_stack $x $y 2 6
    }
    return $buses
}

# Bottom plates: each matched unit runs a Metal5 tab from its plate into the
# gap on the side away from its lane, at its own height, and joins the
# track there with one Via4. The tracks of ba and bb end on Metal3 bars
# beyond the dummy rows, ba's below the array and bb's above it, each track
# stopping at the far edge of the dummy row on its other end. Returns each
# bar's level and its ends.
proc velta::draw::bottom_plates {placed gaps sides} {
    variable gap_track
    variable bar
    variable track
    set w [dict get $placed w]
    set top [dict get $placed top]

    # tabs
    set used {}
    foreach unit $sides {
        lassign $unit x y_mid - track_side
        lappend used [lindex $track_side 1]
        track_tab $x $y_mid $w {*}$track_side
    }

    # tracks and bars; a track that no unit joins is tied to a dummy of the
    # top row, so that every gap holds a track under its lane
    set bars [dict create ba [dict create y [expr {-$bar}] xs {}] bb [dict create y [expr {$top + $bar}] xs {}]]
    set ends [dict create ba [list [expr {-$bar - $track / 2}] $top] bb [list 0 [expr {$top + $bar + $track / 2}]]]
    set k 0
    foreach gap $gaps {
        lassign $gap x - net
        if {$x in $used} {
            rect m4 [expr {$x - $gap_track / 2}] [lindex [dict get $ends $net] 0] [expr {$x + $gap_track / 2}] [lindex [dict get $ends $net] 1]
            set y [dict get $bars $net y]
            rect via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
            dict with bars $net {
                lappend xs $x
            }
        } else {
            rect m4 [expr {$x - $gap_track / 2}] 0 [expr {$x + $gap_track / 2}] $top
            track_tab {*}[gap_dummy $placed $k] $w right $x
        }
        incr k
    }
    dict for {net place} $bars {
        set xs [lsort -integer [dict get $place xs]]
        set y [dict get $place y]
        rect m3 [expr {[lindex $xs 0] - 500}] [expr {$y - $track / 2}] [expr {[lindex $xs end] + 500}] [expr {$y + $track / 2}]
        dict set bars $net xs $xs
    }
    return $bars
}

# Inner edges of the guard ring, 1 um clear of the dummies' ties and the buses
proc velta::draw::mim_ring_box {placed buses} {
    variable mim_ring_gap
    variable tie_end
    variable bus
    set right [expr {([dict get $placed cols] - 1) * [dict get $placed pitch_x] + [dict get $placed w]}]
    return [list [expr {-$tie_end - $mim_ring_gap}] \
                 [expr {[dict get $buses tb y] - $bus / 2 - $mim_ring_gap}] \
                 [expr {$right + $tie_end + $mim_ring_gap}] \
                 [expr {[dict get $buses ta y] + $bus / 2 + $mim_ring_gap}]]
}

proc velta::draw::via_stack {x y low high} {
    variable pad
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {$level == 5 ? 310 : 100}]
        if {$level > $low} {
            set pad_half [expr {$level == 5 ? 310 : $pad / 2}]
            rect m$level [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
        }
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc velta::draw::dummy_ties {placed box} {
    variable tie_tab
    variable mim_inset
    variable tie_near
    variable tie_far
    variable tie_metal
    variable tie_end
    variable ring
    set w [dict get $placed w]
    set l [dict get $placed l]
    lassign $box left bottom right top
    set centre [dict create left [expr {$left - $ring / 2}] right [expr {$right + $ring / 2}] \
                            bottom [expr {$bottom - $ring / 2}] top [expr {$top + $ring / 2}]]
    foreach unit [dict get $placed units D] {
        lassign $unit x y r c
        set xc [expr {$x + $w / 2}]
        set yc [expr {$y + $l / 2}]
        if {$c == 0} {
            set side left
        } elseif {$c == [dict get $placed cols] - 1} {
            set side right
        } elseif {$r == 0} {
            set side bottom
        } else {
            set side top
        }
        # outward distance from the unit's edge, and the tie across it
        set end [dict get $centre $side]
        switch -- $side {
            left {
                set edge $x
                set sense -1
            }
            right {
                set edge [expr {$x + $w}]
                set sense 1
            }
            bottom {
                set edge $y
                set sense -1
            }
            top {
                set edge [expr {$y + $l}]
                set sense 1
            }
        }
        set inner [expr {$edge - $sense * ($mim_inset + 200)}]
        set near [expr {$edge + $sense * $tie_near}]
        set far [expr {$edge + $sense * $tie_far}]
        set metal_end [expr {$edge + $sense * $tie_end}]
        set tab_end [expr {$end + $sense * 310}]
        if {$side in {left right}} {
            rect m6 $inner [expr {$yc - $tie_metal / 2}] $metal_end [expr {$yc + $tie_metal / 2}]
            rect via5 $near [expr {$yc - 310}] $far [expr {$yc + 310}]
            rect m5 $edge [expr {$yc - $tie_tab / 2}] $tab_end [expr {$yc + $tie_tab / 2}]
            via_stack $end $yc 1 5
        } else {
            rect m6 [expr {$xc - $tie_metal / 2}] $inner [expr {$xc + $tie_metal / 2}] $metal_end
            rect via5 [expr {$xc - 310}] $near [expr {$xc + 310}] $far
            rect m5 [expr {$xc - $tie_tab / 2}] $edge [expr {$xc + $tie_tab / 2}] $tab_end
            via_stack $xc $end 1 5
        }
    }
}

# Ports in the given order: ta and tb on Metal2 beside their buses' via
# stacks, ba at the left end of its bar and bb at the right end of its own,
# the body on the ring below the array. A label on a via would go to the
# metal above it, so each Metal2 pad runs 0.6 um on, outwards.
proc velta::draw::cap_labels {ports buses bars box body} {
    variable ring
    variable pad
    lassign $box inner_left inner_bottom inner_right
    set index 1
    foreach net $ports {
        if {$net eq $body} {
            set x [expr {($inner_left + $inner_right) / 2}]
            set y [expr {$inner_bottom - $ring / 2}]
            label_port $net m1 $x $y $index
            incr index
            continue
        }
        if {[dict exists $buses $net]} {
            set x [dict get $buses $net x]
            set y [dict get $buses $net y]
        } else {
            set xs [dict get $bars $net xs]
            set x [expr {$net eq "ba" ? [lindex $xs 0] : [lindex $xs end]}]
            set y [dict get $bars $net y]
            via_stack $x $y 2 3
        }
        set outwards [expr {$net in {ta bb} ? 600 : -600}]
        set y_label [expr {$y + $outwards}]
        rect m2 [expr {$x - $pad / 2}] [expr {min($y, $y_label) - $pad / 2}] [expr {$x + $pad / 2}] [expr {max($y, $y_label) + $pad / 2}]
        label_port $net m2 $x $y_label $index
        incr index
    }
}
