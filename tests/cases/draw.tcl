# magic -dnull -noconsole -rcfile <kit magicrc> tests/cases/draw.tcl
# Draws generator variants beyond the acceptance cells and checks them with Magic's own rules.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require velta
drc off

set passed 0
set failed 0
proc check {name ok detail} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAILED $name: $detail"
    }
}

# Magic's DRC on the drawn cell, and its ports in order
proc check_cell {name expected} {
    select top cell
    drc on
    drc check
    drc catchup
    set why [drc listall why]
    drc off
    check "$name drc" [expr {$why eq ""}] $why
    check_ports $name $expected
}

proc check_ports {name expected} {
    set ports {}
    for {set index [port first]} {$index ne "" && $index >= 0} {set index [port $index next]} {
        lappend ports [port $index name]
        if {[llength $ports] > 20} break
    }
    check "$name ports" [expr {$ports eq $expected}] $ports
}

foreach {name options} {
    pmos_minimum {-w 0.3 -l 0.13 -fingers 2 -type pmos}
    nmos_two_rows {-w 0.5 -l 0.13 -fingers 10 -type nmos}
    pmos_two_rows {-w 1 -l 1 -fingers 8 -type pmos}
} {
    velta::pair -name $name {*}$options
    check_cell $name {da db ga gb s b}
}

foreach {name options} {
    mirror_pmos_minimum {-w 0.3 -l 0.13 -fingers 2 -ratio 1:3 -type pmos}
    mirror_nmos_wide_ratio {-w 1 -l 0.5 -fingers 4 -ratio 1:5 -type nmos}
} {
    velta::mirror -name $name {*}$options
    check_cell $name {da db g s b}
}

check "bad parameters stop drawing" [catch {velta::pair -name bad -w 1 -l 0.5 -fingers 3 -type nmos}] "odd fingers drew"

# resistor arrays
foreach {name options} {
    res_minimum {-w 0.5 -l 0.5 -units 4 -ratio 1:1}
    res_wide {-w 2 -l 2 -units 6 -ratio 1:2}
    res_long_row {-w 0.75 -l 3 -units 12 -ratio 1:5}
    res_half_grid {-w 0.505 -l 2.005 -units 3 -ratio 1:2}
} {
    velta::resarray -name $name {*}$options
    check_cell $name {a1 a2 b1 b2 sub}
}

check "bad resistor parameters stop drawing" [catch {velta::resarray -name bad -w 1 -l 10 -units 6 -ratio 1:1}] "odd A and B drew"

# MIM arrays
foreach {name options} {
    cap_minimum {-w 4.2 -l 2.9 -units 4 -ratio 1:1}
    cap_centre {-w 5 -l 5 -units 9 -ratio 1:2}
    cap_wide_row {-w 6 -l 4 -units 8 -ratio 1:1}
    cap_six {-w 5 -l 12 -units 6 -ratio 1:2}
    cap_single_row {-w 5 -l 5 -units 7 -ratio 1:6}
    cap_checkerboard {-w 4.2 -l 2.9 -units 36 -ratio 1:1}
} {
    velta::caparray -name $name {*}$options
    check_cell $name {ta ba tb bb sub}
}

check "bad capacitor parameters stop drawing" [catch {velta::caparray -name bad -w 5 -l 5 -units 6 -ratio 1:5}] "an unpaired A drew"

# blocks, ports only
velta::bias -name test_bias -legs {a sink b sink c source}
check_ports test_bias {vdda vstart vss a b c spare_sink spare_source}
velta::cmref -name test_cmref
check_ports test_cmref {vdda vss vmid}
velta::ota1 -name test_ota1
check_ports test_ota1 {vdda vss ibias vmid inp inn outp outn}
velta::int1 -name test_int1
check_ports test_int1 {vdda vss ibias vmid rst vinp vinn sump sumn resp resn outp outn}

check "bad legs stop drawing" [catch {velta::bias -name bad_bias -legs {a sink a source}}] "a leg given twice drew"

puts "magic: $passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
quit -noprompt
