# Weak-inversion device model read back from an extracted table

package require Tcl 8.6
package provide multat::device_table 0.1

namespace eval device_table {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable columns {temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v}
}

proc device_table::fail {message} {
    return -code error -errorcode {MULTAT TABLE} $message
}

proc device_table::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

# Length in um as it appears in table and instance names, p for the point
# (0.5 gives l0p5)
proc device_table::tag {length} {
    if {![string is double -strict $length] || $length <= 0} {
        fail "length '$length' is not a positive number"
    }
    set name [string map {. p} [format %.6g $length]]
    if {![regexp {^[0-9p]+$} $name]} {
        fail "length $length cannot name a table"
    }
    return l$name
}

# Drain-source voltage in V as it appears in table and file names (1.5
# gives vds1p5)
proc device_table::vds_tag {vds} {
    if {![string is double -strict $vds] || $vds <= 0} {
        fail "drain-source voltage '$vds' is not a positive number"
    }
    set name [string map {. p} [format %.6g $vds]]
    if {![regexp {^[0-9p]+$} $name]} {
        fail "drain-source voltage $vds cannot name a table"
    }
    return vds$name
}

# Table of one unit length at one corner (nfet_l0p5_tt.tsv), or at a further
# drain-source voltage (nfet_l0p5_vds1p5_tt.tsv)
proc device_table::path {folder device length corner {vds ""}} {
    if {$vds eq ""} {
        return [file join $folder ${device}_[tag $length]_$corner.tsv]
    }
    return [file join $folder ${device}_[tag $length]_[vds_tag $vds]_$corner.tsv]
}

proc device_table::load {path} {
    variable columns
    set table [table::read $path]
    if {[dict get $table columns] ne $columns} {
        fail "$path: columns '[dict get $table columns]', expected '$columns'"
    }
    return [from_rows $path [dict get $table rows]]
}

# The same model from rows in the table's column order, before any table is
# written; path only names them in messages
proc device_table::from_rows {path rows} {
    set points {}
    set temps {}
    set vsbs {}
    set ics {}
    foreach row $rows {
        lassign $row temp vsb ic
        dict lappend points [list $temp $vsb] $row
        lappend temps $temp
        lappend vsbs $vsb
        lappend ics $ic
    }
    if {![llength $rows]} {
        fail "$path: no rows"
    }
    set temps [lsort -real -unique $temps]
    set vsbs [lsort -real -unique $vsbs]
    set ics [lsort -real -unique $ics]
    foreach temp $temps {
        foreach vsb $vsbs {
            if {![dict exists $points [list $temp $vsb]] ||
                [llength [dict get $points [list $temp $vsb]]] != [llength $ics]} {
                fail "$path: the grid misses rows at $temp C, vsb $vsb V"
            }
        }
    }
    return [dict create path $path temps $temps vsbs $vsbs ics $ics points $points]
}

# Lower grid index and weight of x on a rising grid
proc device_table::bracket {grid x what} {
    if {$x < [lindex $grid 0] - 1e-9 || $x > [lindex $grid end] + 1e-9} {
        fail "$what $x is outside the table ([lindex $grid 0] to [lindex $grid end])"
    }
    if {[llength $grid] == 1} {
        return {0 0.0}
    }
    set low [lsearch -sorted -real -bisect $grid $x]
    set low [expr {min(max($low, 0), [llength $grid] - 2)}]
    set x0 [lindex $grid $low]
    set x1 [lindex $grid [expr {$low + 1}]]
    return [list $low [expr {double($x - $x0) / ($x1 - $x0)}]]
}

# Points {ic id vgs eta m ispec vth} at any temperature and source-bulk
# voltage inside the grid, bilinear in temperature and vsb (currents in log)
proc device_table::at {table temp vsb} {
    lassign [bracket [dict get $table temps] $temp temperature] ti tw
    lassign [bracket [dict get $table vsbs] $vsb "source-bulk voltage"] vi vw
    set temps [dict get $table temps]
    set vsbs [dict get $table vsbs]
    set corners {}
    foreach {dt weight_t} [list 0 [expr {1 - $tw}] 1 $tw] {
        foreach {dv weight_v} [list 0 [expr {1 - $vw}] 1 $vw] {
            set weight [expr {$weight_t * $weight_v}]
            if {$weight == 0} {
                continue
            }
            set key [list [lindex $temps [expr {$ti + $dt}]] [lindex $vsbs [expr {$vi + $dv}]]]
            lappend corners $weight [dict get $table points $key]
        }
    }
    set result {}
    set count [llength [dict get $table ics]]
    for {set index 0} {$index < $count} {incr index} {
        set sums {0 0 0 0 0 0}
        set ic ""
        foreach {weight rows} $corners {
            lassign [lindex $rows $index] - - ic id vgs eta m ispec vth
            set values [list [expr {log($id)}] $vgs $eta $m [expr {log($ispec)}] $vth]
            set next {}
            foreach sum $sums value $values {
                lappend next [expr {$sum + $weight * $value}]
            }
            set sums $next
        }
        lassign $sums log_id vgs eta m log_ispec vth
        lappend result [list $ic [expr {exp($log_id)}] $vgs $eta $m [expr {exp($log_ispec)}] $vth]
    }
    return $result
}

proc device_table::nearest {points vgs} {
    set best ""
    foreach point $points {
        set distance [expr {abs([lindex $point 2] - $vgs)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $point]
        }
    }
    return [lindex $best 1]
}

# Drain current at a gate-source voltage (magnitude), from the point nearest in Vgs
proc device_table::current {table temp vsb vgs} {
    lassign [nearest [at $table $temp $vsb] $vgs] ic id gate eta
    return [expr {$id * exp(($vgs - $gate) / ($eta * [thermal_voltage $temp]))}]
}

# Current after the source rises by step at fixed gate and bulk
proc device_table::raised {table temp vsb vgs step} {
    lassign [nearest [at $table $temp $vsb] $vgs] - - - - m
    set base [current $table $temp $vsb $vgs]
    return [expr {$base * exp(-$step / ($m * [thermal_voltage $temp]))}]
}

# Gate-source voltage at an inversion coefficient, linear in ln IC between
# the table's coefficients
proc device_table::gate {table temp vsb ic} {
    set points [at $table $temp $vsb]
    set logs {}
    foreach value [dict get $table ics] {
        lappend logs [expr {log($value)}]
    }
    lassign [bracket $logs [expr {log($ic)}] "ln IC"] low weight
    set first [lindex $points $low]
    set second [lindex $points [expr {min($low + 1, [llength $points] - 1)}]]
    return [expr {(1 - $weight) * [lindex $first 2] + $weight * [lindex $second 2]}]
}

# Gate-source voltage at a drain current, linear in ln IC inside the table.
# Past the table's end rows the weak-inversion line of the end row carries
# it, but no further than a factor of two in current.
proc device_table::gate_at {table temp vsb id} {
    set points [at $table $temp $vsb]
    set ics [dict get $table ics]
    set ispec [lindex $points 0 5]
    set ic [expr {$id / $ispec}]
    set lowest [lindex $ics 0]
    set highest [lindex $ics end]
    if {$ic >= $lowest && $ic <= $highest} {
        return [gate $table $temp $vsb $ic]
    }
    if {$ic < $lowest / 2.0 || $ic > 2.0 * $highest} {
        fail "[dict get $table path]: [format %.4g $id] A is IC [format %.3g $ic] at $temp C, more than a factor of two outside the table ($lowest to $highest)"
    }
    set end [lindex $points [expr {$ic < $lowest ? 0 : "end"}]]
    lassign $end - id_end vgs eta
    return [expr {$vgs + $eta * [thermal_voltage $temp] * log($id / $id_end)}]
}

# Tables of one unit at the spec's drain-source voltages, the reference
# first: a list {vds table vds table ...}
proc device_table::drain_tables {folder device length corner voltages} {
    set tables {}
    foreach vds $voltages index [lsearch -all $voltages *] {
        if {$index == 0} {
            set path [path $folder $device $length $corner]
        } else {
            set path [path $folder $device $length $corner $vds]
        }
        lappend tables $vds [load $path]
    }
    return $tables
}

# Change of the gate-source voltage at vsb 0 when the drain moves from the
# reference Vds to vds, for the current of IC ic at the reference: negative
# above the reference. Piecewise linear in Vds between the tables and
# carried on along the end segments outside them.
proc device_table::drain_shift {tables temp ic vds} {
    return [along [drain_line $tables $temp $ic] $vds]
}

# The drain-source voltages of the tables and the shift at each, for the
# current of IC ic at the reference
proc device_table::drain_line {tables temp ic} {
    if {[llength $tables] < 4} {
        fail "a drain shift needs tables at two drain-source voltages or more"
    }
    set reference [lindex $tables 1]
    set id [expr {$ic * [lindex [at $reference $temp 0] 0 5]}]
    set base [gate $reference $temp 0 $ic]
    set voltages {}
    set shifts {}
    foreach {drain table} $tables {
        if {[llength $voltages] && $drain <= [lindex $voltages end]} {
            fail "drain-source voltages of the tables must rise, $drain follows [lindex $voltages end]"
        }
        lappend voltages $drain
        lappend shifts [expr {[gate_at $table $temp 0 $id] - $base}]
    }
    return [list $voltages $shifts]
}

# A drain line at vds, straight between its points and along the end
# segments outside them
proc device_table::along {line vds} {
    lassign $line voltages shifts
    set index [lsearch -sorted -real -bisect $voltages $vds]
    set index [expr {min(max($index, 0), [llength $voltages] - 2)}]
    set v0 [lindex $voltages $index]
    set v1 [lindex $voltages [expr {$index + 1}]]
    set s0 [lindex $shifts $index]
    set s1 [lindex $shifts [expr {$index + 1}]]
    return [expr {$s0 + ($s1 - $s0) * double($vds - $v0) / ($v1 - $v0)}]
}
