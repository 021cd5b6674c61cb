# bin/multat command line

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

# Exit status and merged output of bin/multat
proc multat {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin multat] {*}$args 2>@1} output options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : $error}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

proc listing {folder} {
    lsort [glob -nocomplain -directory $folder -tails *]
}

test cli-1 {no command prints the usage and fails} -body {
    multat
} -match glob -result {1 {multat: usage: multat extract*}}

foreach command {size render check} {
    test cli-$command "multat $command is not written yet" -body {
        multat $command spec/tsense.spec
    } -result [list 1 "multat: $command: not written yet"]
}

test cli-2 {an unknown command fails} -body {
    multat nokit spec/tsense.spec
} -match glob -result {1 {multat: unknown command 'nokit'*}}

test cli-3 {an unknown extract option fails} -body {
    multat extract -fast 1 spec/tsense.spec
} -match glob -result {1 {multat: extract: unknown option -fast*}}

test cli-4 {zero jobs fail} -body {
    multat extract -jobs 0 spec/tsense.spec
} -result {1 {multat: extract: -jobs '0' must be a whole number of 1 or more}}

test cli-5 {a bad spec fails with its key and writes nothing} -body {
    set folder [scratch cli-5]
    set spec [file join $folder bad.spec]
    write_file $spec [string map {{ptat 2} {ptat 0}} [read_file [file join $root spec tsense.spec]]]
    set result [multat extract -out [file join $folder out] -work [file join $folder work] $spec]
    list $result [listing $folder]
} -match glob -result {{1 {multat: *bad.spec: key 'stages ptat': 0 is below 1}} bad.spec}

test cli-6 {a missing spec file fails} -body {
    multat extract -out [scratch cli-6] spec/nokit.spec
} -result {1 {multat: spec/nokit.spec: no such spec file or it cannot be read}}

test cli-7 {a missing kit fails before any run and writes nothing} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /nokit
} -body {
    set folder [scratch cli-7]
    set result [multat extract -out [file join $folder out] -work [file join $folder work] spec/tsense.spec]
    list $result [listing $folder]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {{1 {multat: no model library at /nokit/sky130A/libs.tech/combined/sky130.lib.spice}} {}}

test cli-8 {an unset PDK_ROOT is named} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    multat extract -out [scratch cli-8] spec/tsense.spec
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {multat: PDK_ROOT is not set*}}

cleanupTests
