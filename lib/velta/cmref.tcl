# Common-mode reference, vdda/2 from an rppd divider

namespace eval velta {}

proc velta::cmref {args} {
    set p [cmref_params $args]
    return [block [dict get $p name] [cmref_parts $p] [cmref_ports $p]]
}
