# Magic drawing that every device kind shares, in whole nanometres

namespace eval velta::draw {
    # contact cut
    variable cont 160
    # gate contact and via stack pad
    variable pad 400
    # metal2 tracks and vias
    variable track $::velta::track
    variable track_pitch 600
    variable via 200
    # ring
    variable ring 300
    variable ring_gap 800
    variable layers {
        nmos {gate nfet diff ndiff cont ndc tap ptap tapc ptapc well {}}
        pmos {gate pfet diff pdiff cont pdc tap ntap tapc ntapc well nwell}
    }
}

proc velta::draw::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc velta::draw::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc velta::draw::via1 {x y} {
    variable via
    set h [expr {$via / 2}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    # metal1 end caps of 0.05 um above and below the cut
    rect m1 [expr {$x - $h - 5}] [expr {$y - $h - 45}] [expr {$x + $h + 5}] [expr {$y + $h + 45}]
}

# The key of the body track next to a row
proc velta::draw::shield {body} {
    return "$body shield"
}

proc velta::draw::is_body {net body} {
    return [expr {$net eq $body || $net eq [shield $body]}]
}

# Inner edges of the guard ring around the rows and jumpers
proc velta::draw::ring_box {placed jumpers} {
    variable ring_gap
    set left [dict get $placed left]
    set right [dict get $placed right]
    foreach x [dict values $jumpers] {
        set left [expr {min($left, $x - 250)}]
        set right [expr {max($right, $x + 250)}]
    }
    return [list [expr {$left - $ring_gap}] 0 [expr {$right + $ring_gap}] \
                 [expr {[dict get $placed top] + $ring_gap}]]
}

# Metal2 tracks with their vias. A signal track spans its whole row, so that
# every net of a row has a track of the same length; a jumped track reaches its
# jumper, and a body track reaches the ring on both sides.
proc velta::draw::draw_tracks {placed jumpers box body} {
    variable track
    variable ring
    set half [expr {$track / 2}]
    lassign $box inner_left - inner_right
    set ring_left [expr {$inner_left - $ring / 2}]
    set ring_right [expr {$inner_right + $ring / 2}]
    set vias [dict get $placed vias]
    set spans [dict get $placed spans]
    dict for {net levels} [dict get $placed tracks] {
        foreach yt $levels {
            foreach v [expr {[dict exists $vias $net] ? [dict get $vias $net] : {}}] {
                lassign $v x yv
                if {$yv == $yt} {
                    via1 $x $yt
                }
            }
            lassign [dict get $spans $yt] x_first x_last
            set x_min [expr {$x_first - 250}]
            set x_max [expr {$x_last + 250}]
            if {[is_body $net $body]} {
                set x_min [expr {$ring_left - $half}]
                set x_max [expr {$ring_right + $half}]
                via1 $ring_left $yt
                via1 $ring_right $yt
            } elseif {[dict exists $jumpers $net]} {
                set x_jumper [dict get $jumpers $net]
                set x_min [expr {min($x_min, $x_jumper - 250)}]
                set x_max [expr {max($x_max, $x_jumper + 250)}]
                via1 $x_jumper $yt
            }
            rect m2 $x_min [expr {$yt - $half}] $x_max [expr {$yt + $half}]
        }
    }
}

# Tap diffusion, contact strip and metal1 all round, in a well for PMOS.
# Returns the ring's outer box.
proc velta::draw::guard_ring {kind box} {
    variable ring
    lassign $box x0 y0 x1 y1
    ring_loop [dict get $kind tap] [dict get $kind tapc] $x0 $y0 $x1 $y1
    set outer [list [expr {$x0 - $ring}] [expr {$y0 - $ring}] [expr {$x1 + $ring}] [expr {$y1 + $ring}]]
    if {[dict get $kind well] ne ""} {
        lassign $outer ox0 oy0 ox1 oy1
        rect [dict get $kind well] [expr {$ox0 - 310}] [expr {$oy0 - 310}] [expr {$ox1 + 310}] [expr {$oy1 + 310}]
    }
    return $outer
}

# Port labels in the given order: a net on the middle of its first track's
# vias, the body on the ring below the array
proc velta::draw::label_ports {ports placed box body} {
    variable ring
    lassign $box inner_left inner_bottom inner_right
    set index 1
    foreach net $ports {
        if {$net eq $body} {
            set lx [expr {($inner_left + $inner_right) / 2}]
            set ly [expr {$inner_bottom - $ring / 2}]
            set layer m1
        } else {
            set ly [lindex [dict get $placed tracks $net] 0]
            set xs {}
            foreach v [dict get $placed vias $net] {
                lassign $v x yv
                if {$yv == $ly} {lappend xs $x}
            }
            set xs [lsort -integer $xs]
            set lx [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
            set layer m2
        }
        label_port $net $layer $lx $ly $index
        incr index
    }
}

proc velta::draw::label_port {net layer x y index} {
    box [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
    label $net c $layer
    port make $index
}

proc velta::draw::ring_loop {tap tapc x0 y0 x1 y1} {
    variable ring
    set a [expr {$x0 - $ring}]
    set b [expr {$y0 - $ring}]
    set c [expr {$x1 + $ring}]
    set d [expr {$y1 + $ring}]
    foreach side [list [list $a $b $c $y0] [list $a $y1 $c $d] [list $a $b $x0 $d] [list $x1 $b $c $d]] {
        rect $tap {*}$side
        rect m1 {*}$side
    }
    set m [expr {($ring - 160) / 2}]
    foreach side [list [list [expr {$a + $m}] [expr {$b + $m}] [expr {$c - $m}] [expr {$y0 - $m}]] \
                       [list [expr {$a + $m}] [expr {$y1 + $m}] [expr {$c - $m}] [expr {$d - $m}]] \
                       [list [expr {$a + $m}] [expr {$b + $m}] [expr {$x0 - $m}] [expr {$d - $m}]] \
                       [list [expr {$x1 + $m}] [expr {$b + $m}] [expr {$c - $m}] [expr {$d - $m}]]] {
        rect $tapc {*}$side
    }
}

proc velta::draw::new_cell {name} {
    load $name -silent
    box values 0 0 0 0
    select top cell
    erase *
}

# Track levels of one side of a row, the first net at `nearest` and each
# next one a step further out
proc velta::draw::side_levels {nets nearest step} {
    set levels [dict create]
    foreach net $nets {
        dict set levels $net $nearest
        incr nearest $step
    }
    return $levels
}
