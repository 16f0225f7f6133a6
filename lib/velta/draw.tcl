# Magic drawing: unit MOS fingers, rppd strips, metal tracks, guard ring, labels.
# All coordinates are whole nanometres.

namespace eval velta::draw {
    # unit MOS, measured from the gate's lower left corner
    variable diff_ext 340
    variable cont_in 110
    variable cont 160
    variable stub 210
    variable pad 300
    variable pad_gap 180
    variable poly_end 180
    variable diff_space 210
    # metal2 tracks and vias
    variable track $::velta::track
    variable track_pitch 600
    variable via 200
    # ring
    variable ring 300
    variable ring_gap 800
    variable jumper_pitch 600
    # rppd strip: poly head beyond the body, contact row exactly 0.2 um from
    # the body's end (Rppd.c), strips 0.48 um apart
    variable head 430
    variable head_cont 200
    variable strip_space $::velta::strip_space
    variable head_track 600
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

# One finger with its gate at x0..x0+l, channel y0..y0+w.
# Returns the x of the source, drain and gate stubs.
proc velta::draw::finger {type x0 y0 w l} {
    variable diff_ext
    variable cont_in
    variable cont
    variable stub
    variable pad
    variable pad_gap
    variable poly_end
    variable layers
    set kind [dict get $layers $type]
    set x1 [expr {$x0 + $l}]
    set y1 [expr {$y0 + $w}]

    # channel and diffusion
    rect [dict get $kind gate] $x0 $y0 $x1 $y1
    rect [dict get $kind diff] [expr {$x0 - $diff_ext}] $y0 $x0 $y1
    rect [dict get $kind diff] $x1 $y0 [expr {$x1 + $diff_ext}] $y1

    # contact columns, metal1 over them
    set xs [expr {$x0 - $cont_in - $cont / 2}]
    set xd [expr {$x1 + $cont_in + $cont / 2}]
    foreach xc [list $xs $xd] {
        rect [dict get $kind cont] [expr {$xc - $cont / 2}] [expr {$y0 + 70}] [expr {$xc + $cont / 2}] [expr {$y1 - 70}]
        rect m1 [expr {$xc - $stub / 2}] [expr {$y0 + 20}] [expr {$xc + $stub / 2}] [expr {$y1 - 20}]
    }

    # poly end cap below, contact pad above
    # gate contact on the 5 nm grid even where L is an odd multiple of 5 nm
    set xg [expr {$x0 + $l / 10 * 5}]
    rect poly $x0 [expr {$y0 - $poly_end}] $x1 $y0
    set pad_y0 [expr {$y1 + $pad_gap}]
    set pad_y1 [expr {$pad_y0 + $pad}]
    rect poly $x0 $y1 $x1 $pad_y1
    rect poly [expr {min($x0, $xg - $pad / 2)}] $pad_y0 [expr {max($x1, $xg + $pad / 2)}] $pad_y1
    rect pc [expr {$xg - 80}] [expr {$pad_y0 + 70}] [expr {$xg + 80}] [expr {$pad_y0 + 230}]
    rect m1 [expr {$xg - $pad / 2}] $pad_y0 [expr {$xg + $pad / 2}] $pad_y1
    return [list $xs $xd $xg $pad_y1]
}

# Unique names in order of first appearance, body last
proc velta::draw::track_order {names body} {
    set order {}
    foreach name $names {
        if {$name ne $body && $name ni $order} {
            lappend order $name
        }
    }
    if {$body in $names} {
        lappend order $body
    }
    return $order
}

# A MOS array: rows of units, each unit {gate drain source} net names.
# Source and drain tracks run below each row, gate tracks above it, every
# track across the whole row. Nets on tracks of several rows are joined by
# metal1 jumpers beside the array. The guard ring is the body net; ports are
# labelled in the given order.
# Returns the ring's outer box, the track levels of each net, the via points
# of each net and the array's left and right edges.
proc velta::draw::mos_array {type w l rows ports body} {
    variable layers
    set kind [dict get $layers $type]
    set placed [mos_rows $type $w $l $rows $body]
    set tracks [dict get $placed tracks]
    set jumpers [jumper_columns $placed $body]
    set box [ring_box $placed $jumpers]

    draw_tracks $placed $jumpers $box $body
    draw_jumpers $tracks $jumpers
    set outer [guard_ring $kind $box]
    label_ports $ports $placed $box $body
    return [dict create outer $outer tracks $tracks vias [dict get $placed vias] \
                left [dict get $placed left] right [dict get $placed right]]
}

# Fingers and their metal1 straps, row by row from the bottom.
# Returns the track levels and via points of each net, the array's edges and
# the top of its last track.
proc velta::draw::mos_rows {type w l rows body} {
    variable diff_ext
    variable diff_space
    variable stub
    variable track
    variable track_pitch
    variable ring_gap
    set pitch [expr {$l + 2 * $diff_ext + $diff_space}]
    set columns [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "velta: rows of unequal length"
        }
    }
    set half [expr {$track / 2}]
    set tracks [dict create]
    set vias [dict create]
    set spans {}
    set right_nets {}
    set rank [net_rank $rows $body]
    set y [expr {$ring_gap + $half}]
    foreach row $rows {
        set sources [lmap unit $row {lindex $unit 2}]
        set drains [lmap unit $row {lindex $unit 1}]
        lassign [shielded [track_order [concat $sources $drains] $body] $row $body $rank] lower far_lower
        lassign [shielded [track_order [lmap unit $row {lindex $unit 0}] $body] $row $body $rank] upper far_upper
        lappend right_nets {*}$far_lower {*}$far_upper

        # source and drain tracks, nearest the row first
        set nearest [expr {$y + ([llength $lower] - 1) * $track_pitch}]
        set level [side_levels $lower $nearest -$track_pitch]
        set y0 [expr {$nearest + 500}]
        set gate_level [side_levels $upper [expr {$y0 + $w + 1000}] $track_pitch]

        # Every source and drain strap runs out to the farthest signal track
        # below the row, with its via on its own, so that all of them have the
        # same length and cross the same tracks. Gate straps stop at their own
        # track, which balanced the gates better in the extracted pairs.
        set far [dict create lower [dict get $level [lindex $lower end-1]] upper {}]

        # fingers, each strap dropped onto its own net's track
        set x0 0
        set row_xs {}
        foreach unit $row {
            lassign $unit g d s
            lassign [finger $type $x0 $y0 $w $l] xs xd xg pad_top
            foreach {net x from level_dict side} [list $s $xs [expr {$y0 + $w - 20}] $level lower \
                                                      $d $xd [expr {$y0 + $w - 20}] $level lower \
                                                      $g $xg $pad_top $gate_level upper] {
                # dummies strap onto the body track next to the row
                if {$net eq $body} {
                    set net [shield $body]
                }
                set yt [dict get $level_dict $net]
                set end [dict get $far $side]
                if {$net eq [shield $body] || $end eq ""} {
                    set end $yt
                }
                set reach [expr {$yt < $from ? min($yt, $end) - 145 : max($yt, $end) + 145}]
                rect m1 [expr {$x - $stub / 2}] $from [expr {$x + $stub / 2}] $reach
                dict lappend vias $net [list $x $yt]
                lappend row_xs $x
            }
            incr x0 $pitch
        }
        set row_xs [lsort -integer $row_xs]
        foreach levels [list $level $gate_level] {
            dict for {net yt} $levels {
                dict lappend tracks $net $yt
                lappend spans $yt [list [lindex $row_xs 0] [lindex $row_xs end]]
            }
        }
        set y [expr {[lindex [lsort -integer [dict values $gate_level]] end] + 2 * $track_pitch}]
    }
    return [dict create tracks $tracks vias $vias spans $spans right_nets [lsort -unique $right_nets] \
                left [expr {-$diff_ext}] \
                right [expr {($columns - 1) * $pitch + $l + $diff_ext}] \
                top [expr {$y - 2 * $track_pitch + $half}]]
}

# Every net of an array's units in order of first appearance, body last
proc velta::draw::net_rank {rows body} {
    return [track_order [concat {*}[concat {*}$rows]] $body]
}

# Signal tracks between two body tracks, with the net that every matched
# unit shares in the middle and the others split to either side of it in the
# order of `rank`, so that the tracks of A and B have the same kind of
# neighbours and keep their order in every row. Returns the tracks and the
# nets of the far half, whose jumpers go to the right.
proc velta::draw::shielded {order row body rank} {
    set matched [lsearch -all -inline -not -exact $row [list $body $body $body]]
    set shared {}
    set sides {}
    foreach net $order {
        if {$net eq $body} {
            continue
        }
        set everywhere 1
        foreach unit $matched {
            if {$net ni $unit} {
                set everywhere 0
            }
        }
        if {$everywhere} {
            lappend shared $net
        } else {
            lappend sides $net
        }
    }
    set sides [lsort -command [list apply {{rank a b} {expr {[lsearch -exact $rank $a] - [lsearch -exact $rank $b]}}} $rank] $sides]
    set half [expr {([llength $sides] + 1) / 2}]
    set far [lrange $sides $half end]
    return [list [concat [list [shield $body]] [lrange $sides 0 $half-1] $shared $far [list $body]] $far]
}

# The key of the body track next to a row
proc velta::draw::shield {body} {
    return "$body shield"
}

proc velta::draw::is_body {net body} {
    return [expr {$net eq $body || $net eq [shield $body]}]
}

# One jumper column for each net with tracks in several rows: left of the
# array, or right of it for the nets of the far half, so that A's and B's
# jumpers mirror each other
proc velta::draw::jumper_columns {placed body} {
    variable jumper_pitch
    set jumpers [dict create]
    set x_left [expr {[dict get $placed left] - 700}]
    set x_right [expr {[dict get $placed right] + 700}]
    dict for {net levels} [dict get $placed tracks] {
        if {[is_body $net $body] || [llength $levels] < 2} {
            continue
        }
        if {$net in [dict get $placed right_nets]} {
            dict set jumpers $net $x_right
            incr x_right $jumper_pitch
        } else {
            dict set jumpers $net $x_left
            incr x_left -$jumper_pitch
        }
    }
    return $jumpers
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

proc velta::draw::draw_jumpers {tracks jumpers} {
    variable stub
    dict for {net x} $jumpers {
        set levels [lsort -integer [dict get $tracks $net]]
        rect m1 [expr {$x - $stub / 2}] [expr {[lindex $levels 0] - 145}] \
                [expr {$x + $stub / 2}] [expr {[lindex $levels end] + 145}]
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
    variable pad 400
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
