# Extractor checks that run ngspice: reproduction, feedback, failing runs

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set cases [file join $root tests cases extract]
set full [file join $root build extract]
set small [scratch small]

test ngspice-1 {ngspice is on PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

# Fresh extraction of the small spec, for the reproduction and reader tests
set small_run [catch {
    exec [info nameofexecutable] [file join $root bin multat] extract \
        -out [file join $small out] -work [file join $small run] \
        [file join $cases small.spec] 2>@1
} small_output]

proc same_rows {first second} {
    foreach row_first $first row_second $second {
        foreach a $row_first b $row_second {
            if {![string is double -strict $a] || ![string is double -strict $b]} {
                if {$a ne $b} {
                    return "$row_first differs from $row_second"
                }
            } elseif {abs($a - $b) > 1e-6 * max(abs($a), abs($b)) + 1e-12} {
                return "$row_first differs from $row_second"
            }
        }
    }
    return same
}

set small_tables {nfet_l1 nfet_l4 pfet_l1 pfet_l4 nfet_l1_vds1p5 nfet_l4_vds1p5 pfet_l1_vds1p5
    pfet_l4_vds1p5 xhigh_po buffer mim gate switch nvt_l4 nvt_l4_vds1p5 floor}

foreach kind $small_tables {
    test ngspice-reproduce-$kind "the committed $kind table is reproduced" -body {
        if {$small_run} {
            error $small_output
        }
        set fresh [table::read [file join $small out ${kind}_tt.tsv]]
        set committed [table::read [file join $cases ${kind}_tt.tsv]]
        list [expr {[dict get $fresh columns] eq [dict get $committed columns]}] \
            [llength [dict get $fresh rows]] [llength [dict get $committed rows]] \
            [same_rows [dict get $fresh rows] [dict get $committed rows]]
    } -match glob -result {1 * * same}
}

test ngspice-reproduce-rows {row counts agree} -body {
    set counts {}
    foreach kind $small_tables {
        lappend counts [llength [dict get [table::read [file join $small out ${kind}_tt.tsv]] rows]]
    }
    list $counts [lsort [glob -directory [file join $small out] -tails *.tsv]]
} -match glob -result {{105 105 105 105 15 15 15 15 3 3 1 4 * 105 15 15} {buffer_tt.tsv floor_tt.tsv gate_tt.tsv mim_tt.tsv mismatch.tsv nfet_l1_tt.tsv nfet_l1_vds1p5_tt.tsv nfet_l4_tt.tsv nfet_l4_vds1p5_tt.tsv nvt_l4_tt.tsv nvt_l4_vds1p5_tt.tsv pfet_l1_tt.tsv pfet_l1_vds1p5_tt.tsv pfet_l4_tt.tsv pfet_l4_vds1p5_tt.tsv switch_tt.tsv xhigh_po_tt.tsv}}

# Real ngspice output, garbled or cut after the run

proc copy_run {name} {
    set folder [scratch $name]
    foreach path [glob -directory [file join $::small run nfet_tt] *] {
        file copy $path $folder
    }
    return $folder
}

proc small_spec {} {
    spec::read [file join $::cases small.spec]
}

test ngspice-garbled-1 {a garbled line in real output names device, corner and temperature} -body {
    set folder [copy_run ngspice-garbled-1]
    set path [file join $folder t01.dat]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines 499 499 " 1.2e-0!1 -3e-9"] \n]
    failure {extract::read_fet [small_spec] nfet tt $folder}
} -result {nfet tt at 7 C: t01.dat line 500 cannot be read: ' 1.2e-0!1 -3e-9'}

test ngspice-garbled-2 {a missing real output file names device, corner and temperature} -body {
    set folder [copy_run ngspice-garbled-2]
    file delete [file join $folder t02.dat]
    failure {extract::read_fet [small_spec] nfet tt $folder}
} -result {nfet tt at 27 C: t02.dat is missing}

test ngspice-garbled-3 {a real log without a done marker names the temperature} -body {
    set folder [copy_run ngspice-garbled-3]
    set text [string map {"multat done = 7\n" ""} [ngspice::read_log $folder]]
    failure {ngspice::check_log "nfet tt" $text {-13 7 27} 0}
} -result {nfet tt at 7 C: ngspice printed no result}

test ngspice-garbled-4 {a real output cut short names the temperature} -body {
    set folder [copy_run ngspice-garbled-4]
    set path [file join $folder t00.dat]
    set lines [split [read_file $path] \n]
    write_file $path [join [lrange $lines 0 end-300] \n]
    failure {extract::read_fet [small_spec] nfet tt $folder}
} -match glob -result {nfet tt at -13 C: vsb 1.2 V: * points, expected 1203}

test ngspice-garbled-5 {a garbled line in a real MIM log fails} -body {
    set text [ngspice::read_log [file join $small run mim_tt]]
    if {![regsub -line {^(imag\(i\(vmim_20\)\) = -\S)} $text {\1!} text]} {
        error "the MIM log holds no print of the 20 um square"
    }
    failure {extract::read_mim tt $text}
} -match glob -result {mim tt at 27 C: cannot read 'imag(i(vmim_20)) = -*!*'}

test ngspice-garbled-6 {a real gate log without one print fails} -body {
    set folder [file join $small run gate_tt]
    set text [ngspice::read_log $folder]
    if {![regsub -line {^imag\(i\(vzero_pfet_l4\)\) = .*\n} $text "" text]} {
        error "the gate log holds no print of the pfet at 0 V"
    }
    set biases {nfet {1 0.65 4 0.65} pfet {1 0.85 4 0.86}}
    failure {extract::read_gate [small_spec] tt $text $biases}
} -result {gate tt at 27 C: ngspice printed no imag(i(vzero_pfet_l4))}

test ngspice-garbled-7 {a garbled charge reading in a real switch log names corner and temperature} -body {
    set text [ngspice::read_log [file join $small run switch_tt]]
    if {![regsub -line {^(end_pfet_12 = -\S)} $text {\1#} text]} {
        error "the switch log holds no reading of the pfet at 1.3 V"
    }
    set spec [small_spec]
    failure {extract::read_switch $spec tt $text {-13 7 27} [spec::sweep_points [dict get $spec extract switch_v]]}
} -match glob -result {switch tt at -13 C: cannot read 'end_pfet_12 = -*#*'}

test ngspice-garbled-8 {a real switch log that stops before its last temperature fails} -body {
    set text [ngspice::read_log [file join $small run switch_tt]]
    set text [string range $text 0 [string first "multat temp = 27" $text]-1]
    list [failure {ngspice::check_log "switch tt" $text {-13 7 27} 0}] \
        [failure {extract::read_switch [small_spec] tt $text {-13 7 27} [spec::sweep_points {0.1 1.7 0.1}]}]
} -result {{switch tt at 27 C: ngspice printed no result} {switch tt at 27 C: ngspice printed no start_nfet_0}}

# Runs that fail, and the thread count

proc run_one {folder context} {
    ngspice::run_all [list [list job $folder]] 1 [list apply {{context folder name status} {
        ngspice::check_log $context [ngspice::read_log $folder] {-40} $status
    }} $context $folder]
}

test ngspice-fail-1 {a run against the nokit library fails with device, corner and temperature} -body {
    set folder [scratch ngspice-fail-1]
    ngspice::prepare $folder [join {
        "* multat test: nfet against a library that is not there"
        ".lib /nokit/sky130A/libs.tech/combined/sky130.lib.spice tt"
        "xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1"
        "vd d 0 0.5" "vg g 0 0.6"
        ".control" {echo multat num_threads = $num_threads}
        "option temp=-40" "echo multat temp = -40" "op" "print i(vd)" "echo multat done = -40"
        "quit" ".endc" ".end" ""} \n]
    failure {run_one $folder "nfet nokit"}
} -match glob -result {nfet nokit at -40 C: ngspice reported 'Error: Could not find library file /nokit/*'}

set divider [join {
    "* multat test: divider"
    "r1 a b 1k" "r2 b 0 1k" "v1 a 0 1"
    ".control" {echo multat num_threads = $num_threads}
    "option temp=-40" "echo multat temp = -40" "op" "print v(b)" "echo multat done = -40"
    "quit" ".endc" ".end" ""} \n]

test ngspice-threads-1 {the .spiceinit written into the run folder is read} -body {
    set folder [scratch ngspice-threads-1]
    ngspice::prepare $folder $divider
    run_one $folder divider
} -result {}

test ngspice-threads-2 {a run folder asking for two threads is refused} -body {
    set folder [scratch ngspice-threads-2]
    ngspice::prepare $folder $divider
    write_file [file join $folder .spiceinit] "set num_threads=2\n"
    failure {run_one $folder divider}
} -result {divider at -40 C: ngspice ran with num_threads '2', not 1}

test ngspice-fail-2 {a deck that never reaches its result names the temperature} -body {
    set folder [scratch ngspice-fail-2]
    ngspice::prepare $folder [string map {"print v(b)\n" "print v(nokit)\n" "echo multat done = -40\n" ""} $divider]
    failure {run_one $folder divider}
} -match glob -result {divider at -40 C: *}

# Full tables of the default spec, from bin/multat extract spec/tsense.spec

set spec [spec::read [file join $root spec tsense.spec]]
set corners [dict get $spec corners]

# corner -> rows of one kind; a device needs its length, and a further
# table its Vds
proc full_rows {kind {length ""} {vds ""}} {
    set results {}
    dict for {corner -} $::corners {
        if {$kind in {nfet pfet nvt}} {
            set path [device_table::path $::full $kind $length $corner $vds]
        } else {
            set path [file join $::full ${kind}_$corner.tsv]
        }
        set table [table::read $path]
        if {![string match "generated by bin/multat extract spec/tsense.spec *" [dict get $table title]]} {
            error "[file tail $path] was not generated from spec/tsense.spec"
        }
        dict set results $corner [dict get $table rows]
    }
    return $results
}

test ngspice-full-1 {the full tables pass the physics checks at every corner} -body {
    set processes [dict map {corner setting} $corners {dict get $setting process}]
    set levels [dict map {corner setting} $corners {dict get $setting res}]
    foreach device [extract::fet_kinds $spec] {
        set by_length {}
        foreach length [dict get $spec unit $device l_um] {
            set rows [full_rows $device $length]
            extract::check_fets $device $rows $processes "$device L $length um"
            dict set by_length $length $rows
        }
        extract::check_lengths $device $by_length
    }
    extract::check_resistors [full_rows xhigh_po] $levels
    extract::check_buffers [full_rows buffer] [dict get $spec supply_v] $processes
    extract::check_mims [full_rows mim] [dict map {corner setting} $corners {dict get $setting cap}]
    extract::check_gates [full_rows gate]
    extract::check_switches [full_rows switch] [extract::switch_bounds $spec]
} -result {}

test ngspice-full-4 {the tables at the further Vds pass the physics and drain checks} -body {
    set processes [dict map {corner setting} $corners {dict get $setting process}]
    set further [lassign [dict get $spec extract vds_v] reference]
    foreach device [extract::fet_kinds $spec] {
        foreach length [dict get $spec unit $device l_um] {
            set by_corner {}
            foreach vds $further {
                set rows [full_rows $device $length $vds]
                extract::check_fets $device $rows $processes "$device L $length um Vds $vds V"
                dict for {corner table} $rows {
                    dict set by_corner $corner $vds $table
                }
            }
            dict for {corner reference_rows} [full_rows $device $length] {
                extract::check_drains "$device L $length um $corner" \
                    [dict merge [dict create $reference $reference_rows] [dict get $by_corner $corner]] $reference
            }
        }
    }
} -result {}

test ngspice-full-3 {every unit is biased at the gate voltage of its table at IC 0.01 and 27 C} -body {
    set misses {}
    set count 0
    dict for {corner rows} [full_rows gate] {
        foreach row $rows {
            lassign $row device - length vgs
            set table [device_table::load [device_table::path $full $device $length $corner]]
            set expected [device_table::gate $table 27 0 0.01]
            if {abs($vgs - $expected) > 1e-4} {
                lappend misses [format "%s L %s um %s: %.5f V against %.5f V" $device $length $corner $vgs $expected]
            }
            incr count
        }
    }
    list $count $misses
} -result [list [expr {[dict size $corners] * ([llength [dict get $spec unit nfet l_um]] + [llength [dict get $spec unit pfet l_um]])}] {}]

# The kit's MIM card is C = ca (w + dw) (l + dw), with ca and dw from the cap
# parameters of each section (sw_cap_mim_ca, sw_cap_mim_dw):
#   nominal (tt)  ca 2.00 fF/um2, dw 0.150 um: C(10 um) = 2.00 x 10.150^2 = 206.045 fF
#   high (hh)     ca 2.23 fF/um2, dw 0.245 um: C(10 um) = 2.23 x 10.245^2 = 234.061 fF
#   low (ll)      ca 1.78 fF/um2, dw 0.055 um: C(10 um) = 1.78 x 10.055^2 = 179.963 fF
# The fitted area term must be ca within 1 percent. The perimeter term also
# takes up the constant ca dw^2, so it is left to the fit check.
test ngspice-mim-hand-1 {MIM area term and the 10 um square against the kit's parameters by hand} -body {
    set hand {nominal {2.00 206.045} high {2.23 234.061} low {1.78 179.963}}
    set result {}
    dict for {corner rows} [full_rows mim] {
        lassign [dict get $hand [dict get $corners $corner cap]] area c10
        set row [lindex $rows 0]
        lappend result $corner [format %.4f [lindex $row 0]] [format %.3f [lindex $row 3]] \
            [expr {abs([lindex $row 0] / $area - 1) < 0.01 && abs([lindex $row 3] / $c10 - 1) < 0.001}]
    }
    set result
} -match glob -result {tt 1.99* 206.04* 1 ss 2.2* 234.0* 1 ff 1.7* 179.9* 1}

# A starved stage switches where its input device carries the starving
# current, so its threshold is a second reading of the device tables: the nfet
# gate voltage at that current, and the supply less the pfet's
test ngspice-full-2 {every unit length has a full table at every corner and Vds, and every corner a switch table} -body {
    set missing {}
    foreach device [extract::fet_kinds $spec] {
        foreach length [dict get $spec unit $device l_um] {
            dict for {corner -} $corners {
                foreach vds [concat {{}} [lrange [dict get $spec extract vds_v] 1 end]] {
                    set path [device_table::path $full $device $length $corner $vds]
                    if {![file exists $path]} {
                        lappend missing [file tail $path]
                    }
                }
            }
        }
    }
    dict for {corner -} $corners {
        if {![file exists [switch_table::path $full $corner]]} {
            lappend missing switch_$corner.tsv
        }
    }
    set missing
} -result {}

# The buffer stages use devices of the buffer length, which must be one of
# the unit lengths for this comparison
test ngspice-starved-1 {starved thresholds agree with the device tables within 5 mV} -body {
    set starve [expr {[dict get $spec buffer starve_na] * 1e-9}]
    set supply [dict get $spec supply_v]
    set misses {}
    dict for {corner rows} [full_rows buffer] {
        foreach device {nfet pfet} {
            set length [dict get $spec buffer $device l_um]
            if {$length ni [dict get $spec unit $device l_um]} {
                error "buffer $device L $length um has no unit table"
            }
            set starved_table($device) [device_table::load [device_table::path $full $device $length $corner]]
        }
        foreach row $rows {
            lassign $row temp - vm_n vm_p
            if {$temp ni {-10 5 20}} {
                continue
            }
            foreach device {nfet pfet} measured [list $vm_n $vm_p] {
                set ispec [lindex [device_table::at $starved_table($device) $temp 0] 0 5]
                set gate [device_table::gate $starved_table($device) $temp 0 [expr {$starve / $ispec}]]
                set expected [expr {$device eq "nfet" ? $gate : $supply - $gate}]
                if {abs($measured - $expected) > 0.005} {
                    lappend misses [format "%s %s at %s C: %.4f V against %.4f V" \
                        $device $corner $temp $measured $expected]
                }
            }
        }
    }
    set misses
} -result {}

# The kit's 2 um pfet carries more specific current than its 4 um pfet in the
# cold, which is why the default spec leaves it out
test ngspice-length-kit-1 {the length check refuses the kit's 2 um pfet at -40 C} -body {
    set folder [scratch length-kit-1]
    set text [read_file [file join $cases small.spec]]
    set text [string map {"pfet       {w_um 5 l_um {1 4}}" "pfet       {w_um 5 l_um {2 4}}"
        "{-13 27 20}" "{-40 40 40}" "{0 1.2 0.2}" "{0 0.2 0.2}"} $text]
    write_file [file join $folder kit.spec] $text
    set status [catch {
        exec [info nameofexecutable] [file join $root bin multat] extract -jobs 2 \
            -out [file join $folder out] -work [file join $folder run] [file join $folder kit.spec] 2>@1
    } output]
    list $status $output [file exists [file join $folder out]]
} -match glob -result {1 {multat: pfet tt at -40 C, vsb 0 V, IC 0.001: ispec * A at L 4 um is not below * A at L 2 um*} 0}

# Feedback: three weak-inversion points per device, corner and length,
# predicted from the full tables and simulated again, one run per device and
# corner
set feedback_error ""
set simulated {}
set predicted {}
try {
    set library [ngspice::library]
    set jobs {}
    foreach device [extract::fet_kinds $spec] {
        dict for {corner -} $corners {
            foreach length [dict get $spec unit $device l_um] {
                set table [device_table::load [device_table::path $full $device $length $corner]]
                dict set predicted $device $corner $length [feedback::predictions $table]
            }
            set folder [scratch feedback/${device}_$corner]
            ngspice::prepare $folder [feedback::deck $spec $device $corner $library \
                [dict get $predicted $device $corner]]
            lappend jobs [list "$device $corner" $folder]
        }
    }
    ngspice::run_all $jobs [expr {min([ngspice::processors], 4)}] [list apply {{name status} {
        lassign $name device corner
        set folder [file join $::root build extract test feedback ${device}_$corner]
        set text [ngspice::read_log $folder]
        set temps [lmap point [lindex [dict values [dict get $::predicted $device $corner]] 0] {lindex $point 0}]
        ngspice::check_log $name $text $temps $status
        dict set ::simulated $device $corner [ngspice::read_prints $name $text]
    }}]
} on error message {
    set feedback_error $message
}

foreach device [extract::fet_kinds $spec] {
    foreach corner [dict keys $corners] {
        foreach length [dict get $spec unit $device l_um] {
            set tag [device_table::tag $length]
            test ngspice-feedback-$device-$tag-$corner "$device L $length um $corner current within 5 percent of the table" -body {
                if {$feedback_error ne ""} {
                    error $feedback_error
                }
                set sign [expr {$device eq "pfet" ? 1 : -1}]
                set misses {}
                foreach point [dict get $predicted $device $corner $length] {
                    lassign $point temp vsb vgs rise prediction
                    set current [expr {$sign * [dict get $simulated $device $corner $temp i(vds_$tag)]}]
                    if {![feedback::within $prediction $current 0.05]} {
                        lappend misses [format "%s C vsb %s V Vgs %.4f V: predicted %.4g A, simulated %.4g A" \
                            $temp $vsb $vgs $prediction $current]
                    }
                }
                set misses
            } -result {}
        }
    }
}

test ngspice-feedback-count {every device, corner and length was simulated} -body {
    if {$feedback_error ne ""} {
        error $feedback_error
    }
    set count 0
    dict for {device by_corner} $predicted {
        dict for {corner by_length} $by_corner {
            foreach length [dict keys $by_length] {
                foreach point [dict get $by_length $length] {
                    if {[dict exists $simulated $device $corner [lindex $point 0] i(vds_[device_table::tag $length])]} {
                        incr count
                    }
                }
            }
        }
    }
    set count
} -result [expr {3 * [llength [dict keys $corners]] * [::tcl::mathop::+ {*}[lmap device [extract::fet_kinds $spec] {llength [dict get $spec unit $device l_um]}]]}]

# Feedback at other drain voltages: three points at vsb 0 per device, corner
# and length, at the further table's Vds from that table, and at 1 V and
# 0.35 V from the reference moved by the drain shift. One run per device and
# corner holds every length and drain voltage.
set drain_error ""
set drain_simulated {}
set drain_predicted {}
set drain_voltages [list [lindex [dict get $spec extract vds_v] end] 1.0 0.35]
try {
    set library [ngspice::library]
    set jobs {}
    foreach device [extract::fet_kinds $spec] {
        dict for {corner -} $corners {
            foreach length [dict get $spec unit $device l_um] {
                set tables [device_table::drain_tables $full $device $length $corner [dict get $spec extract vds_v]]
                foreach drain $drain_voltages {
                    dict set drain_predicted $device $corner $length $drain \
                        [feedback::drain_predictions $tables $drain]
                }
            }
            set folder [scratch feedback_drain/${device}_$corner]
            ngspice::prepare $folder [feedback::drain_deck $spec $device $corner $library \
                [dict get $drain_predicted $device $corner]]
            lappend jobs [list "$device $corner" $folder]
        }
    }
    ngspice::run_all $jobs [expr {min([ngspice::processors], 4)}] [list apply {{name status} {
        lassign $name device corner
        set folder [file join $::root build extract test feedback_drain ${device}_$corner]
        set text [ngspice::read_log $folder]
        set temps [lmap point $feedback::drain_points {lindex $point 0}]
        ngspice::check_log $name $text $temps $status
        dict set ::drain_simulated $device $corner [ngspice::read_prints $name $text]
    }}]
} on error message {
    set drain_error $message
}

# Gate voltage misses in mV of the drain feedback points of one unit, as
# "corner Vds temperature miss" for those over 1 mV
proc drain_misses {device length drains} {
    if {$::drain_error ne ""} {
        error $::drain_error
    }
    set sign [expr {$device eq "pfet" ? 1 : -1}]
    set misses {}
    dict for {corner -} $::corners {
        set table [device_table::load [device_table::path $::full $device $length $corner]]
        foreach drain $drains {
            set name [device_table::tag $length]_[device_table::vds_tag $drain]
            foreach point [dict get $::drain_predicted $device $corner $length $drain] {
                lassign $point temp vgs prediction
                set current [expr {$sign * [dict get $::drain_simulated $device $corner $temp i(vds_$name)]}]
                set eta [lindex [device_table::at $table $temp 0] 1 3]
                set miss [expr {1e3 * [feedback::gate_miss $prediction $current $eta $temp]}]
                if {abs($miss) > 1.0} {
                    lappend misses [format "%s Vds %s V %s C: %.2f mV" $corner $drain $temp $miss]
                }
            }
        }
    }
    return $misses
}

foreach device [extract::fet_kinds $spec] {
    foreach length [dict get $spec unit $device l_um] {
        set tag [device_table::tag $length]
        set further [lindex $drain_voltages 0]
        test ngspice-drain-table-$device-$tag "$device L $length um at Vds $further V within 1 mV of the further table at every corner" -body {
            drain_misses $device $length [list $further]
        } -result {}
        test ngspice-drain-shift-$device-$tag "$device L $length um at Vds 1 and 0.35 V within 1 mV of the drain shift at every corner" -body {
            drain_misses $device $length {1.0 0.35}
        } -result {}
    }
}

# Second simulation of the switch charge: the same pairs at tt and 27 C, once
# bare and once with an ideal 100 fF capacitor on every switched node, which
# must draw 100 fF times V more per cycle. Three more runs of the deck at
# other voltages read the meters at every cycle end, and the saved current's
# trapezoid integral beside them, at steps of 2, 0.5 and 0.2 ns.
set switch_error ""
set switch_rows {}
set switch_texts {}
set switch_volts {0.2 0.4 1.4 1.6}
set study_volts {0.1 0.4 1.0 1.5}
set study_steps {coarse 2e-9 kept 0.5e-9 fine 0.2e-9}

proc study_deck {library step} {
    set saved $extract::switch_step
    set extract::switch_step $step
    try {
        set deck [extract::switch_deck $::spec tt $library 27 $::study_volts]
    } finally {
        set extract::switch_step $saved
    }
    set lines {}
    set names {}
    foreach device {nfet pfet} {
        foreach index [extract::indices $::study_volts] {
            set name ${device}_$index
            set last [expr {$extract::switch_settle + $extract::switch_cycles}]
            for {set cycle 1} {$cycle <= $last} {incr cycle} {
                set time [format %.6g [expr {$cycle * $extract::switch_period}]]
                lappend lines "meas tran cycle${cycle}_$name find v(meter_$name) at=$time"
                lappend names cycle${cycle}_$name
            }
            set from [format %.6g [expr {$extract::switch_settle * $extract::switch_period}]]
            set to [format %.6g [expr {$last * $extract::switch_period}]]
            lappend lines "meas tran integral_$name integ i(va_$name) from=$from to=$to"
            lappend names integral_$name
        }
    }
    set study [string map [list "\nprint " "\n[join $lines \n]\nprint [join $names] "] $deck]
    if {$study eq $deck} {
        error "the switch deck prints nothing to add the cycle readings to"
    }
    return $study
}

try {
    set library [ngspice::library]
    set bare [extract::switch_deck $spec tt $library 27 $switch_volts]
    set loads {}
    foreach device {nfet pfet} {
        foreach index [extract::indices $switch_volts] {
            append loads "cload_${device}_$index x_${device}_$index 0 100f\n"
        }
    }
    set loaded [string map [list "\n.control\n" "\n$loads.control\n"] $bare]
    if {$loaded eq $bare} {
        error "the switch deck has no control section to put the loads before"
    }
    set jobs {}
    foreach name {bare loaded} {
        set folder [scratch switch_load/$name]
        ngspice::prepare $folder [set $name]
        lappend jobs [list $name $folder]
    }
    foreach {name step} $study_steps {
        set folder [scratch switch_load/$name]
        ngspice::prepare $folder [study_deck $library $step]
        lappend jobs [list $name $folder]
    }
    ngspice::run_all $jobs 3 [list apply {{name status} {
        set folder [file join $::root build extract test switch_load $name]
        set text [ngspice::read_log $folder]
        ngspice::check_log "switch $name" $text {27} $status
        set volts [expr {$name in {bare loaded} ? $::switch_volts : $::study_volts}]
        dict set ::switch_rows $name [extract::read_switch $::spec tt $text {27} $volts]
        dict set ::switch_texts $name $text
    }}]
} on error message {
    set switch_error $message
}

# Charge of every cycle in fC of each passed study point: device -> v -> list
proc cycle_charges {name} {
    set values [ngspice::read_prints "switch $name" [dict get $::switch_texts $name]]
    set result {}
    foreach row [dict get $::switch_rows $name] {
        lassign $row device - - - v
        set index [lsearch -exact -real $::study_volts $v]
        set previous 0.0
        set charges {}
        for {set cycle 1} {[dict exists $values 27 cycle${cycle}_${device}_$index]} {incr cycle} {
            set meter [dict get $values 27 cycle${cycle}_${device}_$index]
            lappend charges [expr {($previous - $meter) * $extract::switch_meter * 1e15}]
            set previous $meter
        }
        dict set result $device $v $charges
    }
    return $result
}

test ngspice-switch-settle-1 {after the first cycle every cycle draws the averaged charge within 0.001 fC} -body {
    if {$switch_error ne ""} {
        error $switch_error
    }
    set charges [cycle_charges kept]
    set misses {}
    foreach row [dict get $switch_rows kept] {
        lassign $row device - - - v q
        set cycles [dict get $charges $device $v]
        if {[llength $cycles] != $extract::switch_settle + $extract::switch_cycles} {
            lappend misses "$device $v V: [llength $cycles] cycles read"
            continue
        }
        foreach cycle [lrange $cycles 1 end] {
            if {abs($cycle - $q) > 0.001} {
                lappend misses [format "%s %s V: %.5f fC against %.5f fC" $device $v $cycle $q]
            }
        }
    }
    list [llength [dict get $switch_rows kept]] $misses
} -result {5 {}}

test ngspice-switch-step-1 {the charge at the kept step agrees with 0.2 ns within 0.005 fC} -body {
    if {$switch_error ne ""} {
        error $switch_error
    }
    set fine {}
    foreach row [dict get $switch_rows fine] {
        lassign $row device - - - v q
        dict set fine $device $v $q
    }
    set misses {}
    foreach row [dict get $switch_rows kept] {
        lassign $row device - - - v q
        if {![dict exists $fine $device $v] || abs($q - [dict get $fine $device $v]) > 0.005} {
            lappend misses "$device $v V"
        }
    }
    set misses
} -result {}

test ngspice-switch-load-1 {100 fF on the switched node draws 100 fF times V more, within 1 percent} -body {
    if {$switch_error ne ""} {
        error $switch_error
    }
    set bare {}
    foreach row [dict get $switch_rows bare] {
        lassign $row device - - - v q
        dict set bare $device $v $q
    }
    set result {}
    foreach row [dict get $switch_rows loaded] {
        lassign $row device - - - v q
        if {![dict exists $bare $device $v]} {
            continue
        }
        set added [expr {$q - [dict get $bare $device $v]}]
        set expected [expr {100.0 * $v}]
        lappend result $device $v [expr {abs($added / $expected - 1) < 0.01}]
    }
    set result
} -result {nfet 0.2 1 nfet 0.4 1 pfet 1.4 1 pfet 1.6 1}

# The card's columns against the card by hand: tc1 = -1.47e-3 - 5e-7 rsh with
# rsh 2000, 2300 or 1700 ohm/sq at the nominal, high and low sections
test ngspice-card-1 {card tc1 and tc2 at every corner} -body {
    set sheet {nominal 2000.0 high 2300.0 low 1700.0}
    set result {}
    dict for {corner rows} [full_rows xhigh_po] {
        set hand [expr {-1.47e-3 - 5e-7 * [dict get $sheet [dict get $corners $corner res]]}]
        lassign [lrange [lindex $rows 0] 7 8] tc1 tc2
        lappend result $corner [expr {abs($tc1 - $hand) < 1e-9}] [expr {abs($tc2 - 2.7e-6) < 1e-12}]
    }
    set result
} -result {tt 1 1 ss 1 1 ff 1 1 sf 1 1 fs 1 1}

# Same cause as extract-kit-tc-1, at every corner: the kit's model card
# gives tc1 = -1.47e-3 - 5e-7 rsh with rsh 2000, 2300 or 1700 ohm/sq
test ngspice-kit-tc-1 {xhigh_po tc1 is the kit's value at every corner} -body {
    set sheet {nominal 2000.0 high 2300.0 low 1700.0}
    set misses {}
    dict for {corner rows} [full_rows xhigh_po] {
        set kit [expr {-1.47e-3 - 5e-7 * [dict get $sheet [dict get $corners $corner res]]}]
        set tc1 [lindex $rows 0 5]
        if {abs($tc1 / $kit - 1) > 0.1} {
            lappend misses "$corner [format %.3g $tc1] against [format %.3g $kit]"
        }
    }
    set misses
} -result {}

# Drain and source capacitance of the gate table against a second reading:
# one unit alone at the table's bias, the AC source on the named terminal at
# 10 kHz, ten times the table's frequency
proc terminal_step {device length terminal bias} {
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set vds [expr {$sign * 0.5}]
    set gate [expr {$sign * $bias}]
    if {$terminal eq "drain"} {
        set lines [list "x1 t g 0 0 [dict get $extract::models $device] w=5 l=$length" "vt t 0 dc $vds ac 1"]
    } else {
        set lines [list "x1 d g t 0 [dict get $extract::models $device] w=5 l=$length" "vd d 0 $vds" "vt t 0 dc 0 ac 1"]
    }
    set deck [join [concat [list "* generated by tests/tool/extract_ngspice.test: $terminal capacitance of one $device unit" \
        ".lib [ngspice::library] tt"] $lines [list "vg g 0 $gate" ".control" "set num_threads=1" \
        "option temp=27" "ac lin 1 10k 10k" "let c = -imag(i(vt)) / (2 * pi * 1e4)" "print c" ".endc" ".end"]] \n]
    set folder [file join $::small terminal_${device}_$terminal]
    file mkdir $folder
    write_file [file join $folder deck.sp] "$deck\n"
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^c\s*=\s*(\S+)} $output - capacitance] || ![string is double -strict [string trimright $capacitance ,]]} {
        error "ngspice printed no capacitance for the $device $terminal"
    }
    return [expr {[string trimright $capacitance ,] * 1e15}]
}

foreach {device length terminal column} {pfet 0.5 drain cdd_ff pfet 0.5 source css_ff nfet 4 source css_ff} {
    test ngspice-terminal-$device-$terminal "the gate table's $column of the $device at $length um against a second AC reading, within 3 percent" -body {
        set table [table::read [file join $full gate_tt.tsv]]
        set row [lsearch -inline -regexp [dict get $table rows] "^$device\\s+5\\s+$length\\s"]
        if {$row eq ""} {
            error "gate_tt.tsv has no $device row at $length um"
        }
        set columns [dict get $table columns]
        set expected [lindex $row [lsearch -exact $columns $column]]
        set bias [lindex $row [lsearch -exact $columns vgs_v]]
        set simulated [terminal_step $device $length $terminal $bias]
        list [expr {abs($simulated - $expected) <= 0.03 * $expected}] [format "table %.3f fF, second reading %.3f fF" $expected $simulated]
    } -match glob -result {1 *}
}

cleanupTests
