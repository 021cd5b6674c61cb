# Batch ngspice runs in their own folders, and readers for what they print

package require Tcl 8.6
package provide multat::ngspice 0.1

namespace eval ngspice {
    variable running 0
    variable finished {}
    variable spiceinit {
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
}
}

proc ngspice::fail {message} {
    return -code error -errorcode {MULTAT NGSPICE} $message
}

proc ngspice::library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the sky130A model library cannot be found"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        fail "no model library at $path"
    }
    return $path
}

proc ngspice::sections {library} {
    set channel [open $library]
    set text [read $channel]
    close $channel
    set names {}
    foreach {- name} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} $text] {
        lappend names $name
    }
    return $names
}

proc ngspice::processors {} {
    if {![catch {exec getconf _NPROCESSORS_ONLN} count] && [string is entier -strict $count]} {
        return $count
    }
    return 1
}

# Folder and deck of one run
proc ngspice::prepare {folder deck} {
    variable spiceinit
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel [string trimleft $spiceinit]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Run every job {name folder}, at most limit at a time. Each ngspice starts
# in its own folder, so it reads the .spiceinit written there. When a run
# ends, finish is called with the job name and exit status while the others
# go on. After an error no new run starts; the running ones are waited for
# and the first error is raised.
proc ngspice::run_all {jobs limit finish} {
    variable running
    variable finished
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    if {$limit < 1} {
        fail "at least one ngspice process must be allowed (got $limit)"
    }
    set ::env(OMP_NUM_THREADS) 1
    set running 0
    set finished {}
    set queue $jobs
    set failure {}

    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit} {
            set queue [lassign $queue job]
            start {*}$job
        }
        vwait [namespace current]::finished
        set ended $finished
        set finished {}
        foreach {name status} $ended {
            if {[llength $failure]} {
                continue
            }
            try {
                {*}$finish $name $status
            } on error {message options} {
                set failure [list $message $options]
                set queue {}
            }
        }
    }
    if {[llength $failure]} {
        lassign $failure message options
        return -options $options $message
    }
}

proc ngspice::start {name folder} {
    variable running
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    set log [open [file join $folder ngspice.log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list [namespace current]::drain $name $channel $log]
    incr running
}

proc ngspice::drain {name channel log} {
    variable running
    variable finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "failed: $message"
        }
    }
    close $log
    incr running -1
    lappend finished $name $status
}

proc ngspice::read_log {folder} {
    set path [file join $folder ngspice.log]
    if {![file readable $path]} {
        fail "no ngspice log in $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The deck echoes "multat num_threads = N", then "multat temp = T" before and
# "multat done = T" after the work at each temperature. Returns the done
# temperatures in order; context names the device and corner in errors.
proc ngspice::check_log {context text temperatures status} {
    set current [lindex $temperatures 0]
    set threads ""
    set done {}
    foreach line [split $text \n] {
        if {[regexp {^multat temp = (\S+)$} $line - value]} {
            set current $value
        } elseif {[regexp {^multat done = (\S+)$} $line - value]} {
            lappend done $value
        } elseif {[regexp {^multat num_threads = (.*)$} $line - value]} {
            set threads [string trim $value]
        } elseif {[regexp {^Doing analysis at TEMP = (\S+)} $line - value]} {
            if {![string is double -strict $value] || abs($value - $current) > 1e-6} {
                fail "$context at $current C: ngspice simulated at $value C"
            }
        } elseif {[regexp -nocase {^\s*error\M} $line]} {
            fail "$context at $current C: ngspice reported '[string trim $line]'"
        }
    }
    if {$status ne "0"} {
        fail "$context at $current C: ngspice exited with status $status"
    }
    if {$threads ne "1"} {
        fail "$context at $current C: ngspice ran with num_threads '$threads', not 1"
    }
    foreach temperature $temperatures {
        if {$temperature ni $done} {
            fail "$context at $temperature C: ngspice printed no result"
        }
    }
    return $done
}

# wrdata with wr_vecnames and appendwrite: each block starts with the header
# line of vector names. Returns a list of blocks, each a list of rows.
proc ngspice::read_blocks {path header} {
    if {![file readable $path]} {
        fail "[file tail $path] is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set blocks {}
    set rows {}
    set number 0
    set started 0
    set columns [llength $header]
    set format "[string repeat {%g } $columns]%c"
    set names {}
    for {set index 0} {$index <= $columns} {incr index} {
        lappend names v$index
    }
    foreach line [split $text \n] {
        incr number
        set first [string index [string trimleft $line] 0]
        if {$first eq ""} {
            continue
        }
        if {[string is alpha $first]} {
            if {[regexp -all -inline {\S+} $line] ne $header} {
                fail "[file tail $path] line $number cannot be read: '[string range $line 0 80]', expected the header '$header'"
            }
            if {$started} {
                lappend blocks $rows
            }
            set rows {}
            set started 1
            continue
        }
        # a count other than columns means a short row or trailing text
        if {!$started || [scan $line $format {*}$names] != $columns} {
            fail "[file tail $path] line $number cannot be read: '[string range $line 0 80]'"
        }
        set row {}
        foreach name [lrange $names 0 end-1] {
            set value [set $name]
            if {$value != $value || abs($value) == Inf} {
                fail "[file tail $path] line $number cannot be read: '[string range $line 0 80]'"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {!$started} {
        fail "[file tail $path] is empty"
    }
    lappend blocks $rows
    return $blocks
}

# print output: "name = value" lines between the temp and done markers
proc ngspice::read_prints {context text} {
    set values {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^multat temp = (\S+)$} $line - value]} {
            set current $value
            continue
        }
        if {[regexp {^multat done = } $line]} {
            set current ""
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^(\S+) = (\S+)$} $line - name value]} {
            if {![string is double -strict $value] || $value != $value} {
                fail "$context at $current C: cannot read '$line'"
            }
            dict set values $current $name $value
        }
    }
    return $values
}
