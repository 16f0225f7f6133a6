# Ratioed rppd resistor array

namespace eval velta {}

proc velta::resarray {args} {
    set p [res_params $args]
    set row [lindex [res_pattern [dict get $p units] [dict get $p ratio]] 0]
    set nets [res_nets $row]
    set order [res_track_order $row $nets sub]
    draw::new_cell [dict get $p name]
    draw::res_array [dict get $p w] [dict get $p l] $nets $order [res_ports] sub
    return [dict get $p name]
}
