#!/usr/bin/env tclsh
# Tool tests; with -ngspice, the checks that run ngspice instead

set here [file dirname [file normalize [info script]]]
set folder [file join $here tool]

switch -- $argv {
    "" {set mode plain}
    -ngspice {set mode ngspice}
    default {
        puts stderr "usage: tclsh tests/all.tcl ?-ngspice?"
        exit 2
    }
}

# Known misses: lines of file, test name and reason
set known {}
set channel [open [file join $folder known-misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    dict set known [lindex $words 1] [lindex $words 0]
}
close $channel

set files {}
foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    if {[string match *_ngspice.test $path] == ($mode eq "ngspice")} {
        lappend files $path
    }
}

set passed 0
set failed 0
set skipped 0
set missed {}

if {![llength $files]} {
    puts "no test files for the $mode run"
    incr failed
}

foreach path $files {
    set file [file tail $path]
    catch {exec [info nameofexecutable] $path -verbose {body pass skip} 2>@1} output
    set shown {}
    foreach line [split $output \n] {
        if {![string match "++++ *" $line]} {
            lappend shown $line
        }
    }
    puts [string trimright [join $shown \n]]

    if {![regexp -line {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
              $output - total pass skip fail]} {
        puts "$file: no test summary (the file stopped early), counted as one failure"
        incr failed
        continue
    }
    set failures [lmap {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set name}]
    set passes [lmap {- name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {set name}]
    dict for {name owner} $known {
        if {$owner ne $file} {
            continue
        }
        if {$name in $failures} {
            lappend missed $name
            incr fail -1
        } elseif {$name in $passes} {
            puts "$file: known miss $name now passes, so it can leave tests/tool/known-misses"
        } else {
            puts "$file: known miss $name did not run, counted as one failure"
            incr fail
        }
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}

if {[llength $missed]} {
    puts "known misses, not counted: [join $missed {, }]"
}
set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
