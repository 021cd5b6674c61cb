# Solver predictions of the committed sizes against an ngspice operating point
# of the rendered schematic, for the figures that signoff does not simulate

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set full [file join $root build extract]
set spec [spec::read [file join $root spec tsense.spec]]
set sizes [dict get [size::read_sizes [file join $root spice sizes.tcl]] sizes]
set folder [scratch size_ngspice]

proc subcircuit {cell ports} {
    global sizes
    render_cell $sizes $cell $ports
}

# node voltages at tt, 1.8 V and 5 C: vptat, vctat, vout, vr
set simulated [catch {
    set deck [join [list "* solver check: bias, PTAT, CTAT and 2-T at tt" \
        ".lib [ngspice::library] tt" \
        [subcircuit tsense_bias {VDD VSS vbp vbn}] \
        [subcircuit tsense_ptat {VDD VSS vbp vbn vptat}] \
        [subcircuit tsense_ctat {VDD VSS vbp vbn vctat}] \
        [subcircuit tsense_2t {VDD VSS vout}] \
        "xbias vdd 0 vbp vbn tsense_bias" \
        "xptat vdd 0 vbp vbn vptat tsense_ptat" \
        "xctat vdd 0 vbp vbn vctat tsense_ctat" \
        "x2t vdd 0 vout tsense_2t" \
        "vdd vdd 0 1.8" \
        ".control" "set num_threads=1" "option temp=5" "op" \
        "print v(vptat) v(vctat) v(vout) v(xbias.vr)" ".endc" ".end" ""] \n]
    write_file [file join $folder deck.sp] $deck
    set output [exec ngspice -b [file join $folder deck.sp] 2>@1]
    set values {}
    foreach name {vptat vctat vout xbias.vr} {
        if {![regexp -line "^v\\($name\\) = (\\S+)\$" $output - value]} {
            error "ngspice printed no v($name)"
        }
        dict set values $name $value
    }
    set values
} values]

set predicted [size::point $sizes $full tt 5 1.8]

proc compare {name predicted relative absolute} {
    global simulated values
    if {$simulated} {
        error $values
    }
    set value [dict get $values $name]
    set error [expr {abs($value - $predicted)}]
    list [expr {$error <= max($relative * abs($predicted), $absolute)}] \
        [format "solver %.4f ngspice %.4f" $predicted $value]
}

test size-ngspice-ptat {VPTAT within 3 percent} -body {
    lindex [compare vptat [dict get $predicted ptat output] 0.03 0] 0
} -result 1

test size-ngspice-ctat {VDD - VCTAT within 3 percent} -body {
    if {$simulated} {
        error $values
    }
    set value [expr {1.8 - [dict get $values vctat]}]
    set depth [expr {1.8 - [dict get $predicted ctat output]}]
    list [expr {abs($value - $depth) <= 0.03 * $depth}] [format "solver %.4f ngspice %.4f V" $depth $value]
} -match glob -result {1 *}

test size-ngspice-bias {vr of the current source within 3 percent} -body {
    lindex [compare xbias.vr [dict get $predicted bias vr] 0.03 0] 0
} -result 1

# listed miss: the 2-T element runs at a fraction of a picoampere
test size-ngspice-sense2t-1 {2-T output within 3 percent or 2 mV} -body {
    compare vout [dict get $predicted sense2t output] 0.03 0.002
} -match glob -result {1 *}

# the whole sizing at the committed spec point
test size-spec-point-1 {multat size spec/tsense.spec meets every invariant, the delay path's included} -body {
    set folder [scratch size_spec_point]
    set errors [file join $folder stderr.txt]
    if {[catch {exec tclsh [file join $root bin multat] size -out $folder \
            -sizes [file join $folder sizes.tcl] [file join $root spec tsense.spec] \
            > [file join $folder stdout.txt] 2> $errors}]} {
        return [string trim [read_file $errors]]
    }
    return ok
} -result ok

cleanupTests
