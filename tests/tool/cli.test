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

test cli-render {multat render is not written yet} -body {
    multat render spec/tsense.spec
} -result {1 {multat: render: not written yet}}

foreach command {size check} {
    test cli-$command-1 "multat $command without a spec prints the usage and fails" -body {
        multat $command
    } -match glob -result {1 {multat: usage: multat extract*}}

    test cli-$command-2 "an unknown $command option is named" -body {
        multat $command -fast 1 spec/tsense.spec
    } -match glob -result "1 {multat: $command: unknown option -fast*}"

    test cli-$command-3 "a $command option without a spec fails" -body {
        multat $command -tables build/extract
    } -match glob -result "1 {multat: $command: -tables needs a value and a spec must follow*}"

    test cli-$command-4 "a missing table folder is named by $command" -body {
        set folder [scratch cli-$command-4]
        file copy spice/sizes.tcl [file join $folder sizes.tcl]
        multat $command -tables [file join $folder nokit] -out $folder -sizes [file join $folder sizes.tcl] \
            -parts core tests/cases/size/small.spec
    } -match glob -result {1 {multat: no * table for L * um at corner tt (*nokit/*_tt.tsv); run multat extract with that length}}

    test cli-$command-6 "$command refuses a -parts that is neither all nor core" -body {
        multat $command -parts some tests/cases/size/small.spec
    } -result "1 {multat: -parts 'some' is neither all nor core}"
}

test cli-check-5 {check names a missing sizes file} -body {
    set folder [scratch cli-check-5]
    multat check -tables tests/cases/extract -out $folder -sizes [file join $folder nokit.tcl] -parts core tests/cases/size/small.spec
} -match glob -result {1 {multat: *nokit.tcl: no sizes file}}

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
