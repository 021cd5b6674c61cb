# multat solver: bias, PTAT and CTAT chains and the 2-T element from the extracted tables

package require Tcl 8.6
package provide multat::solve 0.1

namespace eval solve {
    # source march of a raised device (V)
    variable march_step 0.002
    variable bias_tolerance 1e-7
    variable bias_iterations 60

    # unit width of the tables, and the length each serpentine bend adds (um)
    variable unit_w 5.0
    variable bend_um 0.53

    # loaded tables and cached points, keyed by file
    variable tables {}
    variable points {}
    variable floors {}

    # drain-source voltages of the tables, the reference first (V), and the
    # loaded drain shift tables
    variable drain_voltages {0.5 1.5}
    variable vds_reference 0.5
    variable drains {}
    variable shifts {}

    # passes of the node voltages that set each device's drain shift, and
    # the change of the output that ends them (V)
    variable drain_passes 8
    variable drain_tolerance 1e-5
}

proc solve::fail {message} {
    return -code error -errorcode {MULTAT SOLVE} $message
}

proc solve::thermal_voltage {temp} {
    return [device_table::thermal_voltage $temp]
}

# Tables

# options: tables folder, corner name; type nfet, pfet or xhigh_po; vds
# names a drain shift table
proc solve::table {folder type l corner {vds ""}} {
    variable tables
    if {$type eq "xhigh_po"} {
        set path [file join $folder xhigh_po_$corner.tsv]
    } elseif {$vds ne ""} {
        set path [device_table::path $folder $type $l $corner $vds]
    } else {
        set path [device_table::path $folder $type $l $corner]
    }
    if {![dict exists $tables $path]} {
        if {$type eq "xhigh_po"} {
            if {![file exists $path]} {
                fail "no xhigh_po table for corner $corner ($path); run multat extract"
            }
            set table [table::read $path]
            set loaded [dict create path $path \
                temps [table::column $table temp_c] \
                rsh [table::column $table rsh_ohm] \
                head [table::column $table r_end_ohm] \
                card_tc1 [lindex [table::column $table card_tc1] 0] \
                card_tc2 [lindex [table::column $table card_tc2] 0]]
        } else {
            if {![file exists $path]} {
                fail "no $type table for L $l um at corner $corner ($path); run multat extract with that length"
            }
            set loaded [device_table::load $path]
        }
        dict set tables $path $loaded
    }
    return [dict get $tables $path]
}

proc solve::forget {} {
    variable tables {}
    variable points {}
    variable floors {}
    variable drains {}
    variable shifts {}
}

# the spec's drain-source voltages of the tables
proc solve::voltages {spec} {
    variable drain_voltages
    variable vds_reference
    set drain_voltages [dict get $spec extract vds_v]
    set vds_reference [lindex $drain_voltages 0]
}

# Points of a table at a temperature and source-bulk voltage, cached on a
# 0.1 mV grid of vsb
proc solve::points {table temp vsb} {
    variable points
    set vsb [expr {round($vsb * 1e4) / 1e4}]
    set key [list [dict get $table path] $temp $vsb]
    if {![dict exists $points $key]} {
        if {$vsb < 0} {
            fail "source-bulk voltage [format %.3f $vsb] V is negative in [dict get $table path]"
        }
        dict set points $key [device_table::at $table $temp $vsb]
    }
    return [dict get $points $key]
}

# {vgs eta m ispec ic} of units at a drain current. Inside the table's IC
# grid: linear in ln IC. Below it: the weak-inversion law with eta of the
# lowest point. Above it: the same from the highest point.
proc solve::operating {table temp vsb current units} {
    if {$current <= 0} {
        fail "drain current [format %.3g $current] A is not positive at $temp C"
    }
    if {$units <= 0} {
        fail "unit count $units is not positive"
    }
    set rows [points $table $temp $vsb]
    set ispec [lindex $rows 0 5]
    set ic [expr {$current / ($units * $ispec)}]
    set vt [thermal_voltage $temp]
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {$ic <= [lindex $first 0]} {
        lassign $first ic0 - vgs0 eta m
        return [list [expr {$vgs0 + $eta * $vt * log($ic / $ic0)}] $eta $m $ispec $ic]
    }
    if {$ic >= [lindex $last 0]} {
        lassign $last ic0 - vgs0 eta m
        return [list [expr {$vgs0 + $eta * $vt * log($ic / $ic0)}] $eta $m $ispec $ic]
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set high [lindex $rows $index]
        if {$ic <= [lindex $high 0]} {
            set low [lindex $rows [expr {$index - 1}]]
            set weight [expr {log($ic / [lindex $low 0]) / log([lindex $high 0] / [lindex $low 0])}]
            set result {}
            foreach column {2 3 4} {
                lappend result [expr {(1 - $weight) * [lindex $low $column] + $weight * [lindex $high $column]}]
            }
            return [concat $result $ispec $ic]
        }
    }
}

# Change of the gate-source voltage at vsb 0 when the drain moves from the
# tables' drain-source voltage to vds, at an inversion coefficient held to
# the tables' grid; negative above the reference
proc solve::drain_shift {folder type l corner temp ic vds} {
    variable drains
    variable drain_voltages
    set key [list $folder $type $l $corner $drain_voltages]
    if {![dict exists $drains $key]} {
        dict set drains $key [device_table::drain_tables $folder $type $l $corner $drain_voltages]
    }
    set tables [dict get $drains $key]
    set ics [dict get [lindex $tables 1] ics]
    set ic [expr {min(max($ic, [lindex $ics 0]), [lindex $ics end])}]
    # the line through the tables at one temperature and IC (to four
    # figures) is kept, so that iterations on a device reuse it
    set line_key [list $key $temp [format %.4g $ic]]
    if {![dict exists $drains $line_key]} {
        dict set drains $line_key [device_table::drain_line $tables $temp $ic]
    }
    return [device_table::along [dict get $drains $line_key] $vds]
}

# Current of a device at drain-source voltage vds against the same device
# at vds_reference, gate and source held: the drain shift over eta VT
proc solve::drain_factor {folder type l corner temp ic vds vds_reference eta} {
    variable shifts
    set key [list $folder $type $l $corner $temp [format %.3g $ic] [format %.4f $vds] [format %.4f $vds_reference]]
    if {![dict exists $shifts $key]} {
        set shift [expr {[drain_shift $folder $type $l $corner $temp $ic $vds] - \
            [drain_shift $folder $type $l $corner $temp $ic $vds_reference]}]
        dict set shifts $key $shift
    }
    return [expr {exp(-[dict get $shifts $key] / ($eta * [thermal_voltage $temp]))}]
}

# dVgs/dVds at vds, over 50 mV either side
proc solve::drain_slope {folder type l corner temp ic vds} {
    set high [drain_shift $folder $type $l $corner $temp $ic [expr {$vds + 0.05}]]
    set low [drain_shift $folder $type $l $corner $temp $ic [expr {$vds - 0.05}]]
    return [expr {($high - $low) / 0.1}]
}

proc solve::gate {table temp vsb current units} {
    return [lindex [operating $table $temp $vsb $current $units] 0]
}

# eq. 2 with body effect. A device at gate and bulk fixed carries start
# with its source at vsb; its source rises until the current has fallen to
# target. Each step lowers ln I by dV / (m VT), m being the source-referred
# slope at that source potential and current.
proc solve::rise {table temp vsb start units target} {
    variable march_step
    if {$target > $start} {
        fail "the raised device would need more current ([format %.3g $target] A) than at the lower source ([format %.3g $start] A)"
    }
    set vt [thermal_voltage $temp]
    set wanted [expr {log($start / $target)}]
    set fallen 0.0
    set step $march_step
    set v $vsb
    set current $start
    while {$fallen < $wanted} {
        # the current half a step on, with a round m of 1.5, only picks the
        # point of the table where m is read
        set middle [expr {$current * exp(-0.5 * $step / (1.5 * $vt))}]
        set m [lindex [operating $table $temp [expr {$v + 0.5 * $step}] $middle $units] 2]
        set drop [expr {$step / ($m * $vt)}]
        if {$fallen + $drop >= $wanted} {
            return [expr {$v - $vsb + $step * ($wanted - $fallen) / $drop}]
        }
        set fallen [expr {$fallen + $drop}]
        set current [expr {$current * exp(-$drop)}]
        set v [expr {$v + $step}]
        if {$v - $vsb > 2.0} {
            fail "the raised source passes 2 V above the lower one"
        }
    }
    return 0.0
}

proc solve::resistance {table temp w l} {
    set temps [dict get $table temps]
    lassign [device_table::bracket $temps $temp temperature] index weight
    set next [expr {min($index + 1, [llength $temps] - 1)}]
    foreach name {rsh head} {
        set values [dict get $table $name]
        set $name [expr {(1 - $weight) * [lindex $values $index] + $weight * [lindex $values $next]}]
    }
    return [expr {$rsh * $l / $w + $head}]
}

# Devices of a cell

# {type w l units nets} of a device, and its units scaled to the table's width
proc solve::device {sizes cell name} {
    if {![dict exists $sizes $cell $name]} {
        fail "$cell has no device $name"
    }
    return [dict get $sizes $cell $name]
}

proc solve::effective {size} {
    variable unit_w
    lassign $size type w l units
    return [expr {$units * $w / $unit_w}]
}

# names of a chain's stage devices: A and B of each stage, feeds, loads
proc solve::chain_names {kind stages} {
    set names {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        if {$kind eq "ptat"} {
            set a MP[expr {2 * $stage - 1}]
            set b MP[expr {2 * $stage}]
            set feed MPS$stage
            set load [expr {$stage > 1 ? "MN[expr {2 * $stages + $stage - 1}]" : ""}]
        } else {
            set a MC[expr {2 * $stage - 1}]
            set b MC[expr {2 * $stage}]
            set feed MCS$stage
            set load [expr {$stage > 1 ? "MCL$stage" : ""}]
        }
        lappend names [list $a $b $feed $load]
    }
    return $names
}

proc solve::stage_count {sizes cell} {
    set prefix [expr {$cell eq "tsense_ptat" ? "MP" : "MC"}]
    set count 0
    foreach name [dict keys [dict get $sizes $cell]] {
        if {[regexp "^$prefix\\d+\$" $name]} {
            incr count
        }
    }
    if {$count == 0 || $count % 2} {
        fail "$cell holds $count ${prefix}n devices, two per stage are needed"
    }
    return [expr {$count / 2}]
}

# Circuits

# Current source: MbN2 carries i0 through Rb; MbP1 mirrors it into the
# stack MbN1/MbN3. vr is the rise of MbN2's source over MbN1's.
# Each device carries the drain shift of its drain-source voltage against
# the mirror diode it copies; the voltages come from the pass before.
proc solve::bias {sizes folder corner temp vdd} {
    variable drain_passes
    variable drain_tolerance
    set previous {}
    set result ""
    for {set pass 0} {$pass < $drain_passes} {incr pass} {
        set next [bias_pass $sizes $folder $corner $temp $vdd $previous]
        if {$result ne "" && abs([dict get $next vr] - [dict get $result vr]) < $drain_tolerance &&
            abs([dict get $next vc] - [dict get $result vc]) < $drain_tolerance} {
            return $next
        }
        set result $next
        set previous [dict create vbn [dict get $next vbn] vbp [dict get $next vbp] \
            vr [dict get $next vr] vc [dict get $next vc]]
    }
    return $result
}

proc solve::bias_pass {sizes folder corner temp vdd previous} {
    variable bias_tolerance
    variable bias_iterations
    set cell tsense_bias
    foreach name {MbP1 MbP2 MbN1 MbN2 MbN3 MS2 Rb} {
        set $name [device $sizes $cell $name]
    }
    set nfet [table $folder nfet [lindex $MbN1 2] $corner]
    set pfet [table $folder pfet [lindex $MbP2 2] $corner]
    set stack [table $folder nfet [lindex $MbN3 2] $corner]
    lassign $Rb - rw rl segments
    set length [expr {$segments * $rl + ($segments - 1) * $::solve::bend_um}]
    set r [resistance [table $folder xhigh_po "" $corner] $temp $rw $length]

    set n1 [effective $MbN1]
    set n2 [effective $MbN2]
    set n3 [effective $MbN3]
    set p1 [effective $MbP1]
    set p2 [effective $MbP2]

    # drain factors of MbP1 against the diode MbP2 and of MbN2 against MbN1
    set mirror_factor 1.0
    set nfet_factor 1.0
    if {[dict size $previous]} {
        dict with previous {}
        lassign [operating $pfet $temp 0.0 [expr {$vr / $r}] $p2] - eta_p - - ic_p
        set mirror_factor [drain_factor $folder pfet [lindex $MbP2 2] $corner $temp $ic_p \
            [expr {$vdd - $vc}] [expr {$vdd - $vbp}] $eta_p]
        lassign [operating $nfet $temp 0.0 [expr {$vr / $r}] $n1] - eta_n - - ic_n
        set nfet_factor [drain_factor $folder nfet [lindex $MbN1 2] $corner $temp $ic_n \
            [expr {$vbp - $vr}] $vbn $eta_n]
    }
    set mirror [expr {$p1 / $p2 * $mirror_factor}]

    set i0 1e-9
    for {set k 0} {$k < $bias_iterations} {incr k} {
        set istack [expr {$i0 * $mirror}]
        set vr [rise $nfet $temp 0.0 [expr {$istack * $n2 / $n1 * $nfet_factor}] $n2 $i0]
        set next [expr {$vr / $r}]
        if {abs($next - $i0) < $bias_tolerance * $i0} {
            set i0 $next
            break
        }
        set i0 $next
    }
    if {$k == $bias_iterations} {
        fail "the current source does not converge at $corner $temp C"
    }
    set istack [expr {$i0 * $mirror}]
    set vr [rise $nfet $temp 0.0 [expr {$istack * $n2 / $n1 * $nfet_factor}] $n2 $i0]

    set vbn [gate $nfet $temp 0.0 $istack $n1]
    set vc [expr {$vbn + [gate $stack $temp $vbn $istack $n3]}]
    set vsg [gate $pfet $temp 0.0 $i0 $p2]
    set vbp [expr {$vdd - $vsg}]

    # once the sense stack is up, MS2 passes only a small share of what MS3
    # sinks, so that x stays at VSS: release is that share
    set sense [device $sizes $cell MS2]
    set sense_table [table $folder pfet [lindex $sense 2] $corner]
    lassign [sense_node $sizes $folder $corner $temp $vdd [expr {$i0 / $p2}] [lindex $MbP2 2]] vs sense_current
    set leak [expr {[effective $sense] * [device_table::current $sense_table $temp 0.0 [expr {$vdd - $vs}]]}]
    set MS3 [device $sizes $cell MS3]
    set release [expr {$leak / ([effective $MS3] * $istack / $n1)}]

    set devices [dict create \
        MbP1 [list [expr {$vdd - $vc}] [lindex [operating $pfet $temp 0.0 $istack $p1] 4]] \
        MbP2 [list $vsg [lindex [operating $pfet $temp 0.0 $i0 $p2] 4]] \
        MbN1 [list $vbn [lindex [operating $nfet $temp 0.0 $istack $n1] 4]] \
        MbN3 [list [expr {$vc - $vbn}] [lindex [operating $stack $temp $vbn $istack $n3] 4]] \
        MbN2 [list [expr {$vbp - $vr}] [lindex [operating $nfet $temp $vr $i0 $n2] 4]]]
    return [dict create i0 $i0 istack $istack r $r vr $vr vbn $vbn vbp $vbp vc $vc vs $vs sense $sense_current release $release \
        nunit [expr {$istack / $n1}] punit [expr {$i0 / $p2}] \
        nl [lindex $MbN1 2] pl [lindex $MbP2 2] devices $devices]
}

# The start-up's sense node vs: the feed MS5 over MS6 on vbp, both of one
# unit length, drives the diode stack MS7 onwards from vs down to VSS. Two
# units in series carry about half of one, and one unit at MbP2's gate
# voltage carries punit times their specific currents' ratio. Each diode
# sits on the one below it; once the stack would pass VDD the feed leaves
# saturation and vs stays at VDD. Returns vs and the feed's current.
proc solve::sense_node {sizes folder corner temp vdd punit reference_l} {
    set cell tsense_bias
    set feeds {}
    foreach name {MS5 MS6} {
        lappend feeds [device $sizes $cell $name]
    }
    lassign [lindex $feeds 0] - - l
    if {[lindex $feeds 1 2] != $l} {
        fail "$cell: MS5 and MS6 differ in length, the sense feed is one series pair of one unit length"
    }
    set feed_table [table $folder pfet $l $corner]
    set reference_table [table $folder pfet $reference_l $corner]
    set ratio [expr {[lindex [points $feed_table $temp 0.0] 0 5] / [lindex [points $reference_table $temp 0.0] 0 5]}]
    set current [expr {0.5 * [effective [lindex $feeds 0]] * $punit * $ratio}]

    set stack {}
    for {set index 7} {[dict exists $sizes $cell MS$index]} {incr index} {
        lappend stack [dict get $sizes $cell MS$index]
    }
    if {![llength $stack]} {
        fail "$cell: no sense diode MS7"
    }
    # above the tables' source-bulk range a diode is taken at the range's
    # top, which only understates its gate voltage and so vs
    set height 0.0
    foreach size [lreverse $stack] {
        lassign $size type w l
        set table [table $folder nfet $l $corner]
        set vsb [expr {min($height, [lindex [dict get $table vsbs] end])}]
        set height [expr {$height + [gate $table $temp $vsb $current [effective $size]]}]
        if {$height >= $vdd} {
            return [list $vdd $current]
        }
    }
    return [list $height $current]
}

# Current of a feed or load of units on a bias line, with its drain shift
# against the line's diode once a pass has given its drain voltage
proc solve::mirror_current {folder corner temp previous line name size unit} {
    set current [expr {[effective $size] * $unit}]
    if {![dict exists $previous $name]} {
        return $current
    }
    lassign $size type w l
    set table [table $folder $type $l $corner]
    lassign [operating $table $temp 0.0 $current [effective $size]] - eta - - ic
    return [expr {$current * [drain_factor $folder $type $l $corner $temp $ic \
        [lindex [dict get $previous $name] 0] [dict get $line $type] $eta]}]
}

# Currents of A and B in a stage; feeds ends with 0 for the stage after the last
proc solve::stage_currents {feeds loads index} {
    if {$index == 0} {
        return [list [expr {[lindex $feeds 0] + [lindex $feeds 1]}] [lindex $feeds 0]]
    }
    return [list [lindex $feeds $index] \
        [expr {[lindex $loads $index] - [lindex $feeds [expr {$index + 1}]]}]]
}

# A chain of eq. 4 (ptat, nfet, from VSS) or eq. 5 (ctat, pfet, from VDD).
# Depths are taken from the chain's own rail. Stage 1: A sinks the feeds of
# stages 1 and 2, B is the diode on feed 1. Stage i > 1: A is the diode on
# feed i, B the follower whose source node carries load i less feed i + 1.
# PTAT bulks sit at VSS; every CTAT stage has its own well on A's source.
# Each device's drain shift is taken at its drain-source voltage of the
# pass before, against its stage partner or its bias line's diode, until
# the output settles.
proc solve::chain {sizes folder corner temp vdd bias kind} {
    variable drain_passes
    variable drain_tolerance
    set previous {}
    set result ""
    for {set pass 0} {$pass < $drain_passes} {incr pass} {
        set next [chain_pass $sizes $folder $corner $temp $vdd $bias $kind $previous]
        if {$result ne "" && abs([dict get $next output] - [dict get $result output]) < $drain_tolerance} {
            return $next
        }
        set result $next
        set previous [dict get $next devices]
    }
    return $result
}

proc solve::chain_pass {sizes folder corner temp vdd bias kind previous} {
    set cell [expr {$kind eq "ptat" ? "tsense_ptat" : "tsense_ctat"}]
    set type [expr {$kind eq "ptat" ? "nfet" : "pfet"}]
    set stages [stage_count $sizes $cell]
    set names [chain_names $kind $stages]

    # feed and load unit currents come from the bias lines, whose diodes sit
    # at vbn and at VDD less vbp
    set feed_unit [expr {$kind eq "ptat" ? [dict get $bias punit] : [dict get $bias nunit]}]
    set load_unit [expr {$kind eq "ptat" ? [dict get $bias nunit] : [dict get $bias punit]}]
    set feed_type [expr {$kind eq "ptat" ? "pfet" : "nfet"}]
    set load_type $type
    set line [dict create nfet [dict get $bias vbn] pfet [expr {$vdd - [dict get $bias vbp]}]]

    set feeds {}
    set loads {}
    foreach stage $names {
        lassign $stage a b feed load
        lappend feeds [expr {[mirror_current $folder $corner $temp $previous $line $feed \
            [device $sizes $cell $feed] $feed_unit]}]
        lappend loads [expr {$load eq "" ? 0.0 : [mirror_current $folder $corner $temp $previous $line $load \
            [device $sizes $cell $load] $load_unit]}]
    }
    lappend feeds 0.0

    set depth 0.0
    set nodes {}
    set devices {}
    set stage_drops {}
    set currents {}
    for {set index 0} {$index < $stages} {incr index} {
        lassign [lindex $names $index] a b feed load
        set size_a [device $sizes $cell $a]
        set size_b [device $sizes $cell $b]
        set core [table $folder $type [lindex $size_a 2] $corner]
        set core_b [table $folder $type [lindex $size_b 2] $corner]
        set units_a [effective $size_a]
        set units_b [effective $size_b]
        lassign [stage_currents $feeds $loads $index] current_a current_b
        lappend currents [list $current_a $current_b]
        if {$current_b <= 0} {
            fail "$cell: $load carries [format %.3g [lindex $loads $index]] A, not more than the [format %.3g [lindex $feeds [expr {$index + 1}]]] A that the next stage takes, so $b has no current at $corner $temp C"
        }
        set vsb [expr {$kind eq "ptat" ? $depth : 0.0}]
        set factor 1.0
        if {[dict exists $previous $a] && [dict exists $previous $b]} {
            lassign [operating $core $temp $vsb $current_a $units_a] - eta - - ic
            set factor [drain_factor $folder $type [lindex $size_b 2] $corner $temp $ic \
                [lindex [dict get $previous $b] 0] [lindex [dict get $previous $a] 0] $eta]
        }
        set drop [rise $core_b $temp $vsb [expr {$current_a * $units_b / $units_a * $factor}] $units_b $current_b]
        set gate_depth [expr {$depth + [gate $core $temp $vsb $current_a $units_a]}]
        set next [expr {$depth + $drop}]
        lappend stage_drops $drop

        set op_a [operating $core $temp $vsb $current_a $units_a]
        set op_b [operating $core_b $temp [expr {$vsb + $drop}] $current_b $units_b]
        if {$index == 0} {
            dict set devices $a [list $next [lindex $op_a 4]]
            dict set devices $b [list [expr {$gate_depth - $next}] [lindex $op_b 4]]
        } else {
            dict set devices $a [list [expr {$gate_depth - $depth}] [lindex $op_a 4]]
            dict set devices $b [list [expr {$vdd - $next}] [lindex $op_b 4]]
        }

        # feed from the far rail into the gate; load from the node to the rail
        set feed_size [device $sizes $cell $feed]
        set feed_table [table $folder $feed_type [lindex $feed_size 2] $corner]
        set feed_op [operating $feed_table $temp 0.0 [lindex $feeds $index] [effective $feed_size]]
        dict set devices $feed [list [expr {$vdd - $gate_depth}] [lindex $feed_op 4]]
        if {$load ne ""} {
            set load_size [device $sizes $cell $load]
            set load_table [table $folder $load_type [lindex $load_size 2] $corner]
            set load_op [operating $load_table $temp 0.0 [lindex $loads $index] [effective $load_size]]
            dict set devices $load [list $next [lindex $load_op 4]]
        }
        lappend nodes [list $gate_depth $next]
        set depth $next
    }
    set output [expr {$kind eq "ptat" ? $depth : $vdd - $depth}]
    set current [expr {[::tcl::mathop::+ {*}$feeds] + [::tcl::mathop::+ {*}$loads]}]
    return [dict create output $output depth $depth drops $stage_drops nodes $nodes \
        devices $devices current $current currents $currents]
}

# Same-type 2-T element: M1 (gate on VSS, source on the output) over the
# diode M2, both on the same current. M1 at M2's source would carry S1/S2
# times M2's current less its gate step of vout; the rise of its source
# from there must equal vout (eq. 5 of the 2-T reference with body effect).
proc solve::sense2t {sizes folder corner temp vdd} {
    set cell tsense_2t
    set m1 [device $sizes $cell M1]
    set m2 [device $sizes $cell M2]
    lassign $m1 type - l
    set table [table $folder $type $l $corner]
    set s1 [effective $m1]
    set s2 [effective $m2]
    if {$s1 <= $s2} {
        fail "$cell: M1 ($s1 units) must be wider than M2 ($s2 units) for a positive output"
    }
    set vt [thermal_voltage $temp]

    # M1: gate on VSS, source on the output, so it sees the body effect; M2:
    # a diode whose drain sits at the output, well under the tables' Vds,
    # so its weak-inversion current carries 1 - exp(-Vds / VT)
    set low 0.0
    set high 0.6
    for {set k 0} {$k < 40} {incr k} {
        set vout [expr {0.5 * ($low + $high)}]
        lassign [sense2t_currents $folder $table $type $l $corner $temp $vdd $vout $s1 $s2] i1 i2
        if {$i1 > $i2} {
            set low $vout
        } else {
            set high $vout
        }
    }
    set vout [expr {0.5 * ($low + $high)}]
    lassign [sense2t_currents $folder $table $type $l $corner $temp $vdd $vout $s1 $s2] i1 i2
    set current [expr {sqrt($i1 * $i2)}]
    set devices [dict create \
        M1 [list [expr {$vdd - $vout}] [lindex [operating $table $temp $vout $current $s1] 4]] \
        M2 [list $vout [lindex [operating $table $temp 0.0 $current $s2] 4]]]
    return [dict create output $vout current $current floor [floor $folder $type $l $corner $temp] devices $devices]
}

# currents of M1 and M2 of the 2-T element at an output voltage
proc solve::sense2t_currents {folder table type l corner temp vdd vout s1 s2} {
    variable vds_reference
    set vt [thermal_voltage $temp]
    set i1 [current_at $table $temp $vout [expr {-$vout}] $s1]
    set ic [expr {$i1 / ($s1 * [lindex [points $table $temp $vout] 0 5])}]
    set shift [expr {[drain_shift $folder $type $l $corner $temp $ic [expr {$vdd - $vout}]] - \
        [drain_shift $folder $type $l $corner $temp $ic $vds_reference]}]
    set i1 [current_at $table $temp $vout [expr {-$vout - $shift}] $s1]
    set i2 [expr {[current_at $table $temp 0.0 $vout $s2] * (1.0 - exp(-$vout / $vt))}]
    return [list $i1 $i2]
}

# Drain current of units at a gate-source voltage and source-bulk voltage,
# the inverse of operating
proc solve::current_at {table temp vsb vgs units} {
    set rows [points $table $temp $vsb]
    lassign [lindex $rows 0] ic0 - vgs0 eta
    set vt [thermal_voltage $temp]
    set current [expr {$units * [lindex $rows 0 5] * $ic0 * exp(($vgs - $vgs0) / ($eta * $vt))}]
    for {set pass 0} {$pass < 60} {incr pass} {
        lassign [operating $table $temp $vsb $current $units] gate eta
        set step [expr {($vgs - $gate) / ($eta * $vt)}]
        set current [expr {$current * exp(max(-5.0, min(5.0, $step)))}]
        if {abs($vgs - $gate) < 1e-9} {
            return $current
        }
    }
    fail "no drain current reaches Vgs [format %.4f $vgs] V at vsb [format %.4f $vsb] V and $temp C in [dict get $table path]"
}

# The model's floor: the least drain current of one unit over the
# extractor's gate sweep, at vsb 0 and the tables' Vds, gmin included
proc solve::floor {folder type l corner temp} {
    variable floors
    set path [file join $folder floor_$corner.tsv]
    if {![dict exists $floors $path]} {
        if {![file exists $path]} {
            fail "no floor table for corner $corner ($path); run multat extract"
        }
        set table [table::read $path]
        set loaded {}
        foreach device [table::column $table device] length [table::column $table l_um] \
            at [table::column $table temp_c] value [table::column $table floor_a] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path: floor '$value' of $device L $length um at $at C is not a positive current"
            }
            dict lappend loaded [list $device [format %g $length]] $at $value
        }
        dict set floors $path $loaded
    }
    set key [list $type [format %g $l]]
    if {![dict exists $floors $path $key]} {
        fail "$path: no floor of $type L $l um"
    }
    set points [lsort -real -stride 2 -index 0 [dict get $floors $path $key]]
    if {$temp < [lindex $points 0] || $temp > [lindex $points end-1]} {
        fail "$path: $temp C is outside the floor's temperatures [lindex $points 0] to [lindex $points end-1] C"
    }
    for {set index 2} {$index < [llength $points]} {incr index 2} {
        lassign [lrange $points [expr {$index - 2}] [expr {$index + 1}]] t0 f0 t1 f1
        if {$temp <= $t1} {
            return [expr {exp(log($f0) + (log($f1) - log($f0)) * ($temp - $t0) / ($t1 - $t0))}]
        }
    }
    return [lindex $points 1]
}

# Drain current of units at a gate-source voltage, source on the bulk, from
# the weak-inversion law below the table's lowest IC
proc solve::device_current {table temp vgs units} {
    lassign [lindex [points $table $temp 0.0] 0] - id0 vgs0 eta
    set vt [thermal_voltage $temp]
    return [expr {$units * $id0 * exp(($vgs - $vgs0) / ($eta * $vt))}]
}
