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

# The start-up's sense stack at ff and 85 C, where it stands lowest: a copy
# of the feed on the cell's vbp, its drain held at half the supply, against
# the solver's feed current; and a copy of the diodes fed by that current
# from a source, against the solver's height without the supply's clip
set sense_run [catch {
    set temp 85
    set bias [solve::bias $sizes $full ff $temp 1.98]
    set punit [dict get $bias punit]
    set reference_l [lindex [dict get $sizes tsense_bias MbP2] 2]
    lassign [solve::sense_node $sizes $full ff $temp 1.98 $punit $reference_l] - feed
    lassign [solve::sense_node $sizes $full ff $temp 5.0 $punit $reference_l] height
    set lines [list "* sense stack at ff, 85 C" ".lib [ngspice::library] ff" \
        [subcircuit tsense_bias {VDD VSS vbp vbn}] \
        "xbias vdd 0 vbp vbn tsense_bias" "vdd vdd 0 1.98"]
    foreach name {MS5 MS6} {
        lassign [dict get $sizes tsense_bias $name] - w l - nets
        lappend lines "X${name}copy [string map {vs fd s1 fs VDD vdd} [join $nets]] sky130_fd_pr__pfet_g5v0d10v5 w=$w l=$l"
    }
    lappend lines "vfd fd 0 0.99"
    for {set index 7} {[dict exists $sizes tsense_bias MS$index]} {incr index} {
        lassign [dict get $sizes tsense_bias MS$index] - w l - nets
        lappend lines "X${index}copy [string map {vs top n d VSS 0} [join $nets]] sky130_fd_pr__nfet_g5v0d10v5 w=$w l=$l"
    }
    lappend lines "ifeed 0 top [format %.6g $feed]" \
        ".control" "set num_threads=1" "option temp=$temp" "op" \
        "let feed = vfd#branch" "let height = v(top)" "print feed height" ".endc" ".end" ""
    write_file [file join $folder sense.sp] [join $lines \n]
    set output [exec ngspice -b [file join $folder sense.sp] 2>@1]
    set found [dict create feed_tool $feed height_tool $height]
    foreach name {feed height} {
        if {![regexp -line "^$name = (\\S+)\$" $output - value] || ![string is double -strict $value]} {
            error "ngspice printed no $name"
        }
        dict set found $name $value
    }
    set found
} sense_values]

test size-ngspice-sense-1 {the sense feed's current within 10 percent} -body {
    if {$sense_run} {
        error $sense_values
    }
    dict with sense_values {}
    list [expr {abs($feed_tool / $feed - 1) <= 0.10}] [format "solver %.4g A ngspice %.4g A" $feed_tool $feed]
} -match glob -result {1 *}

test size-ngspice-sense-2 {the sense stack's height within 3 percent} -body {
    if {$sense_run} {
        error $sense_values
    }
    dict with sense_values {}
    list [expr {abs($height_tool / $height - 1) <= 0.03}] [format "solver %.4f V ngspice %.4f V" $height_tool $height]
} -match glob -result {1 *}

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
