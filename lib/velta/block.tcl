# Magic drawing of a block: primitives in one row, joined on Metal3 and Metal4

namespace eval velta::draw {
    variable cell_gap 3000
    variable column_pitch 800
    variable bus_pitch 800
    variable wire 300
    variable channel_gap 2000
    # ports that leave a MIM array downwards, past its bottom bars and buses
    variable down_ports {cap {tb ba sub}}
}

# Draws each part's cell, then the block from them. Returns the block's name.
proc velta::block {name parts ports} {
    variable generators
    foreach part $parts {
        set generator [dict get $generators [dict get $part family]]
        $generator -name [dict get $part cell] {*}[dict get $part options]
    }
    draw::block $name $parts $ports
    return $name
}

# A drawn cell's outline and the centre of each port label, in nm
proc velta::draw::outline {cell ports} {
    load $cell -silent
    select top cell
    set outline [lmap value [box values] {expr {round($value * 1000)}}]
    set labels [dict create]
    foreach port $ports {
        findlabel $port
        lassign [lmap value [box values] {expr {round($value * 1000)}}] x0 y0 x1 y1
        dict set labels $port [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
    return [dict create outline $outline labels $labels]
}

proc velta::draw::block {name parts ports} {
    variable cell_gap
    variable column_pitch
    variable bus_pitch
    variable channel_gap
    variable down_ports

    # outlines, read before the block cell is opened
    set drawn {}
    foreach part $parts {
        lappend drawn [outline [dict get $part cell] [dict keys [dict get $part nets]]]
    }

    # row, bottoms aligned; each cell starts right of the last one's columns
    new_cell $name
    set x 0
    set top 0
    set pins {}
    set risers {}
    set part_index 0
    set last_column -1000000000
    set clear -1000000000
    foreach part $parts cell $drawn {
        lassign [dict get $cell outline] x0 y0 x1 y1
        set first_label [tcl::mathfunc::min {*}[lmap point [dict values [dict get $cell labels]] {lindex $point 0}]]
        set x [expr {max($x, $last_column + $column_pitch - ($first_label - $x0), $clear)}]
        set dx [expr {$x - $x0}]
        set dy [expr {-$y0}]
        box [um $dx] [um $dy] [um $dx] [um $dy]
        getcell [dict get $part cell] child 0 0 parent [um $dx] [um $dy]
        set top [expr {max($top, $y1 - $y0)}]

        set downs [expr {[dict exists $down_ports [dict get $part family]] ? [dict get $down_ports [dict get $part family]] : {}}]
        set up {}
        set down {}
        dict for {port point} [dict get $cell labels] {
            lassign $point lx ly
            set side [expr {$port in $downs ? "down" : "up"}]
            lappend $side [list [dict get $part nets $port] [expr {$lx + $dx}] [expr {$ly + $dy}] $side [expr {$port in {b sub}}]]
        }
        set column $last_column
        foreach pin [concat [lsort -real -decreasing -index 2 $up] [lsort -real -increasing -index 2 $down]] {
            set column [expr {max($column + $column_pitch, [lindex $pin 1] + $column_pitch)}]
            lappend pins [linsert $pin end $column $part_index]
        }

        # each net leaving downwards rises again just right of its own cell,
        # so that its lower bus stays as short as the cell
        set rising {}
        foreach pin $down {
            if {[lindex $pin 0] ni $rising} {
                lappend rising [lindex $pin 0]
            }
        }
        if {[llength $rising]} {
            set column [expr {max($column, $dx + $x1 + $cell_gap / 2 - $column_pitch)}]
            foreach net $rising {
                set column [expr {$column + $column_pitch}]
                lappend risers [list $net $column $part_index]
            }
            set clear [expr {$column + $column_pitch}]
        }
        set last_column $column
        set x [expr {$x + $x1 - $x0 + $cell_gap}]
        incr part_index
    }

    # one bus a net above the row, and below it one piece a cell
    set channels [dict create up {} down {}]
    foreach pin $pins {
        lassign $pin net - - side
        if {$net ni [dict get $channels $side]} {
            dict lappend channels $side $net
        }
    }
    foreach riser $risers {
        set net [lindex $riser 0]
        if {$net ni [dict get $channels up]} {
            dict lappend channels up $net
        }
    }
    set levels [dict create]
    set k 0
    foreach net [lsort [dict get $channels up]] {
        dict set levels up $net [expr {$top + $channel_gap + $k * $bus_pitch}]
        incr k
    }
    set k 0
    foreach net [lsort [dict get $channels down]] {
        dict set levels down $net [expr {-$channel_gap - $k * $bus_pitch}]
        incr k
    }

    set spans [dict create]
    foreach pin $pins {
        lassign $pin net lx ly side ring column part_index
        set level [dict get $levels $side $net]
        column_wire $lx $ly $column $level $ring
        if {$side eq "up"} {
            dict lappend spans "up $net" $column
        } else {
            dict lappend spans "down $net $part_index" $column
        }
    }
    foreach riser $risers {
        lassign $riser net column part_index
        riser $column [dict get $levels down $net] [dict get $levels up $net]
        dict lappend spans "up $net" $column
        dict lappend spans "down $net $part_index" $column
    }
    dict for {key xs} $spans {
        lassign $key side net
        bus [dict get $levels $side $net] {*}[lsort -integer $xs]
    }
    block_labels $ports $levels $spans
}

# From a port label up or down to its channel's bus: Via2 on the label,
# a Metal3 jog to the port's own column, the column to the bus and Via3.
# A ring's label is on Metal1, so Via1 and a Metal2 pad go under its Via2.
proc velta::draw::column_wire {lx ly column level ring} {
    variable wire
    set half [expr {$wire / 2}]
    if {$ring} {
        via1 $lx $ly
        rect m2 [expr {$lx - 250}] [expr {$ly - $half}] [expr {$lx + 250}] [expr {$ly + $half}]
    }
    rect via2 [expr {$lx - 100}] [expr {$ly - 100}] [expr {$lx + 100}] [expr {$ly + 100}]
    rect m3 [expr {$lx - $half}] [expr {$ly - $half}] [expr {$column + $half}] [expr {$ly + $half}]
    rect m3 [expr {$column - $half}] [expr {min($ly, $level) - $half}] [expr {$column + $half}] [expr {max($ly, $level) + $half}]
    rect via3 [expr {$column - 100}] [expr {$level - 100}] [expr {$column + 100}] [expr {$level + 100}]
}

proc velta::draw::riser {x low high} {
    variable wire
    set half [expr {$wire / 2}]
    rect m3 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    foreach level [list $low $high] {
        rect via3 [expr {$x - 100}] [expr {$level - 100}] [expr {$x + 100}] [expr {$level + 100}]
    }
}

# A bus with one via still spans 0.6 um, for Metal4's least area
proc velta::draw::bus {level first args} {
    variable wire
    set half [expr {$wire / 2}]
    set last [expr {[llength $args] ? [lindex $args end] : $first}]
    set last [expr {max($last, $first + 300)}]
    rect m4 [expr {$first - $half}] [expr {$level - $half}] [expr {$last + $half}] [expr {$level + $half}]
}

# Block ports on their bus above the row, which every net has
proc velta::draw::block_labels {ports levels spans} {
    set index 1
    foreach net $ports {
        if {![dict exists $levels up $net]} {
            error "velta: block port $net joins no part"
        }
        set x [lindex [lsort -integer [dict get $spans "up $net"]] 0]
        label_port $net m4 $x [dict get $levels up $net] $index
        incr index
    }
}
