# The xhigh_po comparison converter against ngspice at tt: the PTAT
# converter's operating point and one delay of the Cp path

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set full [file join $root build extract]
set spec [spec::check [edited {{delay converter} xhigh_po {delay delay_us} 530 {delay tx_band_c} {25 27} {size design_c} 26}]]
set core [dict get [size::read_sizes [file join $root spice sizes.tcl]] sizes]
set folder [scratch xhigh_po_ngspice]
set temp 5.0
set vdd 1.8

# the delay cells the tool would size, beside the committed core
lassign [delay::design $spec $full $core] sizes
set point [size::point $sizes $full tt $temp $vdd]
set predicted [delay::path $spec [dict get $spec delay] $sizes $full tt $temp $vdd $point p extracted]
set cell [dict get $sizes tsense_delay_p]

# instances of the named devices of the Cp path, n units as n instances,
# nets renamed by map
proc instances {names map} {
    global cell
    set models {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5
        xhigh_po sky130_fd_pr__res_xhigh_po mim sky130_fd_pr__cap_mim_m3_1}
    set lines {}
    foreach name $names {
        lassign [dict get $cell $name] type w l units nets
        set nets [string map $map $nets]
        if {$type eq "xhigh_po"} {
            lappend lines "X$name $nets [dict get $models $type] w=$w l=[converter::resistor_length [dict get $cell $name]]"
            continue
        }
        for {set index 1} {$index <= $units} {incr index} {
            lappend lines "X${name}_$index $nets [dict get $models $type] w=$w l=$l"
        }
    }
    return $lines
}

proc run {name lines} {
    global folder
    set deck [file join $folder $name.sp]
    write_file $deck "[join $lines \n]\n"
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    try {
        return [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
}

proc value {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output - value] || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# the converter with its input and the replica's feed ideal, the drain held
# at 1.2 V, part way down the ramp
set converter [catch {
    set output [run converter [concat \
        [list "* delay check: PTAT converter at tt" ".lib [ngspice::library] tt"] \
        [instances {MFP MRP Rp} {VDD vdd VSS 0 ramp ramp gate gate source source vptat vptat}] \
        [list "vin vptat 0 [dict get $point ptat output]" \
            "ifeed vdd gate [dict get $predicted replica_current]" \
            "vramp vdd ramp 0.6" "vdd vdd 0 $vdd" \
            ".control" "set num_threads=1" "option temp=$temp" "op" \
            "let ip = i(vramp)" "let vs = v(source)" "let vg = v(gate)" \
            "print ip vs vg" ".endc" ".end"]]]
    dict create ip [value $output ip] vs [value $output vs] vg [value $output vg]
} simulated]

test delay-ngspice-converter-1 {Ip of the PTAT converter within 2 percent} -body {
    if {$converter} {
        error $simulated
    }
    set ip [dict get $simulated ip]
    set expected [dict get $predicted current]
    list [expr {abs($ip - $expected) <= 0.02 * $expected}] [format "solver %.4g ngspice %.4g A" $expected $ip]
} -match glob -result {1 *}

test delay-ngspice-converter-2 {follower source within 3 mV and gate within 5 mV} -body {
    if {$converter} {
        error $simulated
    }
    list [expr {abs([dict get $simulated vs] - [dict get $predicted source]) <= 0.003}] \
        [expr {abs([dict get $simulated vg] - [dict get $predicted gate]) <= 0.005}] \
        [format "source %.4f against %.4f V, gate %.4f against %.4f V" [dict get $simulated vs] \
            [dict get $predicted source] [dict get $simulated vg] [dict get $predicted gate]]
} -match glob -result {1 1 *}

# one discharge of Cp from VDD to the starved first stage's switching, the
# starve mirror fed from an ideal current into a diode of its own size
set starve [dict get $cell MSP]
set transient [catch {
    set delay [dict get $predicted delay]
    set output [run discharge [concat \
        [list "* delay check: Cp path discharge at tt" ".lib [ngspice::library] tt"] \
        [instances {MFP MRP Rp Cp MBP MSP} {VDD vdd VSS 0 ramp ramp gate gate source source vptat vptat first first vbn vbn}] \
        [list "Xref vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=[lindex $starve 1] l=[lindex $starve 2]" \
            "iref vdd vbn [expr {[dict get $predicted starve] / [lindex $starve 3]}]" \
            "vin vptat 0 [dict get $point ptat output]" \
            "ifeed vdd gate [dict get $predicted replica_current]" \
            "vdd vdd 0 $vdd" ".ic v(ramp)=$vdd" \
            ".control" "set num_threads=1" "option temp=$temp" "option method=gear" \
            "tran 0.2u [format %.6g [expr {1.3 * $delay}]]" \
            "meas tran edge when v(first)=[expr {$vdd / 2}] rise=1" \
            "print edge" ".endc" ".end"]]]
    value $output edge
} simulated_edge]

test delay-ngspice-delay-1 {Cp delay from the ramp's start to the first stage's edge within 5 percent} -body {
    if {$transient} {
        error $simulated_edge
    }
    set expected [dict get $predicted delay]
    list [expr {abs($simulated_edge - $expected) <= 0.05 * $expected}] \
        [format "solver %.2f ngspice %.2f us" [expr {$expected * 1e6}] [expr {$simulated_edge * 1e6}]]
} -match glob -result {1 *}

cleanupTests
