# CTAT and 2-T proof figures of benches/proof.tcl on hand-written tables and run logs

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set script [file join $root benches proof.tcl]
set cases [file join $root tests cases proof]

proc fixture {name} {
    read_file [file join $::cases $name]
}

# Prediction texts by table name; an empty text leaves that table out
proc tables {args} {
    set tables {}
    foreach name {ctat_tt ctat_ss ctat_ff sense2t_tt sense2t_ff} {
        dict set tables $name [fixture $name.tsv]
    }
    dict merge $tables $args
}

# A block's run log with figures replaced; an empty value drops the line
proc log_with {block changes} {
    set text [fixture run_$block.txt]
    dict for {figure value} $changes {
        if {$value eq ""} {
            set count [regsub -line "^$figure = \[^\n\]*\n" $text "" text]
        } else {
            set count [regsub -line "^$figure = .*\$" $text "$figure = $value" text]
        }
        if {$count != 1} {
            error "run_$block.txt holds $count lines of $figure"
        }
    }
    return $text
}

# A scratch project root holding build/predict and a run folder
proc project {name tables log} {
    set folder [scratch proof/$name]
    file mkdir [file join $folder build predict] [file join $folder run]
    dict for {table text} $tables {
        if {$text ne ""} {
            write_file [file join $folder build predict $table.tsv] $text
        }
    }
    if {$log ne ""} {
        write_file [file join $folder run run.log] $log
    }
    return $folder
}

proc corner {folder name {vdd 1.8}} {
    dict create SIGNOFF_DIR [file join $folder run] SIGNOFF_CORNER $name \
        SIGNOFF_PROCESS [dict get {tt tt ss_cold ss ff_hot ff} $name] \
        SIGNOFF_VDD $vdd SIGNOFF_TEMP [dict get {tt 5 ss_cold -10 ff_hot 20} $name]
}

# Exit status, stdout and stderr of the script with the given arguments,
# started in the folder as signoff starts it
proc proof {folder settings args} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env $settings
    set errors [file join $folder stderr.txt]
    set here [pwd]
    cd $folder
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved

    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : $error}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code $output [string trim [read_file $errors]]
}

# The block's two figures to four decimals, or an error with what the script said
proc figures {block folder settings} {
    set names [dict get {ctat {vctat_err_pct vctat_shift_pct} sense2t {vout_err_tol vout_err_mv}} $block]
    lassign [proof $folder $settings $block] code output errors
    set pattern "^[lindex $names 0] = (\\S+)\\n[lindex $names 1] = (\\S+)\$"
    if {$code || ![regexp $pattern $output - first second]} {
        error "proof.tcl $block exited with $code: $output $errors"
    }
    list [format %.4f $first] [format %.4f $second]
}

proc expected {first second} {
    list [format %.4f $first] [format %.4f $second]
}

# CTAT figures by hand
#
# The tt table at 1.8 V predicts VCTAT of 1.40, 1.39, 1.38, 1.37 and 1.36 V
# at -10, -2.5, 5, 12.5 and 20 C, so VDD less VCTAT is 0.40 to 0.44 V, and
# run_ctat.txt reads the same. proof_ctat allows 3 percent of that drop and
# ctat_shift 2 percent of 1.38 V.

test proof-ctat-hand-1 {the prediction itself reads zero} -body {
    set folder [project ctat-hand-1 [tables] [fixture run_ctat.txt]]
    figures ctat $folder [corner $folder tt]
} -result [expected 0 0]

# 12.5 C: 0.0127 / 0.43 = 2.9535 percent, just inside
test proof-ctat-error-1 {an error just inside proof_ctat} -body {
    set folder [project ctat-error-1 [tables] [log_with ctat {vctat_12p5 1.3827}]]
    figures ctat $folder [corner $folder tt]
} -result [expected 2.953488 0]

# -10 C: 0.0121 / 0.40 = 3.025 percent, just past
test proof-ctat-error-2 {an error just past proof_ctat} -body {
    set folder [project ctat-error-2 [tables] [log_with ctat {vctat_m10 1.3879}]]
    figures ctat $folder [corner $folder tt]
} -result [expected 3.025 0]

# Worst temperature, unequal errors in both orders. In the first case the
# larger error in volts is the smaller one in percent, which only the drop
# below VDD as denominator gives:
#   -10 C  0.0124 / 0.40 = 3.1 percent, the worst
#   20 C   0.0132 / 0.44 = 3.0 percent
test proof-ctat-worst-1 {the worst temperature is the first} -body {
    set folder [project ctat-worst-1 [tables] [log_with ctat {vctat_m10 1.3876 vctat_20 1.3732}]]
    figures ctat $folder [corner $folder tt]
} -result [expected 3.1 0]

#   -10 C  0.008 / 0.40 = 2.0 percent
#   20 C   0.0134 / 0.44 = 3.0455 percent, the worst
test proof-ctat-worst-2 {the worst temperature is the last} -body {
    set folder [project ctat-worst-2 [tables] [log_with ctat {vctat_m10 1.408 vctat_20 1.3466}]]
    figures ctat $folder [corner $folder tt]
} -result [expected 3.045455 0]

# Shift against the tt prediction of 1.38 V at 5 C; the error against the
# corner's own table at 5 C, with every other temperature on its prediction:
#   ss_cold 1.4072: error 0.0022 / 0.395 = 0.5570, shift +1.9710, inside
#   ss_cold 1.408:  error 0.003 / 0.395  = 0.7595, shift +2.0290, past
#   ff_hot 1.3528:  error 0.0022 / 0.445 = 0.4944, shift -1.9710, inside
#   ff_hot 1.352:   error 0.003 / 0.445  = 0.6742, shift -2.0290, past
foreach {name corner vctat error shift} {
    1 ss_cold 1.4072 0.556962 1.971014
    2 ss_cold 1.408  0.759494 2.028986
    3 ff_hot  1.3528 0.494382 -1.971014
    4 ff_hot  1.352  0.674157 -2.028986
} {
    test proof-ctat-shift-$name "VCTAT at 5 C of $vctat at $corner" -body {
        set table [dict get {ss_cold {1.425 1.415 1.405 1.395 1.385} ff_hot {1.375 1.365 1.355 1.345 1.335}} $corner]
        set log [log_with ctat [list vctat_m10 [lindex $table 0] vctat_m2p5 [lindex $table 1] \
            vctat_5 $vctat vctat_12p5 [lindex $table 3] vctat_20 [lindex $table 4]]]
        set folder [project ctat-shift-$name [tables] $log]
        figures ctat $folder [corner $folder $corner]
    } -result [expected $error $shift]
}

# At 1.62 V the rows predict 1.25 to 1.21 V. 5 C reads 1.2382:
#   error 0.0082 / (1.62 - 1.23) = 2.1026 percent, shift 0.0082 / 1.23 = 0.6667
test proof-ctat-supply-1 {the rows and the drop at SIGNOFF_VDD are used} -body {
    set log [log_with ctat {vctat_m10 1.25 vctat_m2p5 1.24 vctat_5 1.2382 vctat_12p5 1.22 vctat_20 1.21}]
    set folder [project ctat-supply-1 [tables] $log]
    figures ctat $folder [corner $folder tt 1.62]
} -result [expected 2.102564 0.666667]

# 2-T figures by hand
#
# The tt table predicts 50, 66, 67, 80 and 90 mV at -10, -2.5, 5, 12.5 and
# 20 C, and run_sense2t.txt reads the same. The tolerance is 3 percent or
# 2 mV, whichever is larger, so the floor holds up to 66.7 mV: 2 mV at 50
# and 66 mV (3 percent: 1.5 and 1.98 mV), then 2.01, 2.4 and 2.7 mV.
# proof_sense2t allows one tolerance.

test proof-sense2t-hand-1 {the prediction itself reads zero} -body {
    set folder [project sense2t-hand-1 [tables] [fixture run_sense2t.txt]]
    figures sense2t $folder [corner $folder tt]
} -result [expected 0 0]

# -2.5 C, the floor's side: 1.98 / 2 = 0.99, where 3 percent alone gives 1.0
test proof-sense2t-floor-1 {the 2 mV floor just inside proof_sense2t} -body {
    set folder [project sense2t-floor-1 [tables] [log_with sense2t {vout_m2p5 0.06798}]]
    figures sense2t $folder [corner $folder tt]
} -result [expected 0.99 1.98]

# -10 C: 2.1 / 2 = 1.05
test proof-sense2t-floor-2 {the 2 mV floor just past proof_sense2t} -body {
    set folder [project sense2t-floor-2 [tables] [log_with sense2t {vout_m10 0.0479}]]
    figures sense2t $folder [corner $folder tt]
} -result [expected 1.05 2.1]

# 5 C, the 3 percent side: 2.0 / 2.01 = 0.9950, where the floor alone gives 1.0
test proof-sense2t-percent-1 {the 3 percent branch just inside proof_sense2t} -body {
    set folder [project sense2t-percent-1 [tables] [log_with sense2t {vout_5 0.065}]]
    figures sense2t $folder [corner $folder tt]
} -result [expected 0.995025 2.0]

# 20 C: 2.8 / 2.7 = 1.0370
test proof-sense2t-percent-2 {the 3 percent branch just past proof_sense2t} -body {
    set folder [project sense2t-percent-2 [tables] [log_with sense2t {vout_20 0.0928}]]
    figures sense2t $folder [corner $folder tt]
} -result [expected 1.037037 2.8]

# Worst temperature, unequal errors in both orders, for each figure:
#   1: -10 C 2.1 mV, 1.05;  20 C 2.6 mV, 0.9630 (tolerance first, mV last)
#   2: -10 C 1.9 mV, 0.95;  20 C 2.8 mV, 1.0370 (both last)
#   3: -10 C 2.1 mV, 1.05;  20 C 1.0 mV, 0.3704 (both first)
foreach {name first last tolerance millivolts} {
    1 0.0521 0.0926 1.05     2.6
    2 0.0519 0.0928 1.037037 2.8
    3 0.0479 0.091  1.05     2.1
} {
    test proof-sense2t-worst-$name "the worst of $first V at -10 C and $last V at 20 C" -body {
        set folder [project sense2t-worst-$name [tables] [log_with sense2t [list vout_m10 $first vout_20 $last]]]
        figures sense2t $folder [corner $folder tt]
    } -result [expected $tolerance $millivolts]
}

# The ff table predicts 55 mV at -10 C: 1.9 / max(1.65, 2) = 0.95. No tt
# table is needed, since the 2-T element has no shift figure.
test proof-sense2t-table-1 {ff_hot reads the ff table alone} -body {
    set log [log_with sense2t {vout_m10 0.0531 vout_m2p5 0.06 vout_5 0.07 vout_12p5 0.075 vout_20 0.095}]
    set folder [project sense2t-table-1 [tables sense2t_tt {}] $log]
    figures sense2t $folder [corner $folder ff_hot]
} -result [expected 0.95 1.9]

# An output collapsed to 0.2 mV, as the g5v0d10v5 element reads today:
#   20 C  89.8 / 2.7 = 33.2593 and 89.8 mV, the worst of both
test proof-sense2t-collapsed-1 {a collapsed output is far past the limit} -body {
    set log [log_with sense2t {vout_m10 2e-4 vout_m2p5 2e-4 vout_5 2e-4 vout_12p5 2e-4 vout_20 2e-4}]
    set folder [project sense2t-collapsed-1 [tables] $log]
    figures sense2t $folder [corner $folder tt]
} -result [expected 33.259259 89.8]

# Failures: status 1, nothing on stdout, and a message naming the cause

foreach {name block figure} {1 ctat vctat_20 2 sense2t vout_m2p5} {
    test proof-log-$name "a missing $figure is named" -body {
        set folder [project log-$name [tables] [log_with $block [list $figure {}]]]
        proof $folder [corner $folder tt] $block
    } -match glob -result [list 1 {} "${block}_proof at tt: */run/run.log: no figure $figure"]
}

foreach {name block figure value line} {
    3 ctat    vctat_5    1.38V 10
    4 ctat    vctat_m10  nan   8
    5 sense2t vout_12p5  0.08m 11
    6 sense2t vout_20    inf   12
} {
    test proof-log-$name "a $figure of '$value' is named with its line" -body {
        set folder [project log-$name [tables] [log_with $block [list $figure $value]]]
        proof $folder [corner $folder tt] $block
    } -match glob -result [list 1 {} "${block}_proof at tt: */run/run.log line $line: $figure '$value' is not a number"]
}

foreach {name block} {7 ctat 8 sense2t} {
    test proof-log-$name "a missing run log of $block is named" -body {
        set folder [project log-$name [tables] ""]
        proof $folder [corner $folder tt] $block
    } -match glob -result [list 1 {} "${block}_proof at tt: */run/run.log: no run log or it cannot be read"]
}

foreach {name block corner table log} {
    1 ctat    ss_cold ctat_ss    run_ctat.txt
    2 ctat    ff_hot  ctat_tt    run_ctat.txt
    3 sense2t ff_hot  sense2t_ff run_sense2t.txt
} {
    test proof-table-$name "a missing $table at $corner is named" -body {
        set folder [project table-$name [tables $table {}] [fixture $log]]
        proof $folder [corner $folder $corner] $block
    } -result [list 1 {} "${block}_proof at $corner: build/predict/$table.tsv: no such table"]
}

test proof-table-4 {sense2t at ss_cold without an ss table is named} -body {
    set folder [project table-4 [tables] [fixture run_sense2t.txt]]
    proof $folder [corner $folder ss_cold] sense2t
} -result {1 {} {sense2t_proof at ss_cold: build/predict/sense2t_ss.tsv: no such table}}

foreach {name block table column log} {
    1 ctat    ctat_tt    vctat_v run_ctat.txt
    2 sense2t sense2t_tt vout_v  run_sense2t.txt
} {
    test proof-column-$name "a missing column $column is named" -body {
        set text [string map [list $column unused] [fixture $table.tsv]]
        set folder [project column-$name [tables $table $text] [fixture $log]]
        proof $folder [corner $folder tt] $block
    } -match glob -result [list 1 {} "${block}_proof at tt: build/predict/$table.tsv: no column '$column'*"]
}

foreach {name block table row temperature log} {
    1 ctat    ctat_tt    "1.8\t12.5\t1.37\t33\t1.64\n" 12.5 run_ctat.txt
    2 sense2t sense2t_tt "1.8\t20\t0.09\t0.43\n"       20   run_sense2t.txt
    3 sense2t sense2t_tt "1.8\t-10\t0.05\t0.04\n"      -10  run_sense2t.txt
} {
    test proof-row-$name "a $table row missing at $temperature C is named" -body {
        set text [string map [list [subst $row] ""] [fixture $table.tsv]]
        set folder [project row-$name [tables $table $text] [fixture $log]]
        proof $folder [corner $folder tt] $block
    } -result [list 1 {} "${block}_proof at tt: build/predict/$table.tsv: no row at vdd_v 1.8 and temp_c $temperature"]
}

test proof-row-4 {a missing tt row at 5 C is named at ss_cold} -body {
    set text [string map [list "1.8\t5\t1.38\t32\t1.64\n" ""] [fixture ctat_tt.tsv]]
    set log [log_with ctat {vctat_m10 1.425 vctat_m2p5 1.415 vctat_5 1.405 vctat_12p5 1.395 vctat_20 1.385}]
    set folder [project row-4 [tables ctat_tt $text] $log]
    proof $folder [corner $folder ss_cold] ctat
} -result {1 {} {ctat_proof at ss_cold: build/predict/ctat_tt.tsv: no row at vdd_v 1.8 and temp_c 5}}

test proof-row-5 {a garbled prediction is named with its line} -body {
    set text [string map [list "\t0.08\t" "\t0.08x\t"] [fixture sense2t_tt.tsv]]
    set folder [project row-5 [tables sense2t_tt $text] [fixture run_sense2t.txt]]
    proof $folder [corner $folder tt] sense2t
} -result {1 {} {sense2t_proof at tt: build/predict/sense2t_tt.tsv line 7: '0.08x' is not a number}}

test proof-row-6 {a VCTAT prediction at the supply is named with its line} -body {
    set text [string map [list "1.8\t20\t1.36\t" "1.8\t20\t1.8\t"] [fixture ctat_tt.tsv]]
    set folder [project row-6 [tables ctat_tt $text] [fixture run_ctat.txt]]
    proof $folder [corner $folder tt] ctat
} -result {1 {} {ctat_proof at tt: build/predict/ctat_tt.tsv line 13: vctat_v 1.8 at vdd_v 1.8 and temp_c 20 is not below 1.8}}

test proof-row-7 {a 2-T prediction of zero is named with its line} -body {
    set text [string map [list "\t0.05\t" "\t0\t"] [fixture sense2t_tt.tsv]]
    set folder [project row-7 [tables sense2t_tt $text] [fixture run_sense2t.txt]]
    proof $folder [corner $folder tt] sense2t
} -result {1 {} {sense2t_proof at tt: build/predict/sense2t_tt.tsv line 3: vout_v 0 at vdd_v 1.8 and temp_c -10 is not above zero}}

# The block argument

foreach {name arguments message} {
    1 {}             {proof: no block given; usage: tclsh benches/proof.tcl ptat|ctat|sense2t}
    2 {vctat}        {proof: 'vctat' is not a block; usage: tclsh benches/proof.tcl ptat|ctat|sense2t}
    3 {ctat sense2t} {proof: 'ctat sense2t' is not a block; usage: tclsh benches/proof.tcl ptat|ctat|sense2t}
} {
    test proof-argument-$name "the arguments '$arguments' are refused" -body {
        set folder [project argument-$name [tables] [fixture run_ctat.txt]]
        proof $folder [corner $folder tt] {*}$arguments
    } -result [list 1 {} $message]
}

test proof-setting-1 {a missing SIGNOFF_VDD is named for ctat} -body {
    set folder [project setting-1 [tables] [fixture run_ctat.txt]]
    set settings [corner $folder tt]
    dict unset settings SIGNOFF_VDD
    proof $folder $settings ctat
} -result {1 {} {ctat_proof at tt: SIGNOFF_VDD is not set}}

cleanupTests
