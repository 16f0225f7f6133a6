# Common-centroid differential pair

namespace eval velta {}

proc velta::pair {args} {
    set p [pair_params $args]
    set rows {}
    foreach row [pair_pattern [dict get $p fingers]] {
        set units {}
        foreach letter $row {
            lappend units [pair_nets $letter]
        }
        lappend rows $units
    }
    draw::new_cell [dict get $p name]
    draw::mos_array [dict get $p type] [dict get $p w] [dict get $p l] $rows [pair_ports] b
    return [dict get $p name]
}
