# OTA1, the first integrator's two-stage Miller OTA

namespace eval velta {}

proc velta::ota1 {args} {
    set p [ota1_params $args]
    return [block [dict get $p name] [ota1_parts $p] [ota1_ports $p]]
}
