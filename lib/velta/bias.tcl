# Bias reference with one mirrored leg for each block

namespace eval velta {}

proc velta::bias {args} {
    set p [bias_params $args]
    return [block [dict get $p name] [bias_parts $p] [bias_ports $p]]
}
