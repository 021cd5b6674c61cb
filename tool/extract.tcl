# multat extract: device, resistor, buffer and capacitance tables from ngspice

package require Tcl 8.6
package require math::linearalgebra
package provide multat::extract 0.1

namespace eval extract {
    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
        xhigh_po sky130_fd_pr__res_xhigh_po_0p35
        mim sky130_fd_pr__cap_mim_m3_1
    }
    variable resistor_width_um 0.35
    variable resistor_volts 0.1
    variable resistor_tnom 25.0
    variable res_sections {nominal tt high hh low ll}
    variable rescap_sections {
        {nominal nominal} tt {high high} hh {low low} ll {high low} hl {low high} lh
    }

    # MIM squares (um), at most the kit's 30 um side
    variable mim_sides {5 10 20 30}

    # small-signal readings of capacitance
    variable ac_frequency 1e3
    variable ac_temp 27
    variable gate_ic 0.01

    # gate sweep, source step for m, and the slope step for eta (V)
    variable gate_stop 2.0
    variable gate_step 0.005
    variable source_step 0.01
    variable slope_step 0.01
    variable buffer_step 0.001

    # gmin leakage sits near 1 pA, so weaker currents are not used
    variable current_floor 1e-11

    # gm/Id at IC = 1 is 2 / (1 + sqrt 5) of its weak-inversion value
    variable knee_ratio [expr {2.0 / (1.0 + sqrt(5.0))}]
    variable ic_threshold 0.01

    variable eta_band {1.2 3.0}
    variable buffer_band {0.2 0.8}
    variable starved_band {0.1 0.9}
    variable fit_tolerance 1e-3
    variable mim_area_band {1.5 2.5}
    variable mim_perimeter_band {0.0 0.5}
    variable mim_fit_tolerance 0.01
    variable gate_area_band {0.5 4.0}

    variable fet_columns {temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v}
    variable resistor_columns {temp_c rsh_ohm r_end_ohm rsh_fit_ohm rsh25_ohm tc1 tc2 card_tc1 card_tc2}
    variable buffer_columns {temp_c vm_v vm_n_v vm_p_v}
    variable gate_columns {device w_um l_um vgs_v cgg_ff cgg_off_ff}
}

proc extract::fail {message} {
    return -code error -errorcode {MULTAT EXTRACT} $message
}

proc extract::thermal_voltage {temp_c} {
    return [device_table::thermal_voltage $temp_c]
}

# Numerics

proc extract::indices {items} {
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        lappend result $index
    }
    return $result
}

proc extract::slopes {xs ys} {
    set count [llength $xs]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set low [expr {max(0, $index - 1)}]
        set high [expr {min($count - 1, $index + 1)}]
        lappend result [expr {double([lindex $ys $high] - [lindex $ys $low]) /
                              ([lindex $xs $high] - [lindex $xs $low])}]
    }
    return $result
}

# First maximum of the usable values met walking down from the last one; the
# lower index wins a tie. The kit's nfet at 2 um and longer shows gm/Id rising
# again at the low-current end of the sweep, so we take the maximum next to
# moderate inversion and not the greatest one.
proc extract::weak_peak {values usable} {
    set best -1
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {![lindex $usable $index]} {
            if {$best >= 0} {
                break
            }
            continue
        }
        if {$best >= 0 && [lindex $values $index] < [lindex $values $best]} {
            break
        }
        set best $index
    }
    return $best
}

# x where ys first reaches level at or after start, interpolated linearly;
# direction is rising or falling. Returns "" when it never does.
proc extract::crossing {xs ys level start direction} {
    set count [llength $ys]
    for {set index [expr {max($start, 1)}]} {$index < $count} {incr index} {
        set before [lindex $ys [expr {$index - 1}]]
        set after [lindex $ys $index]
        if {$direction eq "rising"} {
            set hit [expr {$before < $level && $after >= $level}]
        } else {
            set hit [expr {$before > $level && $after <= $level}]
        }
        if {$hit} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set x1 [lindex $xs $index]
            return [expr {$x0 + double($x1 - $x0) * ($level - $before) / ($after - $before)}]
        }
    }
    return ""
}

proc extract::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail "$x is outside the sweep [lindex $xs 0] to [lindex $xs end]"
    }
    set high [lsearch -sorted -real -bisect $xs $x]
    set high [expr {min(max($high + 1, 1), $count - 1)}]
    set low [expr {$high - 1}]
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + double($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc extract::logs {currents} {
    variable current_floor
    set result {}
    foreach current $currents {
        lappend result [expr {$current > $current_floor ? log($current) : log($current_floor)}]
    }
    return $result
}

# One temperature and source-bulk voltage. gate holds |Vgs|; low, center
# and high are drain currents with the source at vsb - step, vsb, vsb + step.
# Returns one row per inversion coefficient in the order of fet_columns.
proc extract::fet_point {gate low center high temp_c vsb ics} {
    variable current_floor
    variable knee_ratio
    variable ic_threshold
    variable source_step
    variable slope_step

    set vt [thermal_voltage $temp_c]
    set log_center [logs $center]
    set log_low [logs $low]
    set log_high [logs $high]

    set gm_id {}
    set usable {}
    foreach slope [slopes $gate $log_center] current $center {
        lappend gm_id [expr {$slope * $vt}]
        lappend usable [expr {$current > $current_floor}]
    }
    set peak [weak_peak $gm_id $usable]
    if {$peak < 0} {
        fail "no drain current above $current_floor A in the gate sweep"
    }
    set weak [lindex $gm_id $peak]
    if {$weak <= 0} {
        fail "drain current does not rise with the gate"
    }
    set ratio {}
    foreach value $gm_id {
        lappend ratio [expr {$value / $weak}]
    }
    set knee [crossing $log_center $ratio $knee_ratio $peak falling]
    if {$knee eq ""} {
        fail "gm/Id never falls to [format %.3f $knee_ratio] of its peak, so the gate sweep misses moderate inversion"
    }
    set ispec [expr {exp($knee)}]

    set points {}
    foreach ic [concat $ic_threshold $ics] {
        set level [expr {log($ic * $ispec)}]
        if {$ic * $ispec <= $current_floor} {
            fail "IC $ic is [format %.3g [expr {$ic * $ispec}]] A, under the $current_floor A floor"
        }
        set vgs [crossing $gate $log_center $level 0 rising]
        if {$vgs eq ""} {
            fail "drain current never reaches IC $ic"
        }
        set slope [expr {([interpolate $gate $log_center [expr {$vgs + $slope_step}]] -
                          [interpolate $gate $log_center [expr {$vgs - $slope_step}]]) /
                         (2 * $slope_step)}]
        if {$slope <= 0} {
            fail "ln Id does not rise with the gate at IC $ic"
        }
        set eta [expr {1.0 / ($vt * $slope)}]

        # fixed gate and bulk: the lower source sees Vgs + step, the higher Vgs - step
        set drop [expr {[interpolate $gate $log_low [expr {$vgs + $source_step}]] -
                        [interpolate $gate $log_high [expr {$vgs - $source_step}]]}]
        if {$drop <= 0} {
            fail "drain current does not fall as the source rises at IC $ic"
        }
        set m [expr {2 * $source_step / ($vt * $drop)}]
        lappend points [list $ic $vgs $eta $m]
    }

    lassign [lindex $points 0] - vgs_threshold eta_threshold
    set vth [expr {$vgs_threshold + $eta_threshold * $vt * log(1.0 / $ic_threshold)}]
    set rows {}
    foreach point [lrange $points 1 end] {
        lassign $point ic vgs eta m
        lappend rows [list $temp_c $vsb $ic [expr {$ic * $ispec}] $vgs $eta $m $ispec $vth]
    }
    return $rows
}

# Unique falling crossing of a transfer curve through a level
proc extract::falling_crossing {vin values what} {
    set changes 0
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {($previous > 0) != ($value > 0)} {
            incr changes
        }
        set previous $value
    }
    if {$changes != 1 || [lindex $values 0] <= 0} {
        fail "the output crosses $what $changes times, a falling inverter crosses once"
    }
    return [crossing $vin $values 0.0 0 falling]
}

# Inverter threshold, where vout = vin
proc extract::switching_point {vin vout} {
    set difference {}
    foreach in $vin out $vout {
        lappend difference [expr {$out - $in}]
    }
    return [falling_crossing $vin $difference "the input"]
}

# Starved stage threshold, where vout falls through half the supply
proc extract::trip_point {vin vout supply} {
    set difference {}
    foreach out $vout {
        lappend difference [expr {$out - $supply / 2.0}]
    }
    return [falling_crossing $vin $difference "half the supply"]
}

# Least-squares fit of value = r0 (1 + tc1 x + tc2 x^2), x = temp - tnom
proc extract::fit_tc {temps values tnom} {
    if {[llength $temps] < 3} {
        fail "a tc1 and tc2 fit needs three temperatures or more"
    }
    set matrix {}
    foreach temp $temps {
        set x [expr {($temp - $tnom) / 100.0}]
        lappend matrix [list 1.0 $x [expr {$x * $x}]]
    }
    set transposed [math::linearalgebra::transpose $matrix]
    set normal [math::linearalgebra::matmul $transposed $matrix]
    set right [math::linearalgebra::matmul $transposed $values]
    lassign [math::linearalgebra::solveGauss $normal $right] r0 a1 a2
    return [list $r0 [expr {$a1 / $r0 / 100.0}] [expr {$a2 / $r0 / 10000.0}]]
}

proc extract::resistor_rows {temps short long lengths card} {
    variable resistor_width_um
    variable resistor_volts
    variable resistor_tnom
    lassign $lengths length_short length_long

    set sheets {}
    set ends {}
    foreach temp $temps current_short $short current_long $long {
        if {$current_short <= 0 || $current_long <= 0} {
            fail "no current through the resistors at $temp C"
        }
        set r_short [expr {$resistor_volts / $current_short}]
        set r_long [expr {$resistor_volts / $current_long}]
        set per_um [expr {($r_long - $r_short) / ($length_long - $length_short)}]
        lappend sheets [expr {$per_um * $resistor_width_um}]
        lappend ends [expr {$r_short - $per_um * $length_short}]
    }
    lassign [fit_tc $temps $sheets $resistor_tnom] r0 tc1 tc2
    set rows {}
    foreach temp $temps sheet $sheets end $ends {
        set x [expr {$temp - $resistor_tnom}]
        set fitted [expr {$r0 * (1 + $tc1 * $x + $tc2 * $x * $x)}]
        lappend rows [list $temp $sheet $end $fitted $r0 $tc1 $tc2 \
            [dict get $card tc1] [dict get $card tc2]]
    }
    return $rows
}

# The body's model card as ngspice lists it after expansion; the body itself
# is a B-source, so these coefficients are stated but never applied
proc extract::card {text instance} {
    variable resistor_tnom
    set pattern "^\\s*\\d+ : \\.model $instance\\.x0:resbody r (.*)\$"
    if {![regexp -line $pattern $text - values]} {
        fail "the listing shows no model card of the body of $instance"
    }
    regsub -all {\s*=\s*} [string trim $values] = values
    set card {}
    foreach word [split $values] {
        if {[regexp {^([a-z0-9]+)=(.*)$} $word - name value]} {
            dict set card $name $value
        }
    }
    foreach name {tc1 tc2 tnom} {
        if {![dict exists $card $name]} {
            fail "the body's model card of $instance states no $name"
        }
        if {![string is double -strict [dict get $card $name]]} {
            fail "the body's model card of $instance: $name '[dict get $card $name]' is not a number"
        }
    }
    if {abs([dict get $card tnom] - $resistor_tnom) > 1e-9} {
        fail "the body's model card of $instance: tnom [dict get $card tnom] C, the fit uses $resistor_tnom C"
    }
    return $card
}

# Capacitance in fF from the imaginary part of the current through the
# source that drives it with 1 V at ac_frequency
proc extract::capacitance {current} {
    variable ac_frequency
    return [expr {-$current / (2 * acos(-1) * $ac_frequency) * 1e15}]
}

# Area and perimeter terms of C = area a^2 + perimeter 4a over squares of
# side a. We fit the relative misses, so the small squares count as much as
# the large ones.
proc extract::mim_fit {sides caps} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    foreach side $sides cap $caps {
        if {$cap <= 0} {
            fail "the $side um square measures [format %.4g $cap] fF, not a positive capacitance"
        }
        set x1 [expr {double($side) * $side / $cap}]
        set x2 [expr {4.0 * $side / $cap}]
        set s11 [expr {$s11 + $x1 * $x1}]
        set s12 [expr {$s12 + $x1 * $x2}]
        set s22 [expr {$s22 + $x2 * $x2}]
        set r1 [expr {$r1 + $x1}]
        set r2 [expr {$r2 + $x2}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {[llength [lsort -real -unique $sides]] < 2 || $determinant <= 1e-9 * $s11 * $s22} {
        fail "an area and perimeter fit needs squares of two sides or more"
    }
    return [list [expr {($r1 * $s22 - $r2 * $s12) / $determinant}] \
        [expr {($s11 * $r2 - $s12 * $r1) / $determinant}]]
}

# Relative misses of the fit, fitted over measured less one
proc extract::mim_misses {sides caps area perimeter} {
    set misses {}
    foreach side $sides cap $caps {
        lappend misses [expr {($area * $side * $side + $perimeter * 4 * $side) / $cap - 1}]
    }
    return $misses
}

# {area perimeter cap... worst miss in percent}
proc extract::mim_row {sides caps} {
    lassign [mim_fit $sides $caps] area perimeter
    set worst 0.0
    foreach miss [mim_misses $sides $caps $area $perimeter] {
        set worst [expr {max($worst, abs($miss))}]
    }
    return [list $area $perimeter {*}$caps [expr {100 * $worst}]]
}

proc extract::mim_columns {} {
    variable mim_sides
    return [list area_ff_um2 perimeter_ff_um {*}[lmap side $mim_sides {format c%s_ff $side}] fit_miss_pct]
}

# Physics checks

# Corners ranked by device speed: a slower corner must show a higher threshold
proc extract::speed {device process} {
    set table {
        nfet {ss 0 sf 0 tt 1 ff 2 fs 2}
        pfet {ss 0 fs 0 tt 1 ff 2 sf 2}
    }
    return [dict get $table $device $process]
}

proc extract::thresholds {rows} {
    set result {}
    foreach row $rows {
        lassign $row temp vsb - - - - - - vth
        dict set result [list $temp $vsb] $vth
    }
    return $result
}

# results: corner -> rows of one length; processes: corner -> process;
# label names the device in messages
proc extract::check_fets {device results processes {label ""}} {
    variable eta_band
    lassign $eta_band eta_low eta_high
    if {$label eq ""} {
        set label $device
    }

    dict for {corner rows} $results {
        foreach row $rows {
            lassign $row temp vsb ic - - eta m
            set where "$label $corner at $temp C, vsb $vsb V, IC $ic"
            if {$eta < $eta_low || $eta > $eta_high} {
                fail "$where: eta [format %.3f $eta] outside $eta_low to $eta_high"
            }
            if {$m < 1.0 || $m > $eta} {
                fail "$where: m [format %.3f $m] outside 1 to eta [format %.3f $eta]"
            }
        }

        set previous {}
        dict for {key vth} [thresholds $rows] {
            lassign $key temp vsb
            if {[dict exists $previous $vsb]} {
                lassign [dict get $previous $vsb] last_temp last_vth
                if {$vth >= $last_vth} {
                    fail "$label $corner at $temp C, vsb $vsb V: threshold [format %.4f $vth] V does not fall from [format %.4f $last_vth] V at $last_temp C"
                }
            }
            dict set previous $vsb [list $temp $vth]
        }
    }

    foreach slow [dict keys $results] {
        foreach fast [dict keys $results] {
            set rank_slow [speed $device [dict get $processes $slow]]
            set rank_fast [speed $device [dict get $processes $fast]]
            if {$rank_slow >= $rank_fast} {
                continue
            }
            set fast_vth [thresholds [dict get $results $fast]]
            dict for {key vth} [thresholds [dict get $results $slow]] {
                if {![dict exists $fast_vth $key]} {
                    continue
                }
                set other [dict get $fast_vth $key]
                if {$vth <= $other} {
                    lassign $key temp vsb
                    fail "$label at $temp C, vsb $vsb V: threshold at $slow ([format %.4f $vth] V) is not above $fast ([format %.4f $other] V)"
                }
            }
        }
    }
}

# results: length -> corner -> rows. A longer unit must carry a lower specific
# current at the same corner, temperature, vsb and IC.
proc extract::check_lengths {device results} {
    set lengths [lsort -real [dict keys $results]]
    foreach short $lengths {
        foreach long $lengths {
            if {$long <= $short} {
                continue
            }
            dict for {corner rows} [dict get $results $long] {
                if {![dict exists $results $short $corner]} {
                    continue
                }
                set reference {}
                foreach row [dict get $results $short $corner] {
                    lassign $row temp vsb ic - - - - ispec
                    dict set reference [list $temp $vsb $ic] $ispec
                }
                foreach row $rows {
                    lassign $row temp vsb ic - - - - ispec
                    set key [list $temp $vsb $ic]
                    if {![dict exists $reference $key]} {
                        continue
                    }
                    set other [dict get $reference $key]
                    if {$ispec >= $other} {
                        fail "$device $corner at $temp C, vsb $vsb V, IC $ic: ispec [format %.4g $ispec] A at L $long um is not below [format %.4g $other] A at L $short um"
                    }
                }
            }
        }
    }
}

# results: corner -> rows; levels: corner -> res level
proc extract::check_resistors {results levels} {
    variable fit_tolerance
    set rank {low 0 nominal 1 high 2}
    dict for {corner rows} $results {
        foreach row $rows {
            lassign $row temp sheet - fitted
            if {$sheet <= 0} {
                fail "xhigh_po $corner at $temp C: sheet resistance $sheet is not positive"
            }
            if {abs($fitted / $sheet - 1) > $fit_tolerance} {
                fail "xhigh_po $corner at $temp C: the tc1, tc2 fit misses by [format %.2g [expr {100 * ($fitted / $sheet - 1)}]] percent"
            }
        }
    }
    foreach high [dict keys $results] {
        foreach low [dict keys $results] {
            if {[dict get $rank [dict get $levels $high]] <= [dict get $rank [dict get $levels $low]]} {
                continue
            }
            foreach row_high [dict get $results $high] row_low [dict get $results $low] {
                lassign $row_high temp sheet_high
                lassign $row_low - sheet_low
                if {$sheet_high <= $sheet_low} {
                    fail "xhigh_po at $temp C: sheet resistance at $high ([format %.1f $sheet_high]) is not above $low ([format %.1f $sheet_low])"
                }
            }
        }
    }
}

# results: corner -> one MIM row; levels: corner -> cap level
proc extract::check_mims {results levels} {
    variable mim_sides
    variable mim_area_band
    variable mim_perimeter_band
    variable mim_fit_tolerance
    set rank {low 0 nominal 1 high 2}
    lassign $mim_area_band area_low area_high
    lassign $mim_perimeter_band perimeter_low perimeter_high

    dict for {corner rows} $results {
        foreach row $rows {
            set caps [lrange $row 2 end-1]
            lassign $row area perimeter
            if {$area < $area_low || $area > $area_high} {
                fail "mim $corner: area term [format %.4f $area] fF/um2 outside $area_low to $area_high"
            }
            if {$perimeter < $perimeter_low || $perimeter > $perimeter_high} {
                fail "mim $corner: perimeter term [format %.4f $perimeter] fF/um outside $perimeter_low to $perimeter_high"
            }
            foreach side $mim_sides cap $caps {
                if {$cap <= 0} {
                    fail "mim $corner: the $side um square measures [format %.4g $cap] fF, not a positive capacitance"
                }
            }
            foreach side $mim_sides miss [mim_misses $mim_sides $caps $area $perimeter] {
                if {abs($miss) > $mim_fit_tolerance} {
                    fail "mim $corner: the area and perimeter fit misses the $side um square by [format %.2g [expr {100 * $miss}]] percent"
                }
            }
        }
    }

    foreach high [dict keys $results] {
        foreach low [dict keys $results] {
            if {[dict get $rank [dict get $levels $high]] <= [dict get $rank [dict get $levels $low]]} {
                continue
            }
            set row_high [lindex [dict get $results $high] 0]
            set row_low [lindex [dict get $results $low] 0]
            set area_high [lindex $row_high 0]
            set area_low [lindex $row_low 0]
            if {$area_high <= $area_low} {
                fail "mim: area term at $high ([format %.4f $area_high] fF/um2) is not above $low ([format %.4f $area_low] fF/um2)"
            }
            foreach side $mim_sides cap_high [lrange $row_high 2 end-1] cap_low [lrange $row_low 2 end-1] {
                if {$cap_high <= $cap_low} {
                    fail "mim: the $side um square at $high ([format %.2f $cap_high] fF) is not above $low ([format %.2f $cap_low] fF)"
                }
            }
        }
    }
}

# results: corner -> rows {device w l vgs cgg cgg_off}. Every reading must
# lie in the band of capacitance per drawn gate area and grow with L.
proc extract::check_gates {results} {
    variable gate_area_band
    lassign $gate_area_band low high
    dict for {corner rows} $results {
        foreach row $rows {
            lassign $row device w length - on off
            foreach name {cgg cgg_off} value [list $on $off] {
                set density [expr {double($value) / ($w * $length)}]
                if {$density < $low || $density > $high} {
                    fail "gate $device $corner: $name at L $length um is [format %.3f $density] fF/um2 of gate, outside $low to $high"
                }
            }
        }
        foreach short $rows {
            foreach long $rows {
                lassign $short device - length_short - on_short off_short
                lassign $long other - length_long - on_long off_long
                if {$device ne $other || $length_long <= $length_short} {
                    continue
                }
                foreach name {cgg cgg_off} value_short [list $on_short $off_short] value_long [list $on_long $off_long] {
                    if {$value_long <= $value_short} {
                        fail "gate $device $corner: $name [format %.4g $value_long] fF at L $length_long um is not above [format %.4g $value_short] fF at L $length_short um"
                    }
                }
            }
        }
    }
}

# results: corner -> rows {temp vm vm_n vm_p}; processes: corner -> process.
# A starved stage switches where its input device carries the starving
# current, so vm_n follows the nfet gate voltage (falls with temperature, higher
# at a slower nfet) and vm_p follows the supply less the pfet's.
proc extract::check_buffers {results supply processes} {
    variable buffer_band
    variable starved_band
    dict for {corner rows} $results {
        set previous {}
        foreach row $rows {
            lassign $row temp vm vm_n vm_p
            foreach {name value band} [list "switching threshold" $vm $buffer_band \
                    "nfet-input threshold" $vm_n $starved_band \
                    "pfet-input threshold" $vm_p $starved_band] {
                lassign $band low high
                if {$value < $low * $supply || $value > $high * $supply} {
                    fail "buffer $corner at $temp C: $name [format %.3f $value] V outside $low to $high of the supply"
                }
            }
            if {[llength $previous]} {
                lassign $previous last_temp - last_n last_p
                if {$vm_n >= $last_n} {
                    fail "buffer $corner at $temp C: nfet-input threshold [format %.4f $vm_n] V does not fall from [format %.4f $last_n] V at $last_temp C"
                }
                if {$vm_p <= $last_p} {
                    fail "buffer $corner at $temp C: pfet-input threshold [format %.4f $vm_p] V does not rise from [format %.4f $last_p] V at $last_temp C"
                }
            }
            set previous $row
        }
    }

    foreach slow [dict keys $results] {
        foreach fast [dict keys $results] {
            foreach {device column sense} {nfet 2 above pfet 3 below} {
                if {[speed $device [dict get $processes $slow]] >= [speed $device [dict get $processes $fast]]} {
                    continue
                }
                set name [expr {$device eq "nfet" ? "nfet-input" : "pfet-input"}]
                foreach row_slow [dict get $results $slow] row_fast [dict get $results $fast] {
                    set temp [lindex $row_slow 0]
                    set value_slow [lindex $row_slow $column]
                    set value_fast [lindex $row_fast $column]
                    if {($sense eq "above" && $value_slow <= $value_fast) ||
                        ($sense eq "below" && $value_slow >= $value_fast)} {
                        fail "buffer at $temp C: $name threshold at $slow ([format %.4f $value_slow] V) is not $sense $fast ([format %.4f $value_fast] V)"
                    }
                }
            }
        }
    }
}

# Decks

proc extract::temperature_file {index} {
    return [format t%02d.dat $index]
}

proc extract::deck_head {title library section} {
    return [join [list "* $title" ".lib $library $section" ""] \n]
}

proc extract::control {body} {
    return [join [list ".control" "set wr_singlescale" "set wr_vecnames" \
        "set appendwrite" "set numdgt=12" {echo multat num_threads = $num_threads} \
        {*}$body "quit" ".endc" ".end" ""] \n]
}

# Drain current vectors of the unit lengths, in the order of the spec
proc extract::drain_vectors {lengths} {
    set result {}
    foreach length $lengths {
        lappend result "i(vds_[device_table::tag $length])"
    }
    return $result
}

# Every unit length sits in one deck with its own drain source, and the gate,
# source and bulk sources are shared, so one sweep measures them all
proc extract::fet_deck {spec device corner library} {
    variable models
    variable gate_stop
    variable gate_step
    variable source_step
    set process [dict get $spec corners $corner process]
    set w [dict get $spec unit $device w_um]
    set lengths [dict get $spec unit $device l_um]
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set vds [expr {$sign * [dict get $spec extract vds_v]}]

    set text [deck_head "multat extract: $device unit devices at corner $corner" $library $process]
    foreach length $lengths {
        set tag [device_table::tag $length]
        append text "xm_$tag d_$tag g s b [dict get $models $device] w=$w l=$length\n"
        append text "vds_$tag d_$tag s $vds\n"
    }
    append text "vb b 0 0\nvs s 0 0\nvgs g s 0\n"

    set body {}
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    foreach temp $temps index [indices $temps] {
        lappend body "option temp=$temp" "echo multat temp = $temp"
        foreach vsb [spec::sweep_points [dict get $spec extract vsb_v]] {
            set from [format %.6g [expr {$sign * ($vsb - $source_step)}]]
            set to [format %.6g [expr {$sign * ($vsb + $source_step)}]]
            set step [format %.6g [expr {$sign * $source_step}]]
            lappend body "dc vgs 0 [expr {$sign * $gate_stop}] [expr {$sign * $gate_step}] vs $from $to $step" \
                "wrdata [temperature_file $index] [join [drain_vectors $lengths]]" "destroy all"
        }
        lappend body "echo multat done = $temp"
    }
    append text [control $body]
    return $text
}

proc extract::resistor_deck {spec corner library} {
    variable models
    variable res_sections
    variable resistor_volts
    set section [dict get $res_sections [dict get $spec corners $corner res]]
    lassign [dict get $spec extract resistor_l_um] short long

    set text [deck_head "multat extract: xhigh_po resistors at corner $corner" $library $section]
    append text "xshort a 0 0 [dict get $models xhigh_po] l=$short\n"
    append text "xlong b 0 0 [dict get $models xhigh_po] l=$long\n"
    append text "vshort a 0 $resistor_volts\nvlong b 0 $resistor_volts\n"

    set body {"listing e"}
    foreach temp [spec::sweep_points [dict get $spec extract temp_c]] {
        lappend body "option temp=$temp" "echo multat temp = $temp" "op" \
            "print i(vshort) i(vlong)" "echo multat done = $temp"
    }
    append text [control $body]
    return $text
}

proc extract::buffer_deck {spec corner library} {
    variable models
    variable buffer_step
    set process [dict get $spec corners $corner process]
    set supply [dict get $spec supply_v]
    set starve [format %.6g [expr {[dict get $spec buffer starve_na] * 1e-9}]]
    set nfet "[dict get $models nfet] w=[dict get $spec buffer nfet w_um] l=[dict get $spec buffer nfet l_um]"
    set pfet "[dict get $models pfet] w=[dict get $spec buffer pfet w_um] l=[dict get $spec buffer pfet l_um]"

    set text [deck_head "multat extract: buffer stages at corner $corner" $library $process]
    append text [join [list \
        "* inverter" \
        "xn out in 0 0 $nfet" \
        "xp out in vdd vdd $pfet" \
        "* nfet input starved by a pfet mirror" \
        "xnin outn in 0 0 $nfet" \
        "xpload outn gp vdd vdd $pfet" \
        "xpdiode gp gp vdd vdd $pfet" \
        "ipstarve gp 0 $starve" \
        "* pfet input starved by an nfet mirror" \
        "xpin outp in vdd vdd $pfet" \
        "xnload outp gn 0 0 $nfet" \
        "xndiode gn gn 0 0 $nfet" \
        "instarve vdd gn $starve" \
        "vdd vdd 0 $supply" \
        "vin in 0 0" ""] \n]

    set body {}
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    foreach temp $temps index [indices $temps] {
        lappend body "option temp=$temp" "echo multat temp = $temp" \
            "dc vin 0 $supply $buffer_step" \
            "wrdata [temperature_file $index] v(out) v(outn) v(outp)" \
            "destroy all" "echo multat done = $temp"
    }
    append text [control $body]
    return $text
}

# Library section of a res and cap level pair
proc extract::rescap_section {res cap} {
    variable rescap_sections
    if {![dict exists $rescap_sections [list $res $cap]]} {
        fail "res $res with cap $cap has no section in the model library, which pairs them only as [join [dict values $rescap_sections] {, }]"
    }
    return [dict get $rescap_sections [list $res $cap]]
}

# Each square is driven by its own source, so one AC point reads them all.
# The capacitor card has no temperature term, so one temperature will do.
proc extract::mim_deck {spec corner library} {
    variable models
    variable mim_sides
    set setting [dict get $spec corners $corner]
    set section [rescap_section [dict get $setting res] [dict get $setting cap]]

    set text [deck_head "multat extract: MIM capacitors at corner $corner" $library $section]
    set vectors {}
    foreach side $mim_sides {
        append text "xmim_$side top_$side 0 [dict get $models mim] w=$side l=$side\n"
        append text "vmim_$side top_$side 0 dc 0 ac 1\n"
        lappend vectors "imag(i(vmim_$side))"
    }
    append text [ac_control $vectors]
    return $text
}

# One AC point at ac_frequency and ac_temp, printing vectors
proc extract::ac_control {vectors} {
    variable ac_frequency
    variable ac_temp
    return [control [list "option temp=$ac_temp" "echo multat temp = $ac_temp" \
        "ac lin 1 $ac_frequency $ac_frequency" "print [join $vectors]" "echo multat done = $ac_temp"]]
}

# Instance and source names of one gate reading (bias or zero)
proc extract::gate_name {reading device length} {
    return ${reading}_${device}_[device_table::tag $length]
}

# biases: device -> length -> gate-source voltage magnitude. Every unit sits
# twice in the deck, once at its bias and once with the gate at 0 V, each
# gate on its own AC source.
proc extract::gate_deck {spec corner library biases} {
    variable models
    set process [dict get $spec corners $corner process]

    set text [deck_head "multat extract: gate capacitance of the unit devices at corner $corner" $library $process]
    set vectors {}
    foreach device {nfet pfet} {
        set sign [expr {$device eq "pfet" ? -1 : 1}]
        set w [dict get $spec unit $device w_um]
        append text "vd_$device d_$device 0 [expr {$sign * [dict get $spec extract vds_v]}]\n"
        foreach length [dict get $spec unit $device l_um] {
            set bias [expr {$sign * [dict get $biases $device $length]}]
            foreach reading {bias zero} gate [list $bias 0] {
                set name [gate_name $reading $device $length]
                append text "x$name d_$device g_$name 0 0 [dict get $models $device] w=$w l=$length\n"
                append text "v$name g_$name 0 dc $gate ac 1\n"
                lappend vectors "imag(i(v$name))"
            }
        }
    }
    append text [ac_control $vectors]
    return $text
}

# Gate-source voltage of every unit at gate_ic, ac_temp and vsb 0, from the
# rows the device runs of the corner gave
proc extract::gate_biases {spec corner results} {
    variable ac_temp
    variable gate_ic
    set biases {}
    foreach device {nfet pfet} {
        foreach length [dict get $spec unit $device l_um] {
            try {
                set table [device_table::from_rows "$device L $length um $corner rows" \
                    [dict get $results $device $corner $length]]
                dict set biases $device $length \
                    [format %.6g [device_table::gate $table $ac_temp 0 $gate_ic]]
            } trap {MULTAT} {message} {
                fail "gate $corner: no bias at IC $gate_ic and $ac_temp C for $device L $length um: $message"
            }
        }
    }
    return $biases
}

# Readers of one finished run; every error names device, corner and temperature

proc extract::read_fet {spec device corner folder} {
    variable gate_stop
    variable gate_step
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set count [expr {round($gate_stop / $gate_step) + 1}]
    set gate {}
    for {set index 0} {$index < $count} {incr index} {
        lappend gate [expr {$index * $gate_step}]
    }
    set vsbs [spec::sweep_points [dict get $spec extract vsb_v]]
    set ics [dict get $spec extract ic]
    set lengths [dict get $spec unit $device l_um]

    set rows {}
    foreach length $lengths {
        dict set rows $length {}
    }
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    foreach temp $temps index [indices $temps] {
        set where "$device $corner at $temp C"
        try {
            set blocks [ngspice::read_blocks [file join $folder [temperature_file $index]] \
                [list v-sweep {*}[drain_vectors $lengths]]]
            if {[llength $blocks] != [llength $vsbs]} {
                fail "[llength $blocks] sweeps for [llength $vsbs] source-bulk voltages"
            }
            foreach block $blocks vsb $vsbs {
                if {[llength $block] != 3 * $count} {
                    fail "vsb $vsb V: [llength $block] points, expected [expr {3 * $count}]"
                }

                # currents: one list per length, each low, center and high source
                set currents [lrepeat [llength $lengths] {{} {} {}}]
                foreach row $block position [indices $block] {
                    set expected [lindex $gate [expr {$position % $count}]]
                    if {abs(abs([lindex $row 0]) - $expected) > 1e-9} {
                        fail "vsb $vsb V: gate [lindex $row 0] V where $expected V was expected"
                    }
                    set part [expr {$position / $count}]
                    foreach current [lrange $row 1 end] column [indices $lengths] {
                        lset currents $column $part end+1 [expr {-$sign * $current}]
                    }
                }

                foreach length $lengths sweeps $currents {
                    lassign $sweeps low center high
                    try {
                        dict lappend rows $length {*}[fet_point $gate $low $center $high $temp $vsb $ics]
                    } trap {MULTAT} {message} {
                        fail "L $length um, vsb $vsb V: $message"
                    }
                }
            }
        } trap {MULTAT} {message} {
            fail "$where: $message"
        }
    }
    return $rows
}

proc extract::read_buffer {spec corner folder} {
    variable buffer_step
    set supply [dict get $spec supply_v]
    set rows {}
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    foreach temp $temps index [indices $temps] {
        try {
            set blocks [ngspice::read_blocks [file join $folder [temperature_file $index]] \
                {v-sweep v(out) v(outn) v(outp)}]
            if {[llength $blocks] != 1} {
                fail "[llength $blocks] sweeps, expected 1"
            }
            set vin {}
            set outputs {{} {} {}}
            foreach row [lindex $blocks 0] {
                lappend vin [lindex $row 0]
                foreach column {0 1 2} {
                    lset outputs $column end+1 [lindex $row [expr {$column + 1}]]
                }
            }
            set expected [expr {round($supply / $buffer_step) + 1}]
            if {[llength $vin] != $expected} {
                fail "[llength $vin] points, expected $expected"
            }
            lassign $outputs out outn outp
            set row [list $temp [switching_point $vin $out]]
            foreach {stage vout} [list "nfet input" $outn "pfet input" $outp] {
                try {
                    lappend row [trip_point $vin $vout $supply]
                } trap {MULTAT} {message} {
                    fail "starved $stage: $message"
                }
            }
            lappend rows $row
        } trap {MULTAT} {message} {
            fail "buffer $corner at $temp C: $message"
        }
    }
    return $rows
}

proc extract::read_resistor {spec corner text} {
    set values [ngspice::read_prints "xhigh_po $corner" $text]
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    set short {}
    set long {}
    foreach temp $temps {
        foreach name {i(vshort) i(vlong)} {
            if {![dict exists $values $temp $name]} {
                fail "xhigh_po $corner at $temp C: ngspice printed no $name"
            }
        }
        lappend short [expr {-[dict get $values $temp i(vshort)]}]
        lappend long [expr {-[dict get $values $temp i(vlong)]}]
    }
    try {
        set card [card $text xlong]
        return [resistor_rows $temps $short $long [dict get $spec extract resistor_l_um] $card]
    } trap {MULTAT} {message} {
        fail "xhigh_po $corner: $message"
    }
}

proc extract::read_mim {corner text} {
    variable mim_sides
    variable ac_temp
    set values [ngspice::read_prints "mim $corner" $text]
    set caps {}
    foreach side $mim_sides {
        set name "imag(i(vmim_$side))"
        if {![dict exists $values $ac_temp $name]} {
            fail "mim $corner at $ac_temp C: ngspice printed no $name"
        }
        lappend caps [capacitance [dict get $values $ac_temp $name]]
    }
    try {
        return [list [mim_row $mim_sides $caps]]
    } trap {MULTAT} {message} {
        fail "mim $corner: $message"
    }
}

proc extract::read_gate {spec corner text biases} {
    variable ac_temp
    set values [ngspice::read_prints "gate $corner" $text]
    set rows {}
    foreach device {nfet pfet} {
        foreach length [dict get $spec unit $device l_um] {
            set readings {}
            foreach reading {bias zero} {
                set name "imag(i(v[gate_name $reading $device $length]))"
                if {![dict exists $values $ac_temp $name]} {
                    fail "gate $corner at $ac_temp C: ngspice printed no $name"
                }
                lappend readings [capacitance [dict get $values $ac_temp $name]]
            }
            lappend rows [list $device [dict get $spec unit $device w_um] $length \
                [dict get $biases $device $length] {*}$readings]
        }
    }
    return $rows
}

# Whole extraction

proc extract::finish_job {spec kinds name status} {
    variable results
    variable ac_temp
    lassign [dict get $kinds $name] kind corner folder biases
    if {$kind in {mim gate}} {
        set temps [list $ac_temp]
    } else {
        set temps [spec::sweep_points [dict get $spec extract temp_c]]
    }
    set text [ngspice::read_log $folder]
    ngspice::check_log "$kind $corner" $text $temps $status
    switch $kind {
        nfet - pfet {set rows [read_fet $spec $kind $corner $folder]}
        xhigh_po {set rows [read_resistor $spec $corner $text]}
        buffer {set rows [read_buffer $spec $corner $folder]}
        mim {set rows [read_mim $corner $text]}
        gate {set rows [read_gate $spec $corner $text $biases]}
    }
    dict set results $kind $corner $rows
}

proc extract::run {spec options} {
    variable res_sections
    variable fet_columns
    variable resistor_columns
    variable buffer_columns
    variable gate_columns
    variable models
    variable mim_sides
    variable ac_temp
    variable gate_ic

    set library [ngspice::library]
    set sections [ngspice::sections $library]
    dict for {corner setting} [dict get $spec corners] {
        try {
            set rescap [rescap_section [dict get $setting res] [dict get $setting cap]]
        } trap {MULTAT} {message} {
            fail "corner $corner: $message"
        }
        foreach needed [list [dict get $setting process] \
                            [dict get $res_sections [dict get $setting res]] $rescap] {
            if {$needed ni $sections} {
                fail "corner $corner: the model library $library has no section '$needed'"
            }
        }
    }

    set work [dict get $options work]
    set jobs {}
    set kinds {}
    # long runs first, so the short ones fill the gaps at the end
    foreach kind {nfet pfet xhigh_po buffer mim} {
        foreach corner [dict keys [dict get $spec corners]] {
            set name ${kind}_$corner
            set folder [file join $work $name]
            switch $kind {
                nfet - pfet {set deck [fet_deck $spec $kind $corner $library]}
                xhigh_po {set deck [resistor_deck $spec $corner $library]}
                buffer {set deck [buffer_deck $spec $corner $library]}
                mim {set deck [mim_deck $spec $corner $library]}
            }
            ngspice::prepare $folder $deck
            lappend jobs [list $name $folder]
            dict set kinds $name [list $kind $corner $folder]
        }
    }

    variable results {}
    ngspice::run_all $jobs [dict get $options jobs] \
        [list [namespace current]::finish_job $spec $kinds]

    set processes {}
    set levels {}
    set cap_levels {}
    dict for {corner setting} [dict get $spec corners] {
        dict set processes $corner [dict get $setting process]
        dict set levels $corner [dict get $setting res]
        dict set cap_levels $corner [dict get $setting cap]
    }
    foreach device {nfet pfet} {
        set by_length {}
        dict for {corner lengths} [dict get $results $device] {
            dict for {length rows} $lengths {
                dict set by_length $length $corner $rows
            }
        }
        dict for {length corners} $by_length {
            check_fets $device $corners $processes "$device L $length um"
        }
        check_lengths $device $by_length
    }
    check_resistors [dict get $results xhigh_po] $levels
    check_buffers [dict get $results buffer] [dict get $spec supply_v] $processes
    check_mims [dict get $results mim] $cap_levels

    # gate decks are biased from the device rows, so they run once those are in
    set jobs {}
    set kinds {}
    foreach corner [dict keys [dict get $spec corners]] {
        set biases [gate_biases $spec $corner $results]
        set folder [file join $work gate_$corner]
        ngspice::prepare $folder [gate_deck $spec $corner $library $biases]
        lappend jobs [list gate_$corner $folder]
        dict set kinds gate_$corner [list gate $corner $folder $biases]
    }
    ngspice::run_all $jobs [dict get $options jobs] \
        [list [namespace current]::finish_job $spec $kinds]
    check_gates [dict get $results gate]

    set title "generated by [dict get $options command]"
    set out [dict get $options out]
    set tables {}
    dict for {kind corners} $results {
        if {$kind in {nfet pfet}} {
            set w [dict get $spec unit $kind w_um]
            dict for {corner lengths} $corners {
                dict for {length rows} $lengths {
                    set what "[dict get $models $kind] W $w um L [format %.6g $length] um"
                    lappend tables [device_table::path $out $kind $length $corner] \
                        "$title ($what, corner $corner)" $fet_columns $rows
                }
            }
            continue
        }
        dict for {corner rows} $corners {
            set setting [dict get $spec corners $corner]
            switch $kind {
                xhigh_po {
                    set columns $resistor_columns
                    set what "[dict get $models xhigh_po], rsh per drawn square, card_tc1 and card_tc2 as the model card states them"
                }
                buffer {
                    set columns $buffer_columns
                    set n [dict get $spec buffer nfet]
                    set p [dict get $spec buffer pfet]
                    set what "nfet W [dict get $n w_um] L [dict get $n l_um], pfet W [dict get $p w_um] L [dict get $p l_um] um, starved at [dict get $spec buffer starve_na] nA"
                }
                mim {
                    set columns [mim_columns]
                    set section [rescap_section [dict get $setting res] [dict get $setting cap]]
                    set what "[dict get $models mim] squares of [join $mim_sides {, }] um, section $section, $ac_temp C"
                }
                gate {
                    set columns $gate_columns
                    set what "Cgg at $ac_temp C, Vds [dict get $spec extract vds_v] V, source on bulk, gate at IC $gate_ic (vgs_v) and at 0 V"
                }
            }
            set path [file join $out ${kind}_$corner.tsv]
            lappend tables $path "$title ($what, corner $corner)" $columns $rows
        }
    }
    return [table::write_all $tables]
}
