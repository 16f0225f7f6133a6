# Ratioed cap_cmim unit array

namespace eval velta {}

proc velta::caparray {args} {
    set p [cap_params $args]
    set grid [cap_units $p]
    draw::new_cell [dict get $p name]
    draw::cap_array [dict get $p w] [dict get $p l] $grid [cap_ports] sub
    return [dict get $p name]
}
