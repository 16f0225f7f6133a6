# MOS unit fingers and the MOS array

namespace eval velta::draw {
    # unit MOS, measured from the gate's lower left corner
    variable diff_ext 340
    variable cont_in 110
    variable stub 210
    variable pad_gap 180
    variable poly_end 180
    variable diff_space 210
    # jumper columns
    variable jumper_pitch 600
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

proc velta::draw::draw_jumpers {tracks jumpers} {
    variable stub
    dict for {net x} $jumpers {
        set levels [lsort -integer [dict get $tracks $net]]
        rect m1 [expr {$x - $stub / 2}] [expr {[lindex $levels 0] - 145}] \
                [expr {$x + $stub / 2}] [expr {[lindex $levels end] + 145}]
    }
}
