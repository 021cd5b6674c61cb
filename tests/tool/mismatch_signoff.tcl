# The mismatch prediction against signoff sim, once the layouts exist

source [file join [file dirname [file normalize [info script]]] common.tcl]

# -table PATH reads another prediction table in place of the one multat writes
set table_path [file join $root build predict mismatch.tsv]
set options {}
foreach {option value} $argv {
    if {$option eq "-table"} {
        set table_path [file normalize $value]
    } else {
        lappend options $option $value
    }
}

# tcltest reads argv again when the first test runs
set argv $options
configure {*}$options

set samples 30
set share 0.25
set work [file join $root build mismatch]

# Prediction table

# Sigma of VPTAT and VCTAT (mV) in the total row of a prediction table
proc predicted_sigmas {path} {
    set table [table::read $path]
    set groups [table::column $table group]
    if {[llength [lsearch -all -exact $groups total]] != 1} {
        error "$path: [llength [lsearch -all -exact $groups total]] rows of the group total, expected 1"
    }
    set index [lsearch -exact $groups total]
    set result {}
    foreach name {vptat_sigma_mv vctat_sigma_mv} {
        set value [lindex [table::column $table $name] $index]
        if {!($value > 0) || $value == Inf} {
            error "$path: the total $name '$value' is not a positive number"
        }
        lappend result $value
    }
    return $result
}

# Output of signoff sim

# Sigma of one figure from the exit status and the output of signoff sim;
# a failed run, a missing line or figure and an unreadable field are errors
proc sim_sigma {status output bench corner figure} {
    if {$status} {
        error "signoff sim $bench failed: [string trim $output]"
    }
    set prefix "$bench $corner mismatch: "
    set lines {}
    foreach line [split $output \n] {
        if {[string first $prefix $line] == 0} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 1} {
        error "signoff sim printed [llength $lines] '$bench $corner mismatch' lines, expected 1"
    }

    set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    set sigmas {}
    foreach field [split [string range [lindex $lines 0] [string length $prefix] end] ,] {
        set field [string trim $field]
        if {![regexp "^(\\w+)=($number)\\.\\.($number)\\(sigma (\[^)\]*)\\)\$" $field - name low high sigma]} {
            error "signoff sim's $bench field '$field' is not name=low..high(sigma S)"
        }
        if {![string is double -strict $sigma] || !($sigma > 0) || $sigma == Inf || $low > $high} {
            error "signoff sim's $bench field '$field' holds no positive sigma"
        }
        dict set sigmas $name $sigma
    }
    if {![dict exists $sigmas $figure]} {
        error "signoff sim printed no $figure for $bench at $corner"
    }
    return [dict get $sigmas $figure]
}

proc within {predicted simulated share} {
    if {!($simulated > 0)} {
        error "the simulated sigma '$simulated' is not positive"
    }
    expr {abs($simulated - $predicted) <= $share * $simulated}
}

proc signoff_sim {config bench folder args} {
    global samples
    set status [catch {exec signoff sim $config $bench --corner tt --samples $samples \
        --out $folder {*}$args 2>@1} output]
    return [list $status $output]
}

# Canned output

set ptat_line "ptat tt mismatch: vptat_m10=0.32481..0.34093(sigma 0.00456), vptat_5=0.34183..0.35775(sigma 0.00449), vptat_shift_pct=-2.557..1.9836(sigma 1.28)"

test mismatch-signoff-parse-1 {the figure's sigma from a good line} -body {
    sim_sigma 0 "ptat tt: vptat_5=0.35041\n$ptat_line\nNot a sign-off." ptat tt vptat_5
} -result 0.00449

test mismatch-signoff-parse-2 {a line without the figure fails} -body {
    sim_sigma 0 "ctat tt mismatch: vctat_20=1.3..1.4(sigma 0.0137)" ctat tt vctat_5
} -returnCodes error -result {signoff sim printed no vctat_5 for ctat at tt}

test mismatch-signoff-parse-3 {a garbled sigma fails} -body {
    sim_sigma 0 "ctat tt mismatch: vctat_5=1.3418..1.3944(sigma 0.01x37)" ctat tt vctat_5
} -returnCodes error -match glob -result {*holds no positive sigma}

test mismatch-signoff-parse-4 {a sigma of zero fails} -body {
    sim_sigma 0 "ctat tt mismatch: vctat_5=1.3418..1.3944(sigma 0)" ctat tt vctat_5
} -returnCodes error -match glob -result {*holds no positive sigma}

test mismatch-signoff-parse-5 {empty output fails} -body {
    sim_sigma 0 "" ctat tt vctat_5
} -returnCodes error -result {signoff sim printed 0 'ctat tt mismatch' lines, expected 1}

test mismatch-signoff-parse-6 {a failed run fails, whatever it printed} -body {
    sim_sigma 1 "ctat tt mismatch: 3 of 30 runs failed: ngspice: timestep too small\n$ptat_line" ctat tt vctat_5
} -returnCodes error -match glob -result {signoff sim ctat failed: *}

# Limit of the comparison

test mismatch-signoff-limit-1 {24.9 percent under the simulated sigma passes} -body {
    within 7.51 10 $share
} -result 1

test mismatch-signoff-limit-2 {25.1 percent under fails} -body {
    within 7.49 10 $share
} -result 0

test mismatch-signoff-limit-3 {24.9 percent over passes} -body {
    within 12.49 10 $share
} -result 1

test mismatch-signoff-limit-4 {25.1 percent over fails} -body {
    within 12.51 10 $share
} -result 0

# Canned tables

set cases [file join $work cases]
file delete -force $cases
file mkdir $cases
set header "# generated by hand for the table tests\ngroup\ttx_3sigma_c\tratio_sigma_pct\tcold_sigma_us\thot_sigma_us\tresidual_3sigma_c\tvptat_sigma_mv\tvctat_sigma_mv\n"
set group_row "ptat_stages\t0.4\t0.1\t0.01\t0.01\t0.1\t3.9\t0\n"

test mismatch-signoff-table-1 {the total row's VPTAT and VCTAT sigma} -body {
    write_file [file join $cases good.tsv] "$header${group_row}total\t0.9\t0.2\t0.02\t0.02\t0.2\t4.5\t12.8\n"
    predicted_sigmas [file join $cases good.tsv]
} -result {4.5 12.8}

test mismatch-signoff-table-2 {a table without a total row fails} -body {
    write_file [file join $cases no_total.tsv] $header$group_row
    predicted_sigmas [file join $cases no_total.tsv]
} -returnCodes error -match glob -result {*0 rows of the group total, expected 1}

test mismatch-signoff-table-3 {a total of zero fails} -body {
    write_file [file join $cases zero.tsv] "$header${group_row}total\t0.9\t0.2\t0.02\t0.02\t0.2\t4.5\t0\n"
    predicted_sigmas [file join $cases zero.tsv]
} -returnCodes error -match glob -result {*vctat_sigma_mv '0' is not a positive number}

# Runs

set predicted_run [catch {predicted_sigmas $table_path} predicted]

# VPTAT on the drawn, extracted bias and PTAT cells
lassign [signoff_sim signoff/tsense.toml ptat [file join $work ptat]] ptat_status ptat_output

# VCTAT on the drawn, extracted bias and CTAT cells
lassign [signoff_sim signoff/tsense.toml ctat [file join $work ctat]] ctat_status ctat_output

proc compare {index status output bench figure label} {
    global predicted_run predicted share
    set simulated [expr {1e3 * [sim_sigma $status $output $bench tt $figure]}]
    if {$predicted_run} {
        error "signoff $label sigma [format %.3f $simulated] mV, and $predicted"
    }
    set prediction [lindex $predicted $index]
    set text [format "%s sigma: predicted %.3f mV, signoff %.3f mV, %+.1f percent" \
        $label $prediction $simulated [expr {100.0 * ($prediction - $simulated) / $simulated}]]
    puts $text
    list [within $prediction $simulated $share] $text
}

test mismatch-signoff-vptat {VPTAT's predicted sigma within 25 percent of 30 extracted samples} -body {
    compare 0 $ptat_status $ptat_output ptat vptat_5 VPTAT
} -match glob -result {1 *}

test mismatch-signoff-vctat {VCTAT's predicted sigma within 25 percent of 30 extracted samples} -body {
    compare 1 $ctat_status $ctat_output ctat vctat_5 VCTAT
} -match glob -result {1 *}

# make mismatch-test must fail on a failed test
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
