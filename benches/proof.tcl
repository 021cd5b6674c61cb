#!/usr/bin/env tclsh
# Post script of the proof benches: a block's simulated output against the
# multat size prediction

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tool table.tcl]

# predicted column and printed figure stem of each block
set blocks {
    ptat    {column vptat_v stem vptat}
    ctat    {column vctat_v stem vctat}
    sense2t {column vout_v stem vout}
}

# bench temperature and the suffix of the figure the deck prints for it
set temperatures {-10 m10 -2.5 m2p5 5 5 12.5 12p5 20 20}

proc fail {message} {
    return -code error -errorcode {PROOF} $message
}

proc number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# A figure may be printed more than once, but always with the same value.
proc simulated {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no run log or it cannot be read"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line - name value] || $name ni $names} {
            continue
        }
        if {![number $value]} {
            fail "$path line $number: $name '$value' is not a number"
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            fail "$path line $number: $name = $value, but it was [dict get $values $name] before"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path: no figure $name"
        }
    }
    return $values
}

# One column of a prediction table at a supply, for each of the given
# temperatures; every value must lie above zero and, with a ceiling, below it
proc predicted {path column vdd temperatures {ceiling ""}} {
    set table [table::read $path]
    foreach name [list vdd_v temp_c $column] {
        if {[catch {table::column $table $name} values]} {
            fail "$path: $values"
        }
        set columns($name) $values
    }

    set result {}
    foreach temperature $temperatures {
        set found {}
        set number 2
        foreach supply $columns(vdd_v) temp $columns(temp_c) value $columns($column) {
            incr number
            if {abs($supply - $vdd) < 1e-6 && abs($temp - $temperature) < 1e-6} {
                lappend found $number $value
            }
        }
        set where "vdd_v $vdd and temp_c $temperature"
        if {![llength $found]} {
            fail "$path: no row at $where"
        }
        if {[llength $found] > 2} {
            fail "$path lines [join [dict keys $found] {, }]: [dict size $found] rows at $where"
        }
        lassign $found number value
        if {$value <= 0} {
            fail "$path line $number: $column $value at $where is not above zero"
        }
        if {$ceiling ne "" && $value >= $ceiling} {
            fail "$path line $number: $column $value at $where is not below $ceiling"
        }
        dict set result $temperature $value
    }
    return $result
}

# simulated and predicted value at each bench temperature
proc pairs {simulated predicted stem} {
    lmap {temperature suffix} $::temperatures {
        list [dict get $simulated ${stem}_$suffix] [dict get $predicted $temperature]
    }
}

proc largest {values} {
    tcl::mathfunc::max {*}$values
}

proc proof {block} {
    global blocks temperatures
    set column [dict get $blocks $block column]
    set stem [dict get $blocks $block stem]

    set process [setting SIGNOFF_PROCESS]
    if {![regexp {^[a-z]+$} $process]} {
        fail "SIGNOFF_PROCESS '$process' is not a process name"
    }
    set vdd [setting SIGNOFF_VDD]
    if {![number $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD '$vdd' is not a supply in volts"
    }
    set log [file join [setting SIGNOFF_DIR] run.log]

    set names [lmap suffix [dict values $temperatures] {string cat ${stem}_$suffix}]
    set simulated [simulated $log $names]
    set path build/predict/${block}_$process.tsv
    set typical build/predict/${block}_tt.tsv

    switch -- $block {
        ptat {
            set pairs [pairs $simulated [predicted $path $column $vdd [dict keys $temperatures]] $stem]
            set error [largest [lmap pair $pairs {
                lassign $pair sim pred
                expr {abs($sim - $pred) / $pred * 100}
            }]]
            set pivot [dict get [predicted $typical $column $vdd 5] 5]
            set shift [expr {([dict get $simulated ${stem}_5] - $pivot) / $pivot * 100}]
            return [list vptat_err_pct $error vptat_shift_pct $shift]
        }
        ctat {
            # The error is taken on VDD less VCTAT, the drop the three stages
            # build, so a prediction at or above the supply is refused.
            set pairs [pairs $simulated [predicted $path $column $vdd [dict keys $temperatures] $vdd] $stem]
            set error [largest [lmap pair $pairs {
                lassign $pair sim pred
                expr {abs($sim - $pred) / ($vdd - $pred) * 100}
            }]]
            set pivot [dict get [predicted $typical $column $vdd 5 $vdd] 5]
            set shift [expr {([dict get $simulated ${stem}_5] - $pivot) / $pivot * 100}]
            return [list vctat_err_pct $error vctat_shift_pct $shift]
        }
        sense2t {
            set pairs [pairs $simulated [predicted $path $column $vdd [dict keys $temperatures]] $stem]
            set tolerance [largest [lmap pair $pairs {
                lassign $pair sim pred
                expr {abs($sim - $pred) / max(0.03 * $pred, 2e-3)}
            }]]
            set error [largest [lmap pair $pairs {
                lassign $pair sim pred
                expr {abs($sim - $pred) * 1e3}
            }]]
            return [list vout_err_tol $tolerance vout_err_mv $error]
        }
    }
}

set usage "usage: tclsh benches/proof.tcl [join [dict keys $blocks] |]"
if {![llength $argv]} {
    puts stderr "proof: no block given; $usage"
    exit 1
}
if {[llength $argv] > 1 || ![dict exists $blocks [lindex $argv 0]]} {
    puts stderr "proof: '[join $argv]' is not a block; $usage"
    exit 1
}
set block [lindex $argv 0]

# Nothing reaches stdout unless every figure is known.
if {[catch {proof $block} result]} {
    set corner ""
    if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} {
        set corner " at $env(SIGNOFF_CORNER)"
    }
    puts stderr "${block}_proof$corner: $result"
    exit 1
}
dict for {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
