# Bias bench measurements on stand-in waveforms
#
# The cell is replaced by fixed node voltages and a 180 MOhm load, and the
# kit mirror by an ideal PWL current, so every figure is known by hand.

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set bench [read_file [file join $root benches bias.sp]]
set mirror_line {^xmirror_n dn vbn 0 0 [^\n]*$}

# vt at 27 C, 4 vt in mV
set four_vt [expr {4e3 * 1.380649e-23 * 300.15 / 1.602176634e-19}]

proc stand_in {branch {nodes {}}} {
    set levels [dict merge {vbp 1.2 vbn 0.6 vc 1.0 vr 0.1} $nodes]
    set text [join [list "* bias bench on a stand-in cell" ".temp 27" ".param vdd=1.8" \
        ".subckt tsense_bias VDD VSS vbp vbn" "rload VDD VSS 180meg" \
        "vsbp vbp VSS [dict get $levels vbp]" "vsbn vbn VSS [dict get $levels vbn]" \
        "vsc vc VSS [dict get $levels vc]" "vsr vr VSS [dict get $levels vr]" ".ends" ""] \n]
    set pairs {}
    foreach {time current} $branch {
        lappend pairs $time $current
    }
    set count [regsub -line $::mirror_line $::bench "imirror dn 0 pwl($pairs)" body]
    if {$count != 1} {
        error "benches/bias.sp holds $count mirror lines, expected 1"
    }
    return $text$body
}

# Figures of one run as a dict; a missing figure or a failed run is an error
proc bench_run {name deck} {
    set folder [scratch bench/$name]
    ngspice::prepare $folder $deck
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $name: $output"
    }
    set figures {}
    foreach name {i_total_na i_branch_na t_start_us vds_margin_mv vr_mv} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $output - value] ||
            ![string is double -strict $value]} {
            error "no figure $name in the bench output"
        }
        dict set figures $name $value
    }
    return $figures
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a step to 6 nA at 40 us, then a ramp over the last 20 us to 6 nA times end
proc step_then_ramp {end} {
    list 0 0 40u 0 41u 6n 280u 6n 300u [format %.6g [expr {6e-9 * $end}]]
}

test bench-bias-stand-in-1 {the stand-in replaces exactly one mirror line} -body {
    regexp -line -all $mirror_line $bench
} -result 1

# Settling

test bench-bias-start-1 {a step at 40 us settles at the end of its edge} -body {
    set figures [bench_run start-1 [stand_in [step_then_ramp 1.0]]]
    set t [dict get $figures t_start_us]
    list [expr {$t > 40.8 && $t < 41.0}] [close_to [dict get $figures i_branch_na] 6.0 1e-6]
} -result {1 1}

foreach {name end expected} {
    2 1.011 300
    3 0.989 300
    4 1.009 41
    5 0.991 41
} {
    test bench-bias-start-$name "a current moving by a factor $end over the last 20 us" -body {
        set t [dict get [bench_run start-$name [stand_in [step_then_ramp $end]]] t_start_us]
        if {$expected == 300} {
            close_to $t 300 1e-6
        } else {
            expr {$t > 40.8 && $t < 41.0}
        }
    } -result 1
}

test bench-bias-start-6 {a source at 0.99 nA reads as dead} -body {
    set t [dict get [bench_run start-6 [stand_in {0 0.99n 300u 0.99n}]] t_start_us]
    close_to $t 300 1e-6
} -result 1

test bench-bias-start-7 {a source at 1.01 nA from the start settles at once} -body {
    set t [dict get [bench_run start-7 [stand_in {0 1.01n 300u 1.01n}]] t_start_us]
    close_to $t 0 1e-6
} -result 1

# Supply current and headroom by hand: 1.8 V over 180 MOhm is 10 nA

test bench-bias-current-1 {the supply current is the load current} -body {
    set figures [bench_run current-1 [stand_in [step_then_ramp 1.0]]]
    list [close_to [dict get $figures i_total_na] 10.0 1e-3] [close_to [dict get $figures vr_mv] 100 1e-6]
} -result {1 1}

foreach {name nodes least} {
    1 {vc 1.5 vbp 1.0}          0.3
    2 {vbp 1.55}                0.25
    3 {vbn 0.2 vc 0.9}          0.2
    4 {vc 0.75}                 0.15
    5 {vr 1.1}                  0.1
} {
    test bench-bias-headroom-$name "the least drain-source voltage is taken, case $name" -body {
        set margin [dict get [bench_run headroom-$name [stand_in [step_then_ramp 1.0] $nodes]] vds_margin_mv]
        list [format %.2f $margin] [close_to $margin [expr {1e3 * $least - $four_vt}] 1e-3]
    } -result [list [format %.2f [expr {1e3 * $least - $four_vt}]] 1]
}

cleanupTests
