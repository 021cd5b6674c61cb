# The digital part: the RTL in Icarus and the XSPICE models in ngspice on
# one set of windows, against the count of clock edges and each other, and
# the hold after power-up and the converter phases in ngspice

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set library [file join $root build digital tsense_digital.so]
set cases [file join $root tests cases digital]
set work [file join $root build digital test]
file delete -force $work
file mkdir $work

set period 400e-9
set release 1e-6
set vdd 1.8
set conversions 2
set precharge 8

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Windows: name -> {first second p_first rising code overflow done}; a
# second edge of -1 never comes
proc windows {path} {
    set result {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8} {
            error "$path line $number: [llength $words] fields, expected 8"
        }
        lassign $words name first second output sense code overflow done
        if {$second eq "-"} {
            set second -1
        }
        foreach {field value} [list first $first second $second code $code overflow $overflow done $done] {
            if {![string is double -strict $value]} {
                error "$path line $number: $field '$value' is not a number"
            }
        }
        if {$output ni {p c}} {
            error "$path line $number: first output '$output' is not p or c"
        }
        if {$sense ni {rise fall}} {
            error "$path line $number: sense '$sense' is not rise or fall"
        }
        if {[dict exists $result $name]} {
            error "$path line $number: window $name twice"
        }
        dict set result $name [list $first $second [expr {$output eq "p"}] [expr {$sense eq "rise"}] $code $overflow $done]
    }
    if {![dict size $result]} {
        error "$path: no window"
    }
    return $result
}

# Figures "name K code = N overflow = N done = N" of a run's output: per
# window the conversions in order, or the error of a window without them
proc results {output names what} {
    set result {}
    foreach name $names {
        set figures {}
        for {set conversion 1} {$conversion <= $::conversions} {incr conversion} {
            if {![regexp -line "^$name $conversion code = (\\d+) overflow = (\\d+) done = (\\d+)\$" $output - code overflow done]} {
                set figures "$what printed no result for conversion $conversion of window $name"
                break
            }
            lappend figures $code $overflow $done
        }
        dict set result $name $figures
    }
    return $result
}

# A window's figures from results, or its error
proc figures {results name} {
    set figures [dict get $results $name]
    if {![string is list $figures] || ![string is integer -strict [lindex $figures 0]]} {
        error $figures
    }
    return $figures
}

# Icarus: one testbench run over every window
proc icarus {windows} {
    global root work
    set calls {}
    dict for {name window} $windows {
        lassign $window first second p_first rising
        lappend calls [format {run_window("%s", %.6f, %.6f, %d, %d);} $name $first $second $p_first $rising]
    }
    write_file [file join $work windows.vh] "[join $calls \n]\n"
    set sources [lsort [glob [file join $root digital *.v]]]
    exec iverilog -g2012 -I $work -o [file join $work tb_digital] [file join $root tests digital tb_digital.v] {*}$sources 2>@1
    set output [exec vvp -n [file join $work tb_digital] 2>@1]
    return [results $output [dict keys $windows] Icarus]
}

# The digital part's deck head: the models, the clock and the power-on reset
proc deck_head {title} {
    global root library period release vdd
    if {![file exists $library]} {
        error "no $library; make digital builds it"
    }
    return [list "* $title" \
        ".include [file join $root digital tsense_digital.spice]" \
        ".model tsense_digital_cosim d_cosim simulation=\"$library\"" \
        [format "vclk clk 0 pulse(0 %g 0 1n 1n %.6g %.6g)" $vdd [expr {$period / 2 - 1e-9}] $period] \
        [format "vpor por 0 pwl(0 %g %.6g %g %.6g 0)" $vdd $release $vdd [expr {$release + 1e-9}]] \
        "xdigital clk por outp outc st done phi1 phi2 overflow code0 code1 code2 code3 code4 code5 code6 code7 code8 tsense_digital vdd=$vdd"]
}

proc ngspice_run {name lines} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    write_file [file join $folder deck.sp] "[join $lines \n]\n"
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp 2>@1} output]
    } finally {
        cd $here
    }
    write_file [file join $folder output.log] $output
    if {$status || [regexp -nocase {error|segmentation} $output]} {
        error "ngspice $name failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc value {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output - value] || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# st rises on the 256th clock edge after the reset's release
proc st_time {} {
    global release period
    return [expr {(ceil($release / $period) + 255) * $period}]
}

# A buffer output that follows st as a delay generator does: a 1 pF ramp
# held at VSS while st is low and charged after st rises by a current that
# brings it to half the supply at the edge, read directly (rise) or from
# the supply down (fall). An edge that never comes has no current.
proc generator {net edge rising} {
    global period vdd
    set lines [list "c$net ramp_$net 0 1p" "s$net ramp_$net 0 0 st generator_reset"]
    if {$edge >= 0} {
        lappend lines [format "i$net vdd ramp_$net %.9g" [expr {1e-12 * $vdd / 2 / ($edge * $period)}]]
    }
    if {$rising} {
        lappend lines "b$net $net 0 v = min(v(ramp_$net), $vdd)"
    } else {
        lappend lines "b$net $net 0 v = $vdd - min(v(ramp_$net), $vdd)"
    }
    return $lines
}

# The supply and the reset switch of generator, closed while st is under
# half the supply
proc generator_head {} {
    global vdd
    return [list "vdd vdd 0 $vdd" [format ".model generator_reset sw(vt=%g vh=0.01 ron=10 roff=1e15)" [expr {-$vdd / 2}]]]
}

# XSPICE: one deck per window, two conversions in a row with the outputs
# from generator; the code is read a quarter period after done rises, as a
# bench reads it. Returns per window the figures of results, or the error
# of a deck that failed.
proc xspice {windows} {
    set result {}
    dict for {name window} $windows {
        if {[catch {xspice_window $name $window} figures]} {
            set figures "XSPICE window $name: $figures"
        }
        dict set result $name $figures
    }
    return $result
}

proc xspice_window {name window} {
    global period vdd conversions precharge
    set start [st_time]
    lassign $window first second p_first rising - - done
    set edges [list $first $second]
    if {!$p_first} {
        set edges [lreverse $edges]
    }
    set lines [concat [deck_head "digital part on window $name"] [generator_head]]
    foreach net {outp outc} edge $edges {
        lappend lines {*}[generator $net $edge $rising]
    }
    set stop [expr {$start + ($conversions * ($done + $precharge) + 4) * $period}]
    lappend lines ".control" [format "tran 10n %.6g 0 10n" $stop] \
        "let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8)) / $vdd"
    for {set conversion 1} {$conversion <= $conversions} {incr conversion} {
        lappend lines \
            "meas tran t_st$conversion when v(st)=[expr {$vdd / 2}] rise=$conversion" \
            "meas tran t_done$conversion when v(done)=[expr {$vdd / 2}] rise=$conversion" \
            "let t_read = t_done$conversion + [expr {$period / 4}]" \
            "meas tran code_done$conversion find code at=\$&t_read" \
            "meas tran overflow_done$conversion find v(overflow) at=\$&t_read"
    }
    lappend lines ".endc" ".end"
    set output [ngspice_run window_$name $lines]
    set t_st [value $output t_st1]
    if {abs($t_st - $start) > 0.05 * $period} {
        error "st rose at [format %.4g $t_st] s, not at [format %.4g $start] s"
    }
    set figures {}
    for {set conversion 1} {$conversion <= $conversions} {incr conversion} {
        set t_st [value $output t_st$conversion]
        lappend figures [expr {round([value $output code_done$conversion])}] \
            [expr {round([value $output overflow_done$conversion] / $vdd)}] \
            [expr {round(([value $output t_done$conversion] - $t_st) / $period)}]
    }
    return $figures
}

set all [windows [file join $cases windows.txt]]
set icarus_run [catch {icarus $all} icarus_results]
set xspice_run [catch {xspice $all} xspice_results]

# The bench's generator alone: st from a source, each output's edge after
# st's rise as the digital part's input bridge sees it, through a bridge of
# the same threshold and back
set generator_edges {p 100.1 c 150.9}
set generator_run [catch {
    set rise 2e-6
    set lines [concat [list "* digital tests: the bench's generator alone" \
        [format "vst st 0 pwl(0 0 %.9g 0 %.9g %g)" $rise [expr {$rise + 1e-9}] $vdd]] [generator_head]]
    foreach {path edge} $generator_edges {
        lappend lines {*}[generator out$path $edge 1] \
            "ain$path \[out$path\] \[d$path\] bridge_in" "aout$path \[d$path\] \[seen$path\] bridge_out"
    }
    lappend lines [format ".model bridge_in adc_bridge(in_low=%g in_high=%g)" [expr {$vdd / 2}] [expr {$vdd / 2}]] \
        [format ".model bridge_out dac_bridge(out_low=0 out_high=%g)" $vdd] \
        ".control" [format "tran 10n %.6g 0 10n" [expr {$rise + 160 * $period}]]
    foreach {path edge} $generator_edges {
        lappend lines "meas tran edge_$path when v(seen$path)=[expr {$vdd / 2}] rise=1"
    }
    lappend lines ".endc" ".end"
    set output [ngspice_run generator $lines]
    set late {}
    foreach {path edge} $generator_edges {
        dict set late $path [expr {([value $output edge_$path] - $rise) / $period - $edge}]
    }
    set late
} generator]

# the hand figures, the same for every conversion
proc expected {name} {
    lrepeat $::conversions {*}[lrange [dict get $::all $name] 4 6]
}

# The window file

test digital-windows-1 {a line of seven fields is named} -body {
    write_file [file join $work short.txt] "one 100.1 101.1 p rise 1 0\n"
    catch {windows [file join $work short.txt]} message
    set message
} -match glob -result {*short.txt line 1: 7 fields, expected 8}

test digital-windows-2 {a garbled number is named} -body {
    write_file [file join $work garbled.txt] "# comment\none 100.1 1o1.1 p rise 1 0 102\n"
    catch {windows [file join $work garbled.txt]} message
    set message
} -match glob -result {*garbled.txt line 2: second '1o1.1' is not a number}

test digital-windows-4 {a sense other than rise or fall is named} -body {
    write_file [file join $work sense.txt] "one 100.1 101.1 p up 1 0 102\n"
    catch {windows [file join $work sense.txt]} message
    set message
} -match glob -result {*sense.txt line 1: sense 'up' is not rise or fall}

test digital-windows-3 {an empty file fails} -body {
    write_file [file join $work empty.txt] "# nothing\n"
    catch {windows [file join $work empty.txt]} message
    set message
} -match glob -result {*empty.txt: no window}

# Codes, overflow bits and done times, window by window

foreach name [dict keys $all] {
    test digital-icarus-$name "RTL in Icarus on window $name" -body {
        if {$icarus_run} {
            error $icarus_results
        }
        figures $icarus_results $name
    } -result [expected $name]

    test digital-xspice-$name "XSPICE models on window $name" -body {
        if {$xspice_run} {
            error $xspice_results
        }
        figures $xspice_results $name
    } -result [expected $name]
}

test digital-agree-1 {Icarus and XSPICE give the same code on every window} -body {
    if {$icarus_run || $xspice_run} {
        error "[expr {$icarus_run ? $icarus_results : {}}] [expr {$xspice_run ? $xspice_results : {}}]"
    }
    set differ {}
    foreach name [dict keys $all] {
        if {[catch {expr {[figures $icarus_results $name] ne [figures $xspice_results $name]}} differs] || $differs} {
            lappend differ $name
        }
    }
    set differ
} -result {}

# Edges of the generator (path -> periods late) more than tolerance off;
# the window file's edges keep 0.1 periods from the clock edges
proc far_edges {late tolerance} {
    set far {}
    dict for {path periods} $late {
        if {abs($periods) > $tolerance} {
            lappend far $path [format %.4f $periods]
        }
    }
    return $far
}

test digital-generator-1 {the bench's generator switches within 0.05 periods of its edge} -body {
    if {$generator_run} {
        error $generator
    }
    far_edges $generator 0.05
} -result {}

test digital-generator-2 {0.049 periods early or late passes, 0.051 fails either way} -body {
    list [far_edges {p 0.049 c -0.049} 0.05] [far_edges {p 0.051 c -0.051} 0.05]
} -result {{} {p 0.0510 c -0.0510}}

test digital-results-1 {a window without its second conversion, or with a garbled code, fails by name} -body {
    set printed [results "one 1 code = 1 overflow = 0 done = 102\ntwo 1 code = 2 overflow = 0 done = 103\ntwo 2 code = x overflow = 0 done = 103\n" {one two} Icarus]
    list [catch {figures $printed one} message] $message [catch {figures $printed two} message] $message
} -result {1 {Icarus printed no result for conversion 2 of window one} 1 {Icarus printed no result for conversion 2 of window two}}

# Power-up hold and converter phases in ngspice, over 60 converter periods

set phases_run [catch {
    set stop [expr {[st_time] + 60 * 32 * $period}]
    set lines [deck_head "digital part: hold and phases"]
    lappend lines "voutp outp 0 $vdd" "voutc outc 0 $vdd" \
        ".control" [format "tran 20n %.6g" $stop] \
        "meas tran t_st when v(st)=[expr {$vdd / 2}] rise=1" \
        "let both = (v(phi1) gt [expr {$vdd / 2}]) * (v(phi2) gt [expr {$vdd / 2}])" \
        "meas tran overlap max both from=[expr {$release * 2}]" \
        "meas tran p1 when v(phi1)=[expr {$vdd / 2}] rise=10" \
        "meas tran p2 when v(phi1)=[expr {$vdd / 2}] rise=11" \
        "meas tran h1 when v(phi1)=[expr {$vdd / 2}] fall=10" \
        "meas tran q1 when v(phi2)=[expr {$vdd / 2}] rise=10" \
        "meas tran g1 when v(phi2)=[expr {$vdd / 2}] fall=10" \
        ".endc" ".end"
    set output [ngspice_run phases $lines]
    set figures {}
    foreach name {t_st overlap p1 p2 h1 q1 g1} {
        dict set figures $name [value $output $name]
    }
    set figures
} phases]

test digital-hold-1 {st rises 256 clock periods after the reset's release} -body {
    if {$phases_run} {
        error $phases
    }
    expr {round(([dict get $phases t_st] - $release) / $period)}
} -result 256

test digital-phases-1 {phi1 and phi2 are never high together} -body {
    if {$phases_run} {
        error $phases
    }
    expr {[dict get $phases overlap] == 0}
} -result 1

test digital-phases-2 {a converter period of 32 clocks, each phase 15 high with one between} -body {
    if {$phases_run} {
        error $phases
    }
    dict with phases {}
    list [expr {round(($p2 - $p1) / $period)}] [expr {round(($h1 - $p1) / $period)}] \
        [expr {round(($q1 - $h1) / $period)}] [expr {round(($g1 - $q1) / $period)}]
} -result {32 15 1 15}


# make digital-test must fail on a failed test
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
