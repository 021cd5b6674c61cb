# Charge per clock cycle of the converter switches, read back from a switch table

package require Tcl 8.6
package provide multat::switch_table 0.1

namespace eval switch_table {
    variable columns {device w_um l_um temp_c v_v q_fc}
}

proc switch_table::fail {message} {
    return -code error -errorcode {MULTAT TABLE} $message
}

proc switch_table::path {folder corner} {
    return [file join $folder switch_$corner.tsv]
}

# Table model: device -> temperature -> {voltages charges}, both rising in V
proc switch_table::load {path} {
    variable columns
    set table [table::read $path]
    if {[dict get $table columns] ne $columns} {
        fail "$path: columns '[dict get $table columns]', expected '$columns'"
    }
    set points {}
    foreach row [dict get $table rows] {
        lassign $row device - - temp v q
        dict lappend points $device [list $temp $v $q]
    }
    set devices {}
    dict for {device rows} $points {
        set by_temp {}
        foreach row [lsort -real -index 0 [lsort -real -index 1 $rows]] {
            lassign $row temp v q
            dict lappend by_temp $temp $v $q
        }
        dict for {temp pairs} $by_temp {
            set volts {}
            set charges {}
            foreach {v q} $pairs {
                if {[llength $volts] && $v <= [lindex $volts end]} {
                    fail "$path: $device at $temp C lists $v V twice"
                }
                lappend volts $v
                lappend charges $q
            }
            dict set devices $device $temp [list $volts $charges]
        }
    }
    return [dict create path $path devices $devices]
}

# Charge in C that one switch cycle draws at node voltage v, linear in V and
# in temperature between the table's points
proc switch_table::charge {table device temp v {reach 0.0}} {
    set path [dict get $table path]
    if {![dict exists $table devices $device]} {
        fail "$path: no $device switch"
    }
    set by_temp [dict get $table devices $device]
    set temps [lsort -real [dict keys $by_temp]]
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        fail "$path: $device at $temp C is outside the table ([lindex $temps 0] to [lindex $temps end] C)"
    }
    set high [lsearch -sorted -real -bisect $temps $temp]
    set low [expr {max($high, 0)}]
    set high [expr {min($low + 1, [llength $temps] - 1)}]
    set t0 [lindex $temps $low]
    set t1 [lindex $temps $high]
    set weight [expr {$t1 == $t0 ? 0.0 : double($temp - $t0) / ($t1 - $t0)}]

    set sum 0.0
    foreach grid [list $t0 $t1] share [list [expr {1 - $weight}] $weight] {
        if {$share == 0} {
            continue
        }
        lassign [dict get $by_temp $grid] volts charges
        if {$v < [lindex $volts 0] - $reach - 1e-9 || $v > [lindex $volts end] + $reach + 1e-9} {
            fail "$path: $v V is outside what the $device switch passes at $grid C ([lindex $volts 0] to [lindex $volts end] V)"
        }
        set index [lsearch -sorted -real -bisect $volts $v]
        set index [expr {min(max($index, 0), max([llength $volts] - 2, 0))}]
        if {[llength $volts] == 1} {
            set q [lindex $charges 0]
        } else {
            set v0 [lindex $volts $index]
            set v1 [lindex $volts [expr {$index + 1}]]
            set q0 [lindex $charges $index]
            set q1 [lindex $charges [expr {$index + 1}]]
            set q [expr {$q0 + ($q1 - $q0) * double($v - $v0) / ($v1 - $v0)}]
        }
        set sum [expr {$sum + $share * $q}]
    }
    return [expr {$sum * 1e-15}]
}
