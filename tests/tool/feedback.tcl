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
