# PTAT proof figures of the ptat bench on hand-written tables and run logs

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set script [file join $root benches proof.tcl]
set cases [file join $root tests cases ptat_proof]

proc fixture {name} {
    read_file [file join $::cases $name]
}

# Prediction texts by process; an empty text leaves that table out
proc tables {args} {
    dict merge [dict create tt [fixture ptat_tt.tsv] ss [fixture ptat_ss.tsv] ff [fixture ptat_ff.tsv]] $args
}

# The tt run log with figures replaced; an empty value drops the line
proc log_with {changes {name run_tt.txt}} {
    set text [fixture $name]
    dict for {figure value} $changes {
        if {$value eq ""} {
            set count [regsub -line "^$figure = \[^\n\]*\n" $text "" text]
        } else {
            set count [regsub -line "^$figure = .*\$" $text "$figure = $value" text]
        }
        if {$count != 1} {
            error "$name holds $count lines of $figure"
        }
    }
    return $text
}

# A scratch project root holding build/predict and a run folder
proc project {name tables log} {
    set folder [scratch ptat_proof/$name]
    file mkdir [file join $folder build predict] [file join $folder run]
    dict for {process text} $tables {
        if {$text ne ""} {
            write_file [file join $folder build predict ptat_$process.tsv] $text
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

# Exit status, stdout and stderr of the script, started in the folder as signoff starts it
proc proof {folder settings} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env $settings
    set errors [file join $folder stderr.txt]
    set here [pwd]
    cd $folder
    set code [catch {exec [info nameofexecutable] $::script ptat 2> $errors} output options]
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

# Both figures to four decimals, or an error with what the script said
proc figures {folder settings} {
    lassign [proof $folder $settings] code output errors
    if {$code || ![regexp {^vptat_err_pct = (\S+)\nvptat_shift_pct = (\S+)$} $output - error shift]} {
        error "ptat_proof exited with $code: $output $errors"
    }
    list [format %.4f $error] [format %.4f $shift]
}

proc percent {simulated predicted} {
    expr {($simulated - $predicted) / $predicted * 100}
}

proc expected {error shift} {
    list [format %.4f $error] [format %.4f $shift]
}

# Figures by hand
#
# tt at 1.8 V, (simulated - predicted) / predicted:
#   -10 C   (0.3417 - 0.34) / 0.34  = +0.5 %
#   -2.5 C  (0.3465 - 0.35) / 0.35  = -1.0 %
#   5 C     (0.3636 - 0.36) / 0.36  = +1.0 %, also the shift
#   12.5 C  (0.3626 - 0.37) / 0.37  = -2.0 %, the worst
#   20 C    (0.3819 - 0.38) / 0.38  = +0.5 %

test ptat-proof-hand-1 {error and shift at tt} -body {
    set folder [project hand-1 [tables] [fixture run_tt.txt]]
    figures $folder [corner $folder tt]
} -result [expected [expr {abs([percent 0.3626 0.37])}] [percent 0.3636 0.36]]

# The same log against the 1.62 V rows, where 5 C is the worst:
#   (0.3636 - 0.355) / 0.355 = +2.4225 %, against +2.0 % at -10 C

test ptat-proof-hand-2 {the rows at SIGNOFF_VDD are used} -body {
    set folder [project hand-2 [tables] [fixture run_tt.txt]]
    figures $folder [corner $folder tt 1.62]
} -result [expected [percent 0.3636 0.355] [percent 0.3636 0.355]]

# ss_cold against the ss table, shift against tt:
#   -10 C   (0.3333 - 0.33) / 0.33   = +1.0 %
#   -2.5 C  (0.3485 - 0.34) / 0.34   = +2.5 %, the worst
#   5 C     (0.35244 - 0.35) / 0.35  = +0.697 %
#   12.5 C  (0.3564 - 0.36) / 0.36   = -1.0 %
#   20 C    (0.37185 - 0.37) / 0.37  = +0.5 %
#   shift   (0.35244 - 0.36) / 0.36  = -2.1 %, just past the lower limit

test ptat-proof-hand-3 {a negative shift at ss_cold} -body {
    set folder [project hand-3 [tables] [fixture run_ss.txt]]
    figures $folder [corner $folder ss_cold]
} -result [expected [percent 0.3485 0.34] [percent 0.35244 0.36]]

# ff_hot against the ff table, shift against tt:
#   -10 C   (0.3465 - 0.35) / 0.35   = -1.0 %
#   -2.5 C  (0.3618 - 0.36) / 0.36   = +0.5 %
#   5 C     (0.36756 - 0.37) / 0.37  = -0.659 %
#   12.5 C  (0.3743 - 0.38) / 0.38   = -1.5 %, the worst
#   20 C    (0.3939 - 0.39) / 0.39   = +1.0 %
#   shift   (0.36756 - 0.36) / 0.36  = +2.1 %, just past the upper limit

test ptat-proof-hand-4 {a positive shift at ff_hot} -body {
    set folder [project hand-4 [tables] [fixture run_ff.txt]]
    figures $folder [corner $folder ff_hot]
} -result [expected [expr {abs([percent 0.3743 0.38])}] [percent 0.36756 0.36]]

# Moving the tt prediction at 5 C to 0.34 V changes only the shift.
foreach {name corner log error} {
    5 ss_cold run_ss.txt {[percent 0.3485 0.34]}
    6 ff_hot  run_ff.txt {abs([percent 0.3743 0.38])}
} {
    test ptat-proof-hand-$name "the tt table sets the shift at $corner" -body {
        set typical [string map [list "5\t1.8\t0.113\t0.36\n" "5\t1.8\t0.113\t0.34\n"] [fixture ptat_tt.tsv]]
        set folder [project hand-$name [tables tt $typical] [fixture $log]]
        figures $folder [corner $folder $corner]
    } -result [expected [expr $error] [percent [dict get {ss_cold 0.35244 ff_hot 0.36756} $corner] 0.34]]
}

# Worst temperature, unequal values in both orders: 3.1 % is just past the
# limit of proof_ptat and 2.0 % is inside it.

test ptat-proof-worst-1 {the worst temperature is the first} -body {
    set log [log_with {vptat_m10 0.32946 vptat_m2p5 0.35 vptat_5 0.36 vptat_12p5 0.37 vptat_20 0.3876}]
    set folder [project worst-1 [tables] $log]
    figures $folder [corner $folder tt]
} -result [expected [expr {abs([percent 0.32946 0.34])}] 0]

test ptat-proof-worst-2 {the worst temperature is the last} -body {
    set log [log_with {vptat_m10 0.3468 vptat_m2p5 0.35 vptat_5 0.36 vptat_12p5 0.37 vptat_20 0.36822}]
    set folder [project worst-2 [tables] $log]
    figures $folder [corner $folder tt]
} -result [expected [expr {abs([percent 0.36822 0.38])}] 0]

test ptat-proof-twice-1 {a figure printed twice with one value is read once} -body {
    set folder [project twice-1 [tables] "[fixture run_tt.txt]vptat_12p5 = 0.3626\n"]
    figures $folder [corner $folder tt]
} -result [expected [expr {abs([percent 0.3626 0.37])}] [percent 0.3636 0.36]]

# Failures: status 1, nothing on stdout, and a message naming the cause

test ptat-proof-log-1 {a missing run log is named} -body {
    set folder [project log-1 [tables] ""]
    proof $folder [corner $folder tt]
} -match glob -result {1 {} {ptat_proof at tt: */run/run.log: no run log or it cannot be read}}

test ptat-proof-log-2 {a run log that is a folder is named} -body {
    set folder [project log-2 [tables] ""]
    file mkdir [file join $folder run run.log]
    proof $folder [corner $folder tt]
} -match glob -result {1 {} {ptat_proof at tt: */run/run.log: no run log or it cannot be read}}

test ptat-proof-log-3 {a missing figure is named} -body {
    set folder [project log-3 [tables] [log_with {vptat_12p5 {}}]]
    proof $folder [corner $folder tt]
} -match glob -result {1 {} {ptat_proof at tt: */run/run.log: no figure vptat_12p5}}

test ptat-proof-log-4 {a figure printed twice with two values is named with its line} -body {
    set folder [project log-4 [tables] "[fixture run_tt.txt]vptat_12p5 = 0.37\n"]
    proof $folder [corner $folder tt]
} -match glob -result {1 {} {ptat_proof at tt: */run/run.log line 16: vptat_12p5 = 0.37, but it was 3.6260000000e-01 before}}

# A blank after the equals sign stands for a figure printed without a value.
foreach {name value shown} {5 nan nan 6 inf inf 7 0.38V 0.38V 8 { } {}} {
    test ptat-proof-log-$name "a figure of '$shown' is not a number" -body {
        set folder [project log-$name [tables] [log_with [list vptat_20 $value]]]
        proof $folder [corner $folder tt]
    } -match glob -result [list 1 {} "ptat_proof at tt: */run/run.log line 12: vptat_20 '$shown' is not a number"]
}

test ptat-proof-table-1 {a missing table of the corner's process is named} -body {
    set folder [project table-1 [tables ff {}] [fixture run_ff.txt]]
    proof $folder [corner $folder ff_hot]
} -result {1 {} {ptat_proof at ff_hot: build/predict/ptat_ff.tsv: no such table}}

test ptat-proof-table-2 {a missing tt table is named at ss_cold} -body {
    set folder [project table-2 [tables tt {}] [fixture run_ss.txt]]
    proof $folder [corner $folder ss_cold]
} -result {1 {} {ptat_proof at ss_cold: build/predict/ptat_tt.tsv: no such table}}

# A skewed process reads the table of its own name: the ff table and log
# under the name fs give the ff_hot figures.
test ptat-proof-table-3 {a skewed process reads its own table} -body {
    set folder [project table-3 [tables fs [fixture ptat_ff.tsv]] [fixture run_ff.txt]]
    set settings [dict merge [corner $folder ff_hot] {SIGNOFF_CORNER fs_hot SIGNOFF_PROCESS fs}]
    figures $folder $settings
} -result [expected [expr {abs([percent 0.3743 0.38])}] [percent 0.36756 0.36]]

test ptat-proof-table-4 {a skewed process without its table is named} -body {
    set folder [project table-4 [tables] [fixture run_ff.txt]]
    set settings [dict merge [corner $folder ff_hot] {SIGNOFF_CORNER sf_hot SIGNOFF_PROCESS sf}]
    proof $folder $settings
} -result {1 {} {ptat_proof at sf_hot: build/predict/ptat_sf.tsv: no such table}}

foreach column {vdd_v temp_c vptat_v} {
    test ptat-proof-column-$column "a missing column $column is named" -body {
        set folder [project column-$column [tables ff [string map [list $column unused] [fixture ptat_ff.tsv]]] [fixture run_ff.txt]]
        proof $folder [corner $folder ff_hot]
    } -match glob -result [list 1 {} "ptat_proof at ff_hot: build/predict/ptat_ff.tsv: no column '$column'*"]
}

test ptat-proof-row-1 {a missing row at a bench temperature is named} -body {
    set tt [string map [list "12.5\t1.8\t0.114\t0.37\n" ""] [fixture ptat_tt.tsv]]
    set folder [project row-1 [tables tt $tt] [fixture run_tt.txt]]
    proof $folder [corner $folder tt]
} -result {1 {} {ptat_proof at tt: build/predict/ptat_tt.tsv: no row at vdd_v 1.8 and temp_c 12.5}}

test ptat-proof-row-2 {a supply without rows is named} -body {
    set folder [project row-2 [tables] [fixture run_tt.txt]]
    proof $folder [corner $folder tt 1.98]
} -result {1 {} {ptat_proof at tt: build/predict/ptat_tt.tsv: no row at vdd_v 1.98 and temp_c -10}}

test ptat-proof-row-3 {a missing tt row at 5 C is named at ff_hot} -body {
    set tt [string map [list "5\t1.8\t0.113\t0.36\n" ""] [fixture ptat_tt.tsv]]
    set folder [project row-3 [tables tt $tt] [fixture run_ff.txt]]
    proof $folder [corner $folder ff_hot]
} -result {1 {} {ptat_proof at ff_hot: build/predict/ptat_tt.tsv: no row at vdd_v 1.8 and temp_c 5}}

test ptat-proof-row-4 {two rows at one point are named with their lines} -body {
    set folder [project row-4 [tables tt "[fixture ptat_tt.tsv]12.5\t1.8\t0.114\t0.371\n"] [fixture run_tt.txt]]
    proof $folder [corner $folder tt]
} -result {1 {} {ptat_proof at tt: build/predict/ptat_tt.tsv lines 12, 14: 2 rows at vdd_v 1.8 and temp_c 12.5}}

test ptat-proof-row-5 {a garbled cell is named with its line} -body {
    set tt [string map [list "\t0.37\n" "\t0.37x\n"] [fixture ptat_tt.tsv]]
    set folder [project row-5 [tables tt $tt] [fixture run_tt.txt]]
    proof $folder [corner $folder tt]
} -result {1 {} {ptat_proof at tt: build/predict/ptat_tt.tsv line 12: '0.37x' is not a number}}

foreach {name value} {1 0 2 -0.37} {
    test ptat-proof-zero-$name "a prediction of $value is named with its line" -body {
        set tt [string map [list "\t0.37\n" "\t$value\n"] [fixture ptat_tt.tsv]]
        set folder [project zero-$name [tables tt $tt] [fixture run_tt.txt]]
        proof $folder [corner $folder tt]
    } -result [list 1 {} "ptat_proof at tt: build/predict/ptat_tt.tsv line 12: vptat_v $value at vdd_v 1.8 and temp_c 12.5 is not above zero"]
}

test ptat-proof-zero-3 {a tt prediction of zero at 5 C is named at ss_cold} -body {
    set tt [string map [list "\t0.36\n" "\t0\n"] [fixture ptat_tt.tsv]]
    set folder [project zero-3 [tables tt $tt] [fixture run_ss.txt]]
    proof $folder [corner $folder ss_cold]
} -result {1 {} {ptat_proof at ss_cold: build/predict/ptat_tt.tsv line 10: vptat_v 0 at vdd_v 1.8 and temp_c 5 is not above zero}}

foreach {name variable value message} {
    1 SIGNOFF_PROCESS {}    {SIGNOFF_PROCESS is not set}
    2 SIGNOFF_PROCESS {s f} {SIGNOFF_PROCESS 's f' is not a process name}
    3 SIGNOFF_VDD     {}    {SIGNOFF_VDD is not set}
    4 SIGNOFF_VDD     1.8V  {SIGNOFF_VDD '1.8V' is not a supply in volts}
    5 SIGNOFF_VDD     -1.8  {SIGNOFF_VDD '-1.8' is not a supply in volts}
    6 SIGNOFF_DIR     {}    {SIGNOFF_DIR is not set}
} {
    test ptat-proof-setting-$name "$variable of '$value' is named" -body {
        set folder [project setting-$name [tables] [fixture run_tt.txt]]
        set settings [corner $folder tt]
        if {$value eq ""} {
            dict unset settings $variable
        } else {
            dict set settings $variable $value
        }
        proof $folder $settings
    } -result [list 1 {} "ptat_proof at tt: $message"]
}

cleanupTests
