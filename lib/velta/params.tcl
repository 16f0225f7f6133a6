# Parameter parsing and checks shared by the generators and the netlister

namespace eval velta {}

# A length in um (optionally with a trailing u) to whole nanometres on the 5 nm grid
proc velta::length_nm {option value} {
    set text [string trim $value]
    if {[string index $text end] eq "u"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq "" || ![string is double -strict $text]} {
        error "velta: $option '$value' is not a length in um"
    }
    set nm [expr {$text * 1000.0}]
    set whole [expr {round($nm)}]
    if {abs($nm - $whole) > 1e-6 || $whole % 5 != 0} {
        error "velta: $option $value um is off the 5 nm grid"
    }
    return $whole
}

proc velta::count {option value} {
    if {![string is integer -strict $value]} {
        error "velta: $option '$value' is not a whole number"
    }
    return [expr {int($value)}]
}

# Option list to dict; every name in required must be given, nothing else is accepted
proc velta::options {command arguments required {optional {}}} {
    set names [concat $required $optional]
    set result [dict create]
    set i 0
    while {$i < [llength $arguments]} {
        set key [lindex $arguments $i]
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $names} {
            error "velta::$command: unknown option $key (takes -[join $names { -}])"
        }
        if {[dict exists $result $name]} {
            error "velta::$command: option $key given twice"
        }
        set value [lindex $arguments [expr {$i + 1}]]
        if {$i + 1 >= [llength $arguments] || ([string index $value 0] eq "-" && [string range $value 1 end] in $names)} {
            error "velta::$command: missing value for $key"
        }
        dict set result $name $value
        incr i 2
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "velta::$command: missing option -$name"
        }
    }
    return $result
}

proc velta::mos_type {command value} {
    if {$value ni {nmos pmos}} {
        error "velta::$command: unknown -type '$value' (takes nmos or pmos)"
    }
    return $value
}

# W and L against the kit's minimum and the least width that holds a contact row
proc velta::mos_size {command type w l} {
    variable kit_min
    set w_nm [length_nm -w $w]
    set l_nm [length_nm -l $l]
    set model [dict get $velta::model $type]
    set w_min [dict get $kit_min $type w]
    set l_min [dict get $kit_min $type l]
    if {$w_nm < $w_min} {
        error "velta::$command: -w $w um is under the $model minimum of [expr {$w_min / 1000.0}] um"
    }
    if {$l_nm < $l_min} {
        error "velta::$command: -l $l um is under the $model minimum of [expr {$l_min / 1000.0}] um"
    }
    if {$w_nm < 300} {
        error "velta::$command: -w $w um is under 0.3 um, the least finger width that holds a contact row"
    }
    return [list $w_nm $l_nm]
}

proc velta::pair_params {arguments} {
    set given [options pair $arguments {w l fingers type} {name}]
    set type [mos_type pair [dict get $given type]]
    lassign [mos_size pair $type [dict get $given w] [dict get $given l]] w l
    set fingers [count -fingers [dict get $given fingers]]
    if {$fingers < 2} {
        error "velta::pair: -fingers $fingers is under 2; ABBA needs two fingers per side"
    }
    if {$fingers % 2 != 0} {
        error "velta::pair: -fingers $fingers is odd; the ABBA pattern needs an even count per side"
    }
    set name [cell_name pair $given velta_pair]
    return [dict create name $name type $type w $w l $l fingers $fingers]
}

proc velta::cell_name {command given default} {
    set name $default
    if {[dict exists $given name]} {
        set name [dict get $given name]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "velta::$command: -name '$name' is not a cell name"
    }
    return $name
}

# A ratio B:A as N or 1:N, N a whole number of at least 1
proc velta::ratio {command value} {
    set text [string trim $value]
    if {[string match 1:* $text]} {
        set text [string range $text 2 end]
    }
    if {![string is integer -strict $text] || $text < 1} {
        error "velta::$command: -ratio '$value' is not 1:N with N a whole number of at least 1"
    }
    return [expr {int($text)}]
}

proc velta::mirror_params {arguments} {
    set given [options mirror $arguments {w l fingers ratio type} {name}]
    set type [mos_type mirror [dict get $given type]]
    lassign [mos_size mirror $type [dict get $given w] [dict get $given l]] w l
    set fingers [count -fingers [dict get $given fingers]]
    if {$fingers < 2 || $fingers % 2 != 0} {
        error "velta::mirror: -fingers $fingers is not an even count of at least 2; the reference takes half its fingers on each side of the centre"
    }
    set ratio [ratio mirror [dict get $given ratio]]
    set name [cell_name mirror $given velta_mirror]
    return [dict create name $name type $type w $w l $l fingers $fingers ratio $ratio]
}

# Parameter record: one 'key value' pair a line, # starts a comment
proc velta::read_record {path} {
    if {![file readable $path]} {
        error "velta: no parameter record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set record [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} size] || $size != 2} {
            error "velta: $path:$number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {[dict exists $record $key]} {
            error "velta: $path:$number: $key given twice"
        }
        dict set record $key $value
    }
    if {![dict exists $record family]} {
        error "velta: $path has no family"
    }
    if {![dict exists $velta::generators [dict get $record family]]} {
        error "velta: $path: unknown family '[dict get $record family]'"
    }
    return $record
}

# Record to the option list of its generator, cell name from the file name
proc velta::record_options {path} {
    set record [read_record $path]
    set family [dict get $record family]
    dict unset record family
    set arguments [list -name [file rootname [file tail $path]]]
    dict for {key value} $record {
        lappend arguments -$key $value
    }
    return [list $family $arguments]
}

# Resistor array: W and L of each strip, N strips, ratio B:A as 1:R
proc velta::res_params {arguments} {
    variable kit_min
    set given [options resarray $arguments {w l units ratio} {name}]
    set w [length_nm -w [dict get $given w]]
    set l [length_nm -l [dict get $given l]]
    foreach option {w l} {
        set least [dict get $kit_min rppd $option]
        if {[set $option] < $least} {
            error "velta::resarray: -$option [dict get $given $option] um is under the rppd minimum of [expr {$least / 1000.0}] um"
        }
    }
    set units [count -units [dict get $given units]]
    set ratio [ratio resarray [dict get $given ratio]]
    set group [expr {1 + $ratio}]
    if {$units < $group} {
        error "velta::resarray: -units $units is under $group, one A unit and its $ratio B units"
    }
    if {$units % $group != 0} {
        error "velta::resarray: -units $units is not a multiple of $group; a ratio of 1:$ratio needs 1 + $ratio units for each A unit"
    }
    set na [expr {$units / $group}]
    if {$na % 2 == 1 && $ratio % 2 == 1} {
        error "velta::resarray: -units $units gives $na A and [expr {$units - $na}] B units, both odd; one count must be even to share one symmetric row"
    }
    # short or wide units leave the Metal2 runs a share of the row's 0.2 %
    set row [lindex [res_pattern $units $ratio] 0]
    set error [res_wiring_error $row [res_nets $row] $w $l $ratio]
    if {abs($error) > 0.1} {
        error "velta::resarray: -w [dict get $given w] -l [dict get $given l] um: the series wiring of A and B differs by about [format %.2f $error] % of the ratio, over 0.1 %; use longer or narrower units"
    }
    set name [cell_name resarray $given velta_res]
    return [dict create name $name w $w l $l units $units ratio $ratio]
}

# MIM array: W and L of each unit, N matched units, ratio B:A as 1:R
proc velta::cap_params {arguments} {
    variable mim_size
    set given [options caparray $arguments {w l units ratio} {name}]
    set w [length_nm -w [dict get $given w]]
    set l [length_nm -l [dict get $given l]]
    foreach option {w l} {
        lassign [dict get $mim_size $option] least greatest
        set value [set $option]
        if {$value < $least || $value > $greatest} {
            error "velta::caparray: -$option [dict get $given $option] um is outside [format %g [expr {$least / 1000.0}]] to [format %g [expr {$greatest / 1000.0}]] um, the units that the array's top-plate lanes and the cap_cmim model take"
        }
    }
    set units [count -units [dict get $given units]]
    set ratio [ratio caparray [dict get $given ratio]]
    set group [expr {1 + $ratio}]
    if {$units < 2 || $units % $group != 0} {
        error "velta::caparray: -units $units is not a multiple of $group of at least 2; a ratio of 1:$ratio needs 1 + $ratio units for each A unit"
    }
    lassign [cap_grid $units $ratio] rows cols
    # the placement search tries every symmetric choice of A, except for a
    # checkerboard at 1:1
    set na [expr {$units / $group}]
    set tries [expr {[binomial [expr {$units / 2}] [expr {$na / 2}]]}]
    if {!($ratio == 1 && ($rows + $cols) % 2 == 0) && $tries > 25000} {
        error "velta::caparray: -units $units at 1:$ratio has $tries symmetric placements of A, more than the 25000 that the search tries"
    }
    if {$na % 2 == 1 && ($rows % 2 == 0 || $cols % 2 == 0)} {
        error "velta::caparray: -units $units gives $na A units, an odd count, and the $rows by $cols grid has no centre unit; one A unit would have no point-symmetric partner"
    }
    set name [cell_name caparray $given velta_cap]
    return [dict create name $name w $w l $l units $units ratio $ratio rows $rows cols $cols]
}

proc velta::binomial {n k} {
    set result 1
    for {set i 1} {$i <= $k} {incr i} {
        set result [expr {$result * ($n - $k + $i) / $i}]
    }
    return $result
}
