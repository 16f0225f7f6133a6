# rppd strips and the resistor array

namespace eval velta::draw {
    # rppd strip: poly head beyond the body, contact row exactly 0.2 um from
    # the body's end (Rppd.c), strips 0.48 um apart
    variable head 430
    variable head_cont 200
    variable strip_space $::velta::strip_space
    variable head_track 600
}

# One rppd strip, body x0..x0+w by y0..y0+l, with a poly head, a contact row
# and a metal1 pad at each end. Returns the strip's centre on the 5 nm grid,
# the pads' left and right edges and the inner edges of its bottom and top pads.
proc velta::draw::strip {x0 y0 w l} {
    variable head
    variable head_cont
    variable cont
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    rect pres $x0 $y0 $x1 $y1
    rect poly $x0 [expr {$y0 - $head}] $x1 $y0
    rect poly $x0 $y1 $x1 [expr {$y1 + $head}]

    # contact rows 70 nm inside the poly, pads 50 nm beyond them (M1.c1)
    set inset 70
    foreach {near far} [list [expr {$y0 - $head_cont}] [expr {$y0 - $head_cont - $cont}] \
                             [expr {$y1 + $head_cont}] [expr {$y1 + $head_cont + $cont}]] {
        rect pc [expr {$x0 + $inset}] $near [expr {$x1 - $inset}] $far
    }
    set pad_low [expr {$y0 - $head_cont + 50}]
    set pad_high [expr {$y1 + $head_cont - 50}]
    rect m1 [expr {$x0 + $inset}] [expr {$y0 - $head_cont - $cont - 50}] [expr {$x1 - $inset}] $pad_low
    rect m1 [expr {$x0 + $inset}] $pad_high [expr {$x1 - $inset}] [expr {$y1 + $head_cont + $cont + 50}]
    return [list [expr {$x0 + $w / 10 * 5}] [expr {$x0 + $inset}] [expr {$x1 - $inset}] $pad_low $pad_high]
}

# Track levels of a resistor row: the bottom tracks from the ring upwards,
# then the strips, then the top tracks, each side nearest the row first.
# Returns the levels of each net and the bottom of the strips' bodies.
proc velta::draw::strip_levels {l order} {
    variable track
    variable track_pitch
    variable ring_gap
    variable head
    variable head_track
    set bottom [dict get $order bottom]
    set nearest [expr {$ring_gap + $track / 2 + ([llength $bottom] - 1) * $track_pitch}]
    set y0 [expr {$nearest + $head_track + $head}]
    set levels [dict merge [side_levels $bottom $nearest -$track_pitch] \
                           [side_levels [dict get $order top] [expr {$y0 + $l + $head + $head_track}] $track_pitch]]
    return [list $levels $y0]
}

# Strips from left to right, each end strapped in metal1 as wide as its pad
# onto its net's track with one via. Ends on the body net are left for the ring.
# Returns the tracks, vias and spans as mos_rows does, the body ends as
# {left right edge side} and the row's edges.
proc velta::draw::strip_row {w l nets order body} {
    variable track
    variable strip_space
    lassign [strip_levels $l $order] levels y0
    set pitch [expr {$w + $strip_space}]
    set vias [dict create]
    set ties {}
    set x0 0
    foreach unit $nets {
        lassign $unit top bottom
        lassign [strip $x0 $y0 $w $l] x left right pad_low pad_high
        foreach net [list $bottom $top] edge [list $pad_low $pad_high] side {bottom top} {
            if {$net eq $body} {
                lappend ties [list $left $right $edge $side]
                continue
            }
            set yt [dict get $levels $net]
            set reach [expr {$side eq "top" ? $yt + 145 : $yt - 145}]
            rect m1 $left $edge $right $reach
            dict lappend vias $net [list $x $yt]
        }
        incr x0 $pitch
    }

    set first [expr {$w / 10 * 5}]
    set last [expr {$x0 - $pitch + $first}]
    set tracks [dict create]
    set spans [dict create]
    dict for {net yt} $levels {
        dict set tracks $net [list $yt]
        dict set spans $yt [list $first $last]
    }
    set top [expr {[tcl::mathfunc::max {*}[dict values $levels]] + $track / 2}]
    return [dict create tracks $tracks vias $vias spans $spans ties $ties \
                left 0 right [expr {$x0 - $pitch + $w}] top $top]
}

# Metal1 straps from the body ends straight onto the ring, across the tracks
proc velta::draw::ring_ties {ties box} {
    variable ring
    lassign $box - inner_bottom - inner_top
    foreach tie $ties {
        lassign $tie left right edge side
        set end [expr {$side eq "top" ? $inner_top + $ring / 2 : $inner_bottom - $ring / 2}]
        rect m1 $left $edge $right $end
    }
}

# An rppd array: one row of strips, each {top bottom} net names, in a ptap
# guard ring that is the body net. order holds the track order above and below
# the row. Ports are labelled in the given order.
# Returns the ring's outer box, the track levels and via points of each net
# and the row's left and right edges.
proc velta::draw::res_array {w l nets order ports body} {
    variable layers
    set placed [strip_row $w $l $nets $order $body]
    set box [ring_box $placed {}]
    draw_tracks $placed {} $box $body
    ring_ties [dict get $placed ties] $box
    set outer [guard_ring [dict get $layers nmos] $box]
    label_ports $ports $placed $box $body
    return [dict create outer $outer tracks [dict get $placed tracks] vias [dict get $placed vias] \
                left [dict get $placed left] right [dict get $placed right]]
}
