package require tcltest
namespace import ::tcltest::*
package require velta

proc pair_error {args} {
    catch {velta::pair_params $args} message
    return $message
}

# kit minimum W 0.15 um, L 0.13 um; a finger needs 0.3 um for its contact row
test width-under-kit "W just under the kit minimum" -body {
    pair_error -w 0.145 -l 0.5 -fingers 2 -type nmos
} -match glob -result {*-w 0.145 um is under the sg13_lv_nmos minimum of 0.15 um}
test width-under-contact "W at the kit minimum still holds no contact row" -body {
    pair_error -w 0.15 -l 0.5 -fingers 2 -type nmos
} -match glob -result {*under 0.3 um*}
test width-just-under-contact "W 5 nm under the contact row" -body {
    pair_error -w 0.295 -l 0.5 -fingers 2 -type pmos
} -match glob -result {*under 0.3 um*}
test width-at-contact "W 0.3 um passes" -body {
    dict get [velta::pair_params {-w 0.3 -l 0.5 -fingers 2 -type nmos}] w
} -result 300
test length-under-kit "L just under the kit minimum" -body {
    pair_error -w 1 -l 0.125 -fingers 2 -type pmos
} -match glob -result {*-l 0.125 um is under the sg13_lv_pmos minimum of 0.13 um}
test length-at-kit "L at the kit minimum passes" -body {
    dict get [velta::pair_params {-w 1 -l 0.13 -fingers 2 -type nmos}] l
} -result 130
test off-grid "W off the 5 nm grid" -body {
    pair_error -w 1.0025 -l 0.5 -fingers 2 -type nmos
} -match glob -result {*off the 5 nm grid}
test micron-suffix "a trailing u is accepted" -body {
    dict get [velta::pair_params {-w 2u -l 0.5 -fingers 2 -type nmos}] w
} -result 2000
test fingers-zero "zero fingers" -body {
    pair_error -w 1 -l 0.5 -fingers 0 -type nmos
} -match glob -result {*-fingers 0 is under 2*}
test fingers-odd "odd fingers" -body {
    pair_error -w 1 -l 0.5 -fingers 3 -type nmos
} -match glob -result {*-fingers 3 is odd*}
test fingers-two "two fingers pass" -body {
    dict get [velta::pair_params {-w 1 -l 0.5 -fingers 2 -type nmos}] fingers
} -result 2
test fingers-garbled "fingers not a number" -body {
    pair_error -w 1 -l 0.5 -fingers 2.5 -type nmos
} -match glob -result {*-fingers '2.5' is not a whole number}
test type-unknown "wrong kit device" -body {
    pair_error -w 1 -l 0.5 -fingers 2 -type nokit
} -match glob -result {*unknown -type 'nokit'*}
test value-missing "option without a value" -body {
    pair_error -w 1 -l 0.5 -fingers 2 -type
} -match glob -result {*missing value for -type}
test value-missing-middle "value left out between options" -body {
    pair_error -w -l 0.5 -fingers 2 -type nmos
} -match glob -result {*missing value for -w*}
test option-missing "required option left out" -body {
    pair_error -w 1 -l 0.5 -type nmos
} -match glob -result {*missing option -fingers}
test option-unknown "unknown option" -body {
    pair_error -w 1 -l 0.5 -fingers 2 -type nmos -ratio 2
} -match glob -result {*unknown option -ratio*}
test length-garbled "length not a number" -body {
    pair_error -w 1..0 -l 0.5 -fingers 2 -type nmos
} -match glob -result {*-w '1..0' is not a length in um}
test length-negative "negative length" -body {
    pair_error -w 1 -l -0.5 -fingers 2 -type nmos
} -match glob -result {*under the sg13_lv_nmos minimum*}

# parameter records
proc record {text} {
    set path [makeFile $text record.params]
    return $path
}
test record-good "a record gives the generator's options" -body {
    velta::record_options [record "family pair\ntype nmos\nw 1\nl 0.5\nfingers 2\n"]
} -result {pair {-name record -type nmos -w 1 -l 0.5 -fingers 2}}
test record-missing "no file" -body {
    catch {velta::read_record /nonexistent/velta_pair_x.params} message
    set message
} -match glob -result {*no parameter record*}
test record-empty "empty file" -body {
    catch {velta::read_record [record ""]} message
    set message
} -match glob -result {*has no family}
test record-garbled "a line with three fields" -body {
    catch {velta::read_record [record "family pair\nw 1 2\n"]} message
    set message
} -match glob -result {*:2: expected 'key value'*}
test record-unbalanced "an unbalanced brace" -body {
    catch {velta::read_record [record "family pair\nw \{1\n"]} message
    set message
} -match glob -result {*:2: expected 'key value'*}
test record-twice "a key given twice" -body {
    catch {velta::read_record [record "family pair\nw 1\nw 2\n"]} message
    set message
} -match glob -result {*w given twice}
test record-family "an unknown family" -body {
    catch {velta::read_record [record "family nokit\n"]} message
    set message
} -match glob -result {*unknown family 'nokit'}
test record-bad-value "a garbled value reaches the generator's check" -body {
    lassign [velta::record_options [record "family pair\ntype nmos\nw one\nl 0.5\nfingers 2\n"]] family arguments
    catch {velta::netlist $family $arguments} message
    set message
} -match glob -result {*-w 'one' is not a length*}


# mirror
proc mirror_error {args} {
    catch {velta::mirror_params $args} message
    return $message
}
test mirror-good "a mirror record's values" -body {
    set p [velta::mirror_params {-w 2 -l 1 -fingers 2 -ratio 1:2 -type nmos}]
    list [dict get $p w] [dict get $p l] [dict get $p fingers] [dict get $p ratio]
} -result {2000 1000 2 2}
test mirror-ratio-plain "a ratio given as N" -body {
    dict get [velta::mirror_params {-w 2 -l 1 -fingers 2 -ratio 4 -type pmos}] ratio
} -result 4
test mirror-ratio-zero "ratio 1:0" -body {
    mirror_error -w 2 -l 1 -fingers 2 -ratio 1:0 -type nmos
} -match glob -result {*-ratio '1:0' is not 1:N*}
test mirror-ratio-fraction "ratio 1:1.5" -body {
    mirror_error -w 2 -l 1 -fingers 2 -ratio 1:1.5 -type nmos
} -match glob -result {*-ratio '1:1.5' is not 1:N*}
test mirror-ratio-inverse "ratio 2:1" -body {
    mirror_error -w 2 -l 1 -fingers 2 -ratio 2:1 -type nmos
} -match glob -result {*-ratio '2:1' is not 1:N*}
test mirror-fingers-odd "odd reference fingers" -body {
    mirror_error -w 2 -l 1 -fingers 3 -ratio 1 -type nmos
} -match glob -result {*-fingers 3 is not an even count*}
test mirror-fingers-zero "no reference fingers" -body {
    mirror_error -w 2 -l 1 -fingers 0 -ratio 1 -type nmos
} -match glob -result {*-fingers 0 is not an even count*}
test mirror-width-under "W 5 nm under a contact row" -body {
    mirror_error -w 0.295 -l 1 -fingers 2 -ratio 1 -type nmos
} -match glob -result {velta::mirror: *under 0.3 um*}
test mirror-ratio-missing "ratio left out" -body {
    mirror_error -w 2 -l 1 -fingers 2 -type nmos
} -match glob -result {*missing option -ratio}
test mirror-type-unknown "wrong kit device" -body {
    mirror_error -w 2 -l 1 -fingers 2 -ratio 1 -type nokit
} -match glob -result {velta::mirror: unknown -type 'nokit'*}
test mirror-name "a bad cell name" -body {
    mirror_error -w 2 -l 1 -fingers 2 -ratio 1 -type nmos -name 2nd
} -match glob -result {velta::mirror: -name '2nd' is not a cell name}
test record-mirror "a mirror record gives the generator's options" -body {
    velta::record_options [record "family mirror\ntype pmos\nw 2\nl 2\nfingers 2\nratio 1:4\n"]
} -result {mirror {-name record -type pmos -w 2 -l 2 -fingers 2 -ratio 1:4}}
