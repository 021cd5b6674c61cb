# Shared setup of the tool tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
foreach part {spec table ngspice device_table switch extract solve converter delay size mismatch map} {
    source [file join $root tool $part.tcl]
}
source [file join $root tests tool feedback.tcl]

# Raw spec dicts, edited per test and checked with spec::check
proc base_spec {{name spec/tsense.spec}} {
    set channel [open [file join $::root $name]]
    set text [read $channel]
    close $channel
    return [spec::parse $text]
}

proc edited {changes {removals {}}} {
    set spec [base_spec]
    foreach {path value} $changes {
        dict set spec {*}$path $value
    }
    foreach path $removals {
        dict unset spec {*}$path
    }
    return $spec
}

# "ok" or the error message of spec::check
proc verdict {spec} {
    if {[catch {spec::check $spec} message]} {
        return $message
    }
    return ok
}

proc scratch {name} {
    set folder [file join $::root build extract test $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Message of a failing script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A cell of a sizes dict as an ngspice subcircuit, n units as n instances
proc render_cell {sizes cell ports} {
    set models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
        nvt sky130_fd_pr__nfet_05v0_nvt
        xhigh_po sky130_fd_pr__res_xhigh_po
        mim sky130_fd_pr__cap_mim_m3_1
    }
    set lines [list ".subckt $cell $ports"]
    dict for {name size} [dict get $sizes $cell] {
        lassign $size type w l units nets
        if {$type eq "xhigh_po"} {
            set length [expr {$units * $l + ($units - 1) * $solve::bend_um}]
            lappend lines "X$name $nets [dict get $models $type] w=$w l=$length"
            continue
        }
        for {set index 1} {$index <= $units} {incr index} {
            lappend lines "X${name}_$index $nets [dict get $models $type] w=$w l=$l"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]
}
