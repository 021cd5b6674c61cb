# Feedback points: table prediction against a fresh ngspice operating point

namespace eval feedback {
    # {temperature vsb ic source_rise}
    variable points {
        {-10  0    0.002 0}
        {12.5 0.45 0.02  0}
        {20   0.6  0.05  0.03}
    }
}

proc feedback::within {predicted simulated tolerance} {
    expr {abs($predicted / $simulated - 1) <= $tolerance}
}

# Returns a list of {temp vsb vgs rise predicted} for one table
proc feedback::predictions {table} {
    variable points
    set result {}
    foreach point $points {
        lassign $point temp vsb ic rise
        set vgs [device_table::gate $table $temp $vsb $ic]
        if {$rise == 0} {
            set predicted [device_table::current $table $temp $vsb $vgs]
        } else {
            set predicted [device_table::raised $table $temp $vsb $vgs $rise]
        }
        lappend result [list $temp $vsb $vgs $rise $predicted]
    }
    return $result
}

# predictions: length -> list from feedback::predictions. Every length has
# its own gate and drain source and shares the source, so one run covers all.
# The drain sits at the reference Vds unless drain gives another.
proc feedback::deck {spec device corner library predictions {drain ""}} {
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set process [dict get $spec corners $corner process]
    set w [dict get $spec unit $device w_um]
    if {$drain eq ""} {
        set drain [lindex [dict get $spec extract vds_v] 0]
    }
    set vds [expr {$sign * $drain}]
    set text "* multat feedback: $device units at corner $corner\n.lib $library $process\n"
    dict for {length -} $predictions {
        set tag [device_table::tag $length]
        append text "xm_$tag d_$tag g_$tag s 0 [dict get $extract::models $device] w=$w l=$length\n"
        append text "vds_$tag d_$tag s $vds\nvg_$tag g_$tag 0 0\n"
    }
    append text "vs s 0 0\n.control\nset numdgt=12\n"
    append text {echo multat num_threads = $num_threads} \n

    set lengths [dict keys $predictions]
    set count [llength [dict get $predictions [lindex $lengths 0]]]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex [dict get $predictions [lindex $lengths 0]] $index] temp vsb - rise
        append text "option temp=$temp\necho multat temp = $temp\n"
        append text "alter vs dc=[expr {$sign * ($vsb + $rise)}]\n"
        foreach length $lengths {
            set vgs [lindex [dict get $predictions $length] $index 2]
            append text "alter vg_[device_table::tag $length] dc=[expr {$sign * ($vsb + $vgs)}]\n"
        }
        append text "op\n"
        foreach length $lengths {
            append text "print i(vds_[device_table::tag $length])\n"
        }
        append text "echo multat done = $temp\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Points at vsb 0 and other drain-source voltages: {temperature ic}
namespace eval feedback {
    variable drain_points {
        {-10  0.002}
        {12.5 0.02}
        {20   0.05}
    }
}

# Returns a list of {temp vgs predicted} at drain for one unit. tables is the
# list {vds table ...} of device_table::drain_tables. At a table's own Vds the
# gate voltage is that table's, elsewhere the reference's moved by the drain
# shift; the current is IC times the ispec of the table the voltage came from.
proc feedback::drain_predictions {tables drain} {
    variable drain_points
    set result {}
    foreach point $drain_points {
        lassign $point temp ic
        set own [lsearch -exact -real [lmap {vds -} $tables {set vds}] $drain]
        if {$own >= 0} {
            set table [lindex $tables [expr {2 * $own + 1}]]
            set vgs [device_table::gate $table $temp 0 $ic]
        } else {
            set table [lindex $tables 1]
            set vgs [expr {[device_table::gate $table $temp 0 $ic] +
                           [device_table::drain_shift $tables $temp $ic $drain]}]
        }
        set ispec [lindex [device_table::at $table $temp 0] 0 5]
        lappend result [list $temp $vgs [expr {$ic * $ispec}]]
    }
    return $result
}

# Gate-source voltage miss that a current ratio stands for, in V
proc feedback::gate_miss {predicted simulated eta temp} {
    expr {$eta * [device_table::thermal_voltage $temp] * log($simulated / $predicted)}
}

# predictions: length -> drain -> list from feedback::drain_predictions. Every
# length and drain has its own instance, gate and drain source, so one run of
# a device and corner covers them all.
proc feedback::drain_deck {spec device corner library predictions} {
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set process [dict get $spec corners $corner process]
    set w [dict get $spec unit $device w_um]
    set text "* multat feedback: $device units at further drain voltages, corner $corner\n.lib $library $process\n"
    set names {}
    dict for {length by_drain} $predictions {
        dict for {drain -} $by_drain {
            set name [device_table::tag $length]_[device_table::vds_tag $drain]
            append text "xm_$name d_$name g_$name 0 0 [dict get $extract::models $device] w=$w l=$length\n"
            append text "vds_$name d_$name 0 [expr {$sign * $drain}]\nvg_$name g_$name 0 0\n"
            lappend names $name [list $length $drain]
        }
    }
    append text ".control\nset numdgt=12\n"
    append text {echo multat num_threads = $num_threads} \n
    set first [lindex [dict values [lindex [dict values $predictions] 0]] 0]
    foreach point $first index [lsearch -all $first *] {
        set temp [lindex $point 0]
        append text "option temp=$temp\necho multat temp = $temp\n"
        foreach {name key} $names {
            set vgs [lindex [dict get $predictions {*}$key] $index 1]
            append text "alter vg_$name dc=[expr {$sign * $vgs}]\n"
        }
        append text "op\n"
        foreach {name -} $names {
            append text "print i(vds_$name)\n"
        }
        append text "echo multat done = $temp\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}
