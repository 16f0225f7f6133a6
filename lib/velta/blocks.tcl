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

proc velta::ota1_params {arguments} {
    set given [options ota1 $arguments {} {name}]
    return [dict create name [cell_name ota1 $given velta_ota1]]
}

proc velta::ota1_ports {p} {
    return {vdda vss ibias vmid inp inn outp outn}
}

# Two-stage Miller OTA. The NMOS pair works into PMOS sources carrying about
# two thirds of its current and resistors to node r, whose level the CMFB
# sets through a PMOS mirror, so the first stage's common mode places the
# second stage's current at that of its NMOS sinks. The sense pair compares
# the outputs' mean with vmid; capacitors across the sense resistors keep
# the sensed mean flat with frequency.
proc velta::ota1_parts {p} {
    return [ota1_core [dict get $p name] {} {}]
}

# OTA1's parts for a block that holds it: cells named from `name`, inner
# nets prefixed with `inner` and ports renamed by `nets`
proc velta::ota1_core {name inner nets} {
    set net [dict merge {vdda vdda vss vss ibias ibias vmid vmid inp inp inn inn outp outp outn outn} $nets]
    foreach port {vdda vss ibias vmid inp inn outp outn} {
        set $port [dict get $net $port]
    }
    foreach node {vbp tail cmtail o1a o1b r vy vcm za zb} {
        set $node $inner$node
    }
    # placed so that the first stage's outputs, the outputs and the inputs
    # each run over neighbouring cells
    return [list \
        [part ${name}_bias mirror {-w 2 -l 2 -fingers 2 -ratio 1:1 -type nmos} [list da $ibias db $vbp g $ibias s $vss b $vss]] \
        [part ${name}_tails mirror {-w 4 -l 2 -fingers 2 -ratio 1:5 -type nmos} [list da $cmtail db $tail g $ibias s $vss b $vss]] \
        [part ${name}_pbias mirror {-w 0.5 -l 2 -fingers 2 -ratio 1:1 -type pmos} [list da $vbp db $vbp g $vbp s $vdda b $vdda]] \
        [part ${name}_cmfb mirror {-w 2 -l 0.5 -fingers 2 -ratio 1:4 -type pmos} [list da $vy db $r g $vy s $vdda b $vdda]] \
        [part ${name}_sense pair {-w 1 -l 4 -fingers 2 -type nmos} [list da $vy db $vdda ga $vcm gb $vmid s $cmtail b $vss]] \
        [part ${name}_rs res {-w 0.5 -l 24.3 -units 16 -ratio 1:1} [list a1 $outp a2 $vcm b1 $outn b2 $vcm sub $vss]] \
        [part ${name}_cs cap {-w 7 -l 7 -units 4 -ratio 1:1} [list ta $vcm ba $outp tb $vcm bb $outn sub $vss]] \
        [part ${name}_sink mirror {-w 10 -l 4 -fingers 6 -ratio 1:1 -type nmos} [list da $outp db $outn g $ibias s $vss b $vss]] \
        [part ${name}_cc cap {-w 5.35 -l 5.35 -units 16 -ratio 1:1} [list ta $za ba $outp tb $zb bb $outn sub $vss]] \
        [part ${name}_rz res {-w 0.5 -l 8 -units 4 -ratio 1:1} [list a1 $o1a a2 $za b1 $o1b b2 $zb sub $vss]] \
        [part ${name}_load mirror {-w 8 -l 4 -fingers 2 -ratio 1:1 -type pmos} [list da $o1a db $o1b g $vbp s $vdda b $vdda]] \
        [part ${name}_rl res {-w 1 -l 29 -units 16 -ratio 1:1} [list a1 $r a2 $o1a b1 $r b2 $o1b sub $vss]] \
        [part ${name}_drive pair {-w 6 -l 0.5 -fingers 4 -type pmos} [list da $outp db $outn ga $o1a gb $o1b s $vdda b $vdda]] \
        [part ${name}_input pair {-w 10 -l 2.5 -fingers 16 -type nmos} [list da $o1a db $o1b ga $inp gb $inn s $tail b $vss]]]
}

proc velta::int1_params {arguments} {
    set given [options int1 $arguments {} {name}]
    return [dict create name [cell_name int1 $given velta_int1]]
}

proc velta::int1_ports {p} {
    return {vdda vss ibias vmid rst vinp vinn sump sumn resp resn outp outn}
}

# Active-RC integrator: Rin and Rr into the summing nodes, which the DAC's
# Rdac reaches through sump and sumn, and C1 from each summing node to the
# opposite output, so that outp - outn integrates vinp - vinn. While rst is
# high, one switch pair joins the outputs and another the summing nodes.
proc velta::int1_parts {p} {
    set name [dict get $p name]
    set parts [ota1_core ${name}_ota ota_ {inp sump inn sumn}]
    lappend parts \
        [part ${name}_reset_out pair {-w 1 -l 0.13 -fingers 2 -type nmos} {da outp db outn ga rst gb rst s reset_out b vss}] \
        [part ${name}_c1 cap {-w 9.985 -l 9.985 -units 16 -ratio 1:1} {ta outn ba sump tb outp bb sumn sub vss}] \
        [part ${name}_reset_in pair {-w 1 -l 0.13 -fingers 2 -type nmos} {da sump db sumn ga rst gb rst s reset_in b vss}] \
        [part ${name}_rin res {-w 0.5 -l 7.6 -units 20 -ratio 1:1} {a1 vinp a2 sump b1 vinn b2 sumn sub vss}] \
        [part ${name}_rr res {-w 0.5 -l 100.5 -units 48 -ratio 1:1} {a1 resp a2 sump b1 resn b2 sumn sub vss}]
    return $parts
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
