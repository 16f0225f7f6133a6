package require tcltest
namespace import ::tcltest::*
package require velta

proc bias_error {legs} {
    catch {velta::bias_params [list -legs $legs]} message
    return $message
}

proc bias_record {legs} {
    return [velta::bias_params [list -legs $legs]]
}

# each leg mirror as its part name and the nets on da and db
proc leg_mirrors {legs} {
    set mirrors {}
    foreach part [velta::bias_parts [bias_record $legs]] {
        if {[regexp {_(m1|sink\d+|source\d+)$} [dict get $part cell] - short]} {
            lappend mirrors [list $short [dict get $part nets da] [dict get $part nets db]]
        }
    }
    return $mirrors
}

proc subckt_names {text} {
    return [lmap line [regexp -all -inline -line {^\.subckt \S+} $text] {lindex $line 1}]
}

# X lines of the named subcircuit
proc instance_lines {text name} {
    set lines [split $text \n]
    set first [lsearch -exact $lines ".ends $name"]
    set start [lsearch -glob [lrange $lines 0 $first] ".subckt $name *"]
    return [lsearch -all -inline -glob [lrange $lines $start $first] X*]
}

# legs of sosdm/cells/velta_bias.params
set modulator_legs {ota1 source ota2 source comparator source delay sink}

# leg list checks
test bias-legs-odd "a leg without a polarity" -body {
    bias_error {a sink b}
} -result {velta::bias: -legs 'a sink b' is not a list of name and polarity pairs}
test bias-legs-empty "no legs" -body {
    bias_error {}
} -result {velta::bias: -legs '' is not a list of name and polarity pairs}
test bias-legs-garbled "an unbalanced brace" -body {
    bias_error "a \{sink"
} -match glob -result {velta::bias: -legs * is not a list of name and polarity pairs}
test bias-legs-missing "no -legs" -body {
    catch {velta::bias_params {-name b}} message
    set message
} -match glob -result {*missing option -legs}
test bias-leg-upper "an upper-case name" -body {
    bias_error {ota1 source Ota2 source}
} -result {velta::bias: leg 'Ota2' is not a port name (lower case, digits and _)}
test bias-leg-digit "a name with a leading digit" -body {
    bias_error {2ota source}
} -match glob -result {velta::bias: leg '2ota' is not a port name*}
test bias-leg-dash "a name with a dash" -body {
    bias_error {ota-1 source}
} -match glob -result {velta::bias: leg 'ota-1' is not a port name*}
foreach net {vbp sense vdda spare_sink} {
    test bias-leg-net-$net "a leg named $net, a net inside the cell" -body {
        bias_error [list ota1 source $net sink]
    } -result "velta::bias: leg '$net' takes the name of a net inside the cell"
}
test bias-leg-twice "a name given twice" -body {
    bias_error {ota1 source delay sink ota1 sink}
} -result {velta::bias: leg 'ota1' given twice}
test bias-leg-polarity "a polarity other than sink or source" -body {
    bias_error {ota1 drain}
} -result {velta::bias: leg 'ota1' has polarity 'drain' (takes sink or source)}
test bias-name "the default cell name" -body {
    dict get [bias_record {a sink}] name
} -result velta_bias

# spare legs: M1 takes the first sink, the other sinks and the sources go in pairs
foreach {case legs outputs ports} {
    sinks-0 {a source b source} {spare_sink {a b}} {vdda vstart vss a b spare_sink}
    sinks-1 {a sink} {a {}} {vdda vstart vss a}
    sinks-2 {a sink b sink} {{a b spare_sink} {}} {vdda vstart vss a b spare_sink}
    sinks-3 {a sink b sink c sink} {{a b c} {}} {vdda vstart vss a b c}
    sources-1 {a source b sink} {b {a spare_source}} {vdda vstart vss a b spare_source}
    sources-2 {a source b sink c source} {b {a c}} {vdda vstart vss a b c}
    both-spare {c source a sink b sink} {{a b spare_sink} {c spare_source}} {vdda vstart vss c a b spare_sink spare_source}
    sinks-0-sources-1 {a source} {spare_sink {a spare_source}} {vdda vstart vss a spare_sink spare_source}
} {
    test bias-outputs-$case "sinks and sources for $legs" -body {
        velta::bias_outputs [bias_record $legs]
    } -result $outputs
    test bias-ports-$case "ports for $legs" -body {
        velta::bias_ports [bias_record $legs]
    } -result $ports
}

test bias-parts-pairs "M1 takes the first sink, the rest pair up in record order" -body {
    leg_mirrors {a sink b source c sink d sink e sink f source}
} -result {{m1 sense a} {sink1 c d} {sink2 e spare_sink} {source1 b f}}
test bias-parts-no-sink "with no sink leg M1 drives the spare" -body {
    leg_mirrors {a source}
} -result {{m1 sense spare_sink} {source1 a spare_source}}

# netlist of the modulator's bias cell
test bias-netlist-ports "the block's subcircuit line" -body {
    regexp -line {^\.subckt velta_bias .*$} [velta::netlist bias [list -legs $modulator_legs]] line
    set line
} -result {.subckt velta_bias vdda vstart vss ota1 ota2 comparator delay spare_source}
test bias-netlist-order "every part's subcircuit comes before the block" -body {
    subckt_names [velta::netlist bias [list -legs $modulator_legs]]
} -result {velta_bias_mirror velta_bias_m1 velta_bias_follower velta_bias_kick velta_bias_r velta_bias_c velta_bias_source1 velta_bias_source2 velta_bias}
test bias-netlist-instances "one X line a part, named after it" -body {
    set parts [velta::bias_parts [bias_record $modulator_legs]]
    set lines [instance_lines [velta::netlist bias [list -legs $modulator_legs]] velta_bias]
    list [lmap line $lines {lindex $line 0}] [expr {[lmap line $lines {lindex $line end}] eq [lmap part $parts {dict get $part cell}]}]
} -result {{Xmirror Xm1 Xfollower Xkick Xr Xc Xsource1 Xsource2} 1}
test bias-netlist-mirror "a source mirror in da db g s b order" -body {
    lsearch -inline [instance_lines [velta::netlist bias [list -legs $modulator_legs]] velta_bias] {Xsource2 *}
} -result {Xsource2 comparator spare_source vbp vdda vdda velta_bias_source2}
test bias-netlist-m1 "M1 returns the reference current to the delay leg" -body {
    lsearch -inline [instance_lines [velta::netlist bias [list -legs $modulator_legs]] velta_bias] {Xm1 *}
} -result {Xm1 sense delay vgs vss vss velta_bias_m1}
test bias-netlist-res "the resistor array in a1 a2 b1 b2 sub order" -body {
    lsearch -inline [instance_lines [velta::netlist bias [list -legs $modulator_legs]] velta_bias] {Xr *}
} -result {Xr vgs rmid rmid vss vss velta_bias_r}
test bias-netlist-bad "a bad leg stops the netlister" -body {
    catch {velta::netlist bias {-legs {ota1 source vbp sink}}} message
    set message
} -match glob -result {*leg 'vbp' takes the name of a net inside the cell}

# common-mode reference
test cmref-ports "the block's subcircuit line" -body {
    regexp -line {^\.subckt velta_cmref .*$} [velta::netlist cmref {}] line
    set line
} -result {.subckt velta_cmref vdda vss vmid}
test cmref-order "both parts come before the block" -body {
    subckt_names [velta::netlist cmref {}]
} -result {velta_cmref_r velta_cmref_c velta_cmref}
test cmref-instances "divider from vdda to vss, MIM halves to vss and to vdda" -body {
    instance_lines [velta::netlist cmref {}] velta_cmref
} -result {{Xr vdda vmid vmid vss vss velta_cmref_r} {Xc vmid vss vmid vdda vss velta_cmref_c}}
test cmref-option "cmref takes no option but -name" -body {
    catch {velta::cmref_params {-legs {a sink}}} message
    set message
} -match glob -result {velta::cmref: unknown option -legs*}

# a stand-in part lists its nets out of port order
# nets of one X line of a block, found by its instance name
proc instance_nets {text block instance} {
    foreach line [instance_lines $text $block] {
        if {[lindex $line 0] eq $instance} {
            return [lrange $line 1 end-1]
        }
    }
    return "no $instance"
}

test ota1-ports "the block's subcircuit line" -body {
    regexp -line {^\.subckt velta_ota1 .*$} [velta::netlist ota1 {}] line
    set line
} -result {.subckt velta_ota1 vdda vss ibias vmid inp inn outp outn}
test ota1-input "the pair's gates are the inputs, its drains the first stage" -body {
    instance_nets [velta::netlist ota1 {}] velta_ota1 Xinput
} -result {o1a o1b inp inn tail vss}
test ota1-drive "the second stage takes o1a to outp" -body {
    instance_nets [velta::netlist ota1 {}] velta_ota1 Xdrive
} -result {outp outn o1a o1b vdda vdda}
test ota1-miller "each Miller capacitor's bottom plate is on an output" -body {
    instance_nets [velta::netlist ota1 {}] velta_ota1 Xcc
} -result {za outp zb outn vss}
test ota1-cmfb "the sense side's drain is the mirror's diode" -body {
    list [instance_nets [velta::netlist ota1 {}] velta_ota1 Xsense] [instance_nets [velta::netlist ota1 {}] velta_ota1 Xcmfb]
} -result {{vy vdda vcm vmid cmtail vss} {vy r vy vdda vdda}}
test ota1-option "ota1 takes no option but -name" -body {
    catch {velta::ota1_params {-w 1}} message
    set message
} -match glob -result {velta::ota1: unknown option -w*}
test int1-ports "the block's subcircuit line" -body {
    regexp -line {^\.subckt velta_int1 .*$} [velta::netlist int1 {}] line
    set line
} -result {.subckt velta_int1 vdda vss ibias vmid rst vinp vinn sump sumn resp resn outp outn}
test int1-ota-nets "OTA1 inside INT1 takes the summing nodes and prefixed inner nets" -body {
    instance_nets [velta::netlist int1 {}] velta_int1 Xota_input
} -result {ota_o1a ota_o1b sump sumn ota_tail vss}
test int1-c1 "C1 joins each summing node to the opposite output, top plate on the output" -body {
    instance_nets [velta::netlist int1 {}] velta_int1 Xc1
} -result {outn sump outp sumn vss}
test int1-rin "Rin and Rr feed the summing nodes" -body {
    list [instance_nets [velta::netlist int1 {}] velta_int1 Xrin] [instance_nets [velta::netlist int1 {}] velta_int1 Xrr]
} -result {{vinp sump vinn sumn vss} {resp sump resn sumn vss}}
test int1-reset "reset joins the outputs and the summing nodes" -body {
    list [instance_nets [velta::netlist int1 {}] velta_int1 Xreset_out] [instance_nets [velta::netlist int1 {}] velta_int1 Xreset_in]
} -result {{outp outn rst rst reset_out vss} {sump sumn rst rst reset_in vss}}
test int1-cells "every part's cell is named after the block" -body {
    set names [subckt_names [velta::netlist int1 {-name myint}]]
    list [lindex $names end] [llength [lsearch -all -not -glob $names myint*]]
} -result {myint 0}

test block-port-order "nets go in the primitive's port order, whatever the part's order" -setup {
    rename velta::cmref_parts velta::cmref_parts_saved
    proc velta::cmref_parts {p} {
        return [list [velta::part [dict get $p name]_r res {-w 0.5 -l 32 -units 24 -ratio 1:1} {sub vss b2 vss b1 vmid a2 vmid a1 vdda}]]
    }
} -body {
    instance_lines [velta::netlist_block cmref {}] velta_cmref
} -cleanup {
    rename velta::cmref_parts {}
    rename velta::cmref_parts_saved velta::cmref_parts
} -result {{Xr vdda vmid vmid vss vss velta_cmref_r}}
test family-ports-unknown "a family without ports" -body {
    catch {velta::family_ports bias} message
    set message
} -result {velta: no ports for family 'bias'}

# records, written to a folder of their own
set record_folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] velta_blocks_[pid]]
proc write_block_record {file text} {
    file mkdir $::record_folder
    set path [file join $::record_folder $file]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test record-bias "a bias record names the cell after its file" -body {
    set path [write_block_record bias_two.params "# two legs\nfamily bias\nlegs {a sink b source}\n"]
    lassign [velta::record_options $path] family arguments
    set text [velta::netlist $family $arguments]
    regexp -line {^\.subckt bias_two .*$} $text line
    list $family $arguments $line [lsearch -inline [instance_lines $text bias_two] {Xsource1 *}]
} -cleanup {
    file delete -force $::record_folder
} -result {bias {-name bias_two -legs {a sink b source}} {.subckt bias_two vdda vstart vss a b spare_source} {Xsource1 b spare_source vbp vdda vdda bias_two_source1}}
test record-bias-bad-leg "a record's bad leg reaches the check" -body {
    set path [write_block_record bias_bad.params "family bias\nlegs {a sink a source}\n"]
    catch {velta::netlist {*}[velta::record_options $path]} message
    set message
} -cleanup {
    file delete -force $::record_folder
} -result {velta::bias: leg 'a' given twice}
test record-cmref "a cmref record" -body {
    set path [write_block_record cmref_local.params "family cmref\n"]
    velta::record_options $path
} -cleanup {
    file delete -force $::record_folder
} -result {cmref {-name cmref_local}}
