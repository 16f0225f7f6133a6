# Matched layout primitives for IHP SG13G2

namespace eval velta {
    variable here [file dirname [file normalize [info script]]]
    variable kit_min {nmos {w 150 l 130} pmos {w 150 l 130} rppd {w 500 l 500}}
    # least and greatest MIM unit that the array draws, in nm
    variable mim_size {w {4200 30000} l {2900 30000}}
    variable model {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    # record family and the proc that draws it
    variable generators {pair pair mirror mirror cap caparray res resarray bias bias cmref cmref ota1 ota1 int1 int1}
    # drawn sizes in nm that the resistor array's wiring estimate uses too
    variable track 300
    variable strip_space 480
    # MIM units stand this far apart side by side and row to row, in nm,
    # which the placement's second moments use too
    variable mim_gap {x 2400 y 2600}
}

source [file join $velta::here params.tcl]
source [file join $velta::here pattern.tcl]
source [file join $velta::here netlist.tcl]
source [file join $velta::here blocks.tcl]

# drawing needs Magic
if {[info commands ::box] ne "" && [info commands ::paint] ne ""} {
    source [file join $velta::here draw.tcl]
    source [file join $velta::here mos.tcl]
    source [file join $velta::here rppd.tcl]
    source [file join $velta::here mim.tcl]
    source [file join $velta::here pair.tcl]
    source [file join $velta::here mirror.tcl]
    source [file join $velta::here caparray.tcl]
    source [file join $velta::here resarray.tcl]
    source [file join $velta::here block.tcl]
    source [file join $velta::here bias.tcl]
    source [file join $velta::here cmref.tcl]
    source [file join $velta::here ota1.tcl]
    source [file join $velta::here int1.tcl]
}

package provide velta 0.1
