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

proc feedback::deck {spec device corner library predictions} {
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set process [dict get $spec corners $corner process]
    set w [dict get $spec unit $device w_um]
    set l [dict get $spec unit $device l_um]
    set vds [expr {$sign * [dict get $spec extract vds_v]}]
    set text "* multat feedback: $device at corner $corner\n.lib $library $process\n"
    append text "xm d g s 0 [dict get $extract::models $device] w=$w l=$l\n"
    append text "vs s 0 0\nvds d s $vds\nvg g 0 0\n.control\nset numdgt=12\n"
    append text {echo multat num_threads = $num_threads} \n
    foreach prediction $predictions {
        lassign $prediction temp vsb vgs rise
        set source [expr {$sign * ($vsb + $rise)}]
        set gate [expr {$sign * ($vsb + $vgs)}]
        append text "option temp=$temp\necho multat temp = $temp\nalter vs dc=$source\n"
        append text "alter vg dc=$gate\nop\nprint i(vds)\necho multat done = $temp\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}
