# Ratioed current mirror

namespace eval velta {}

proc velta::mirror {args} {
    set p [mirror_params $args]
    set rows {}
    foreach row [mirror_pattern [dict get $p fingers] [dict get $p ratio]] {
        lappend rows [lmap letter $row {mirror_nets $letter}]
    }
    draw::new_cell [dict get $p name]
    draw::mos_array [dict get $p type] [dict get $p w] [dict get $p l] $rows [mirror_ports] b
    return [dict get $p name]
}
