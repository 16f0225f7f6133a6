# Modulator blocks built from the primitives: parts, ports and netlists

namespace eval velta {
    # net names inside velta_bias, which no leg may take
    variable bias_nets {vdda vss vstart vgs sense vbp kmid rmid spare_sink spare_source}
}

# Bias legs from a list of name and polarity pairs
proc velta::bias_params {arguments} {
    variable bias_nets
    set given [options bias $arguments {legs} {name}]
    set legs [dict get $given legs]
    if {[catch {llength $legs} size] || $size == 0 || $size % 2 != 0} {
        error "velta::bias: -legs '$legs' is not a list of name and polarity pairs"
    }
    set seen {}
    foreach {leg polarity} $legs {
        if {![regexp {^[a-z][a-z0-9_]*$} $leg]} {
            error "velta::bias: leg '$leg' is not a port name (lower case, digits and _)"
        }
        if {$leg in $bias_nets} {
            error "velta::bias: leg '$leg' takes the name of a net inside the cell"
        }
        if {$leg in $seen} {
            error "velta::bias: leg '$leg' given twice"
        }
        if {$polarity ni {sink source}} {
            error "velta::bias: leg '$leg' has polarity '$polarity' (takes sink or source)"
        }
        lappend seen $leg
    }
    set name [cell_name bias $given velta_bias]
    return [dict create name $name legs $legs]
}

# Legs of one polarity in record order
proc velta::bias_legs {p polarity} {
    set names {}
    foreach {leg kind} [dict get $p legs] {
        if {$kind eq $polarity} {
            lappend names $leg
        }
    }
    return $names
}

# Sink legs: the first shares the reference mirror with M1, the rest go in
# pairs. Source legs go in pairs. An odd count gets a spare leg of its own.
proc velta::bias_outputs {p} {
    set sinks [bias_legs $p sink]
    if {[llength $sinks] % 2 == 0} {
        lappend sinks spare_sink
    }
    set sources [bias_legs $p source]
    if {[llength $sources] % 2 == 1} {
        lappend sources spare_source
    }
    return [list $sinks $sources]
}

proc velta::bias_ports {p} {
    lassign [bias_outputs $p] sinks sources
    set legs {}
    foreach {leg kind} [dict get $p legs] {
        lappend legs $leg
    }
    foreach spare {spare_sink spare_source} {
        if {$spare in [concat $sinks $sources]} {
            lappend legs $spare
        }
    }
    return [concat {vdda vstart vss} $legs]
}

# One part: its cell, family, generator options and the block net on each port
proc velta::part {cell family options nets} {
    return [dict create cell $cell family $family options $options nets $nets]
}

# Threshold-referenced core: M1 holds its V_GS across R through the follower
# M2, and the PMOS mirror returns the current to M1's drain. The gate
# capacitance of an NMOS array on that drain sets the loop's dominant pole.
# The kick, side A of a pair with side B as a diode under it, pulls the
# drain up while the core draws no current. It turns off once vbp falls,
# and the diode's threshold keeps it off up to 1.32 V.
proc velta::bias_parts {p} {
    set name [dict get $p name]
    lassign [bias_outputs $p] sinks sources
    set nmos_leg {-w 1 -l 4 -fingers 2 -ratio 1:1 -type nmos}
    set pmos_leg {-w 2 -l 2 -fingers 2 -ratio 1:1 -type pmos}
    set parts [list \
        [part ${name}_mirror mirror $pmos_leg {da sense db vbp g vbp s vdda b vdda}] \
        [part ${name}_m1 mirror $nmos_leg [list da sense db [lindex $sinks 0] g vgs s vss b vss]] \
        [part ${name}_follower mirror {-w 1 -l 1 -fingers 2 -ratio 1:1 -type nmos} {da vbp db vbp g sense s vgs b vss}] \
        [part ${name}_kick pair {-w 0.3 -l 12 -fingers 2 -type nmos} {da vstart db sense ga vbp gb kmid s kmid b vss}] \
        [part ${name}_r res {-w 0.5 -l 10 -units 32 -ratio 1:1} {a1 vgs a2 rmid b1 rmid b2 vss sub vss}] \
        [part ${name}_c mirror {-w 4 -l 4 -fingers 2 -ratio 1:1 -type nmos} {da vss db vss g sense s vss b vss}]]
    set k 0
    foreach {first second} [lrange $sinks 1 end] {
        lappend parts [part ${name}_sink[incr k] mirror $nmos_leg [list da $first db $second g vgs s vss b vss]]
    }
    set k 0
    foreach {first second} $sources {
        lappend parts [part ${name}_source[incr k] mirror $pmos_leg [list da $first db $second g vbp s vdda b vdda]]
    }
    return $parts
}

proc velta::cmref_params {arguments} {
    set given [options cmref $arguments {} {name}]
    return [dict create name [cell_name cmref $given velta_cmref]]
}

proc velta::cmref_ports {p} {
    return {vdda vss vmid}
}

# rppd divider of vdda, vmid decoupled to both rails by the two halves of a MIM array
proc velta::cmref_parts {p} {
    set name [dict get $p name]
    return [list \
        [part ${name}_r res {-w 0.5 -l 32 -units 24 -ratio 1:1} {a1 vdda a2 vmid b1 vmid b2 vss sub vss}] \
        [part ${name}_c cap {-w 9 -l 9 -units 8 -ratio 1:1} {ta vmid ba vss tb vmid bb vdda sub vss}]]
}

# Port order of a primitive family's subcircuit
proc velta::family_ports {family} {
    switch -- $family {
        pair {return [pair_ports]}
        mirror {return [mirror_ports]}
        cap {return [cap_ports]}
        res {return [res_ports]}
    }
    error "velta: no ports for family '$family'"
}

# The block's subcircuit after the subcircuits of its parts
proc velta::netlist_block {kind arguments} {
    set p [${kind}_params $arguments]
    set name [dict get $p name]
    set text ""
    set lines [list "* $name: $kind block of [llength [${kind}_parts $p]] primitives" \
        "* generated by velta::netlist_block (lib/velta/blocks.tcl) from its parameters"]
    lappend lines ".subckt $name [${kind}_ports $p]"
    foreach part [${kind}_parts $p] {
        set cell [dict get $part cell]
        append text [netlist [dict get $part family] [concat [list -name $cell] [dict get $part options]]]
        set nets [lmap port [family_ports [dict get $part family]] {dict get $part nets $port}]
        lappend lines "X[string range $cell [string length $name]+1 end] $nets $cell"
    }
    lappend lines ".ends $name"
    return "$text[join $lines \n]\n"
}
