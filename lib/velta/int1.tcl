# First integrator: OTA1 with Rin, Rr, C1 and the reset switches

namespace eval velta {}

proc velta::int1 {args} {
    set p [int1_params $args]
    return [block [dict get $p name] [int1_parts $p] [int1_ports $p]]
}
