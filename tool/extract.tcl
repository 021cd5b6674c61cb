# multat extract: device, resistor, buffer and capacitance tables from ngspice

package require Tcl 8.6
package require math::linearalgebra
package provide multat::extract 0.1

namespace eval extract {
    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
        nvt sky130_fd_pr__nfet_05v0_nvt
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

    # The native nfet conducts near 1 nA per unit at Vgs 0, so its sweep
    # starts below zero
    variable gate_start {nfet 0.0 pfet 0.0 nvt -0.6}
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

    # drain capacitance per um of unit width (fF/um), and source capacitance
    # per um2 of drawn gate (fF/um2), which in weak inversion follows the gate
    variable drain_band {0.1 1.0}
    variable source_band {0.1 4.0}

    # The drain conductance raises the whole gate sweep, knee included, so
    # ispec rises with Vds: by 1.2 percent per volt for the 8 um nfet and up
    # to 19.5 percent for the 0.5 um nfet at ss. We allow up to 25 percent
    # per volt above the reference.
    variable drain_ispec_rise 0.25

    # switch charge: clock period, phase edges and the dead time at each end
    # of a phase (s), cycles left to settle and cycles averaged
    variable switch_period 1e-6
    variable switch_edge 10e-9
    variable switch_gap 50e-9
    variable switch_settle 2
    variable switch_cycles 4

    # The switch edges need steps of 0.5 ns or less. At 2 ns the charge per
    # cycle moves by up to 0.034 fC, a quarter of the reading at 0.1 V, and at
    # 0.2 ns by 0.001 fC.
    variable switch_step 0.5e-9

    # a voltage passes when the switched node ends phase 1 this close to it
    variable switch_pass 1e-3

    # The model card gives a switch no drain or source area, which would
    # leave its junctions out. We draw both 0.29 um long, as the kit's
    # schematic symbols do.
    variable switch_diffusion 0.29

    # Each source feeds a copy of its current into a 1 fF meter capacitor,
    # whose voltage then falls by 1 V for every fC the source delivers.
    variable switch_meter 1e-15

    # Largest q per volt of the node, per um2 of drawn gate of the switch
    # pair (fF). The oxide holds 3 fF/um2 (toxe 11.6 nm), and the junctions
    # and overlaps on the switched node add less than 1 fF for a pair 1 um
    # wide, so the kit's readings of 1 to 2 fF/V stay well under it.
    variable switch_bound 5.0

    variable fet_columns {temp_c vsb_v ic id_a vgs_v eta m ispec_a vth_v}
    variable floor_columns {device l_um temp_c vds_v floor_a}

    # the kit's thick-oxide native nfet draws its Vth from the thin-oxide
    # native device's mismatch parameter
    variable mismatch_names {nvt sky130_fd_pr__nfet_01v8_nat}
    variable resistor_columns {temp_c rsh_ohm r_end_ohm rsh_fit_ohm rsh25_ohm tc1 tc2 card_tc1 card_tc2}
    variable buffer_columns {temp_c vm_v vm_n_v vm_p_v}
    variable gate_columns {device w_um l_um vgs_v cgg_ff cgg_off_ff cdd_ff css_ff}
    variable switch_columns {device w_um l_um temp_c v_v q_fc}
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

# Corners ranked by device speed: a slower corner must show a higher
# threshold. The kit's skewed corner files move the thick-oxide devices
# further than ss and ff do (vth0 45 mV for the nfet, 80 mV for the pfet),
# and its fs file is the one with the slow nfet and the fast pfet.
proc extract::speed {device process} {
    set table {
        nfet {fs 0 ss 1 tt 2 ff 3 sf 4}
        pfet {sf 0 ss 1 tt 2 ff 3 fs 4}
        nvt  {fs 0 ss 1 tt 2 ff 3 sf 4}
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

# results: Vds -> rows of one length and corner, the reference among them.
# The drain current rises with Vds at a fixed gate, so a higher Vds must
# need less gate voltage for the same current. The rows of a higher Vds carry
# a little more current at the same IC, as their ispec is higher, and the
# lower table is carried to that current along its own weak-inversion slope.
proc extract::check_drains {label results reference} {
    variable drain_ispec_rise
    set points {}
    dict for {vds rows} $results {
        foreach row $rows {
            lassign $row temp vsb ic id vgs eta - ispec
            if {$vsb == 0} {
                dict set points $vds [list $temp $ic] [list $id $vgs $eta $ispec]
            }
        }
    }
    if {![dict exists $points $reference]} {
        fail "$label: no rows at the reference Vds $reference V"
    }
    set voltages [lsort -real [dict keys $points]]
    foreach low [lrange $voltages 0 end-1] high [lrange $voltages 1 end] {
        dict for {key point} [dict get $points $high] {
            lassign $key temp ic
            if {![dict exists $points $low $key]} {
                fail "$label at $temp C, IC $ic: no row at Vds $low V to compare with Vds $high V"
            }
            lassign $point id vgs
            lassign [dict get $points $low $key] id_low vgs_low eta_low
            set other [expr {$vgs_low + $eta_low * [thermal_voltage $temp] * log($id / $id_low)}]
            if {$vgs >= $other} {
                fail "$label at $temp C, IC $ic: Vgs [format %.4f $vgs] V at Vds $high V is not below [format %.4f $other] V at Vds $low V for the same [format %.4g $id] A"
            }
        }
    }
    foreach vds $voltages {
        if {$vds == $reference} {
            continue
        }
        dict for {key point} [dict get $points $vds] {
            lassign $key temp ic
            if {![dict exists $points $reference $key]} {
                fail "$label at $temp C, IC $ic: no row at the reference Vds $reference V"
            }
            set ispec [lindex $point 3]
            set other [lindex [dict get $points $reference $key] 3]
            set rise [expr {$ispec / $other - 1}]
            set limit [expr {$drain_ispec_rise * ($vds - $reference)}]
            if {$rise <= 0 || $rise > $limit} {
                fail "$label at $temp C: ispec [format %.4g $ispec] A at Vds $vds V is [format %+.1f [expr {100 * $rise}]] percent from [format %.4g $other] A at Vds $reference V, outside 0 to [format %.3g [expr {100 * $limit}]] percent"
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

# results: corner -> rows {device w l vgs cgg cgg_off cdd css}. Every gate
# reading must lie in the band of capacitance per drawn gate area and grow
# with L, and the drain and source readings in the band per um of width.
proc extract::check_gates {results} {
    variable gate_area_band
    variable drain_band
    variable source_band
    lassign $gate_area_band low high
    dict for {corner rows} $results {
        foreach row $rows {
            lassign $row device w length - on off drain source
            foreach name {cgg cgg_off} value [list $on $off] {
                set density [expr {double($value) / ($w * $length)}]
                if {$density < $low || $density > $high} {
                    fail "gate $device $corner: $name at L $length um is [format %.3f $density] fF/um2 of gate, outside $low to $high"
                }
            }
            lassign $drain_band drain_low drain_high
            set density [expr {double($drain) / $w}]
            if {$density < $drain_low || $density > $drain_high} {
                fail "gate $device $corner: cdd at L $length um is [format %.3f $density] fF/um of width, outside $drain_low to $drain_high"
            }
            lassign $source_band source_low source_high
            set density [expr {double($source) / ($w * $length)}]
            if {$density < $source_low || $density > $source_high} {
                fail "gate $device $corner: css at L $length um is [format %.3f $density] fF/um2 of gate, outside $source_low to $source_high"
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

proc extract::temperature_file {index {vds ""}} {
    if {$vds eq ""} {
        return [format t%02d.dat $index]
    }
    return [format t%02d_%s.dat $index [device_table::vds_tag $vds]]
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
# source and bulk sources are shared, so one sweep measures them all. After
# the reference sweeps of a temperature the drain sources are moved to each
# further Vds for one more sweep at vsb 0, and then back.
proc extract::fet_deck {spec device corner library} {
    variable models
    variable gate_start
    variable gate_stop
    variable gate_step
    variable source_step
    set process [dict get $spec corners $corner process]
    set w [dict get $spec unit $device w_um]
    set lengths [dict get $spec unit $device l_um]
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set further [lassign [dict get $spec extract vds_v] reference]
    set vds [expr {$sign * $reference}]

    set text [deck_head "multat extract: $device unit devices at corner $corner" $library $process]
    foreach length $lengths {
        set tag [device_table::tag $length]
        append text "xm_$tag d_$tag g s b [dict get $models $device] w=$w l=$length\n"
        append text "vds_$tag d_$tag s $vds\n"
    }
    append text "vb b 0 0\nvs s 0 0\nvgs g s 0\n"

    set vectors [join [drain_vectors $lengths]]
    set body {}
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    foreach temp $temps index [indices $temps] {
        lappend body "option temp=$temp" "echo multat temp = $temp"
        foreach vsb [spec::sweep_points [dict get $spec extract vsb_v]] {
            lappend body [gate_sweep $sign $vsb [dict get $gate_start $device]] \
                "wrdata [temperature_file $index] $vectors" "destroy all"
        }
        foreach drain $further {
            foreach length $lengths {
                lappend body "alter vds_[device_table::tag $length] dc=[expr {$sign * $drain}]"
            }
            lappend body [gate_sweep $sign 0 [dict get $gate_start $device]] \
                "wrdata [temperature_file $index $drain] $vectors" "destroy all"
        }
        if {[llength $further]} {
            foreach length $lengths {
                lappend body "alter vds_[device_table::tag $length] dc=$vds"
            }
        }
        lappend body "echo multat done = $temp"
    }
    append text [control $body]
    return $text
}

# Gate sweep at three source voltages about vsb
proc extract::gate_sweep {sign vsb {start 0.0}} {
    variable gate_stop
    variable gate_step
    variable source_step
    set from [format %.6g [expr {$sign * ($vsb - $source_step)}]]
    set to [format %.6g [expr {$sign * ($vsb + $source_step)}]]
    set step [format %.6g [expr {$sign * $source_step}]]
    set first [expr {$start == 0 ? 0 : [format %.6g [expr {$sign * $start}]]}]
    return "dc vgs $first [expr {$sign * $gate_stop}] [expr {$sign * $gate_step}] vs $from $to $step"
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

# Times of the phases within a period (s): phase 1 rises at its start, phase
# 1 falls at its end, phase 2 rises and phase 2 falls, each edge taking
# switch_edge
proc extract::phase_times {} {
    variable switch_period
    variable switch_edge
    variable switch_gap
    set half [expr {$switch_period / 2.0}]
    return [list $switch_gap [expr {$half - $switch_gap - $switch_edge}] \
        [expr {$half + $switch_gap}] [expr {$switch_period - $switch_gap - $switch_edge}]]
}

proc extract::switch_device {spec device} {
    variable models
    variable switch_diffusion
    set w [dict get $spec switch $device w_um]
    set l [dict get $spec switch $device l_um]
    set area [format %.6g [expr {$w * $switch_diffusion}]]
    set perimeter [format %.6g [expr {2 * ($w + $switch_diffusion)}]]
    return "[dict get $models $device] w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Every node voltage has a pair of switches per S1 type, each fed by its own
# source, so one transient per temperature reads them all. We read the
# charge from a meter capacitor rather than integrating the saved current,
# because the meter is integrated with the simulator's own steps, while the
# trapezoid rule over the saved points missed by up to 0.034 fC even at 0.2 ns
# steps. The transient starts from zero (uic), and the first cycles are left
# out for that.
proc extract::switch_deck {spec corner library temps volts} {
    variable switch_period
    variable switch_edge
    variable switch_settle
    variable switch_cycles
    variable switch_step
    variable switch_gap
    variable switch_meter
    set process [dict get $spec corners $corner process]
    set supply [dict get $spec supply_v]
    lassign [phase_times] rise1 fall1 rise2 fall2
    set edge [format %.6g $switch_edge]
    set pulse [join [list $edge $edge [format %.6g [expr {$fall1 - $rise1 - $switch_edge}]] \
        [format %.6g $switch_period]]]
    set rise1 [format %.6g $rise1]
    set rise2 [format %.6g $rise2]
    set step [format %.6g $switch_step]

    set text [deck_head "multat extract: switch charge at corner $corner" $library $process]
    append text "vdd vdd 0 $supply\n"
    append text "vphase1 phase1 0 pulse(0 $supply $rise1 $pulse)\n"
    append text "vphase1b phase1b 0 pulse($supply 0 $rise1 $pulse)\n"
    append text "vphase2 phase2 0 pulse(0 $supply $rise2 $pulse)\n"
    set s2 [switch_device $spec nfet]
    foreach {device gate bulk} {nfet phase1 0 pfet phase1b vdd} {
        set s1 [switch_device $spec $device]
        foreach v $volts index [indices $volts] {
            set name ${device}_$index
            append text "va_$name a_$name 0 $v\n"
            append text "xs1_$name a_$name $gate x_$name $bulk $s1\n"
            append text "xs2_$name x_$name phase2 0 0 $s2\n"
            append text "fmeter_$name 0 meter_$name va_$name 1\n"
            append text "cmeter_$name meter_$name 0 $switch_meter\n"
        }
    }

    set start [expr {$switch_settle * $switch_period}]
    set end [expr {($switch_settle + $switch_cycles) * $switch_period}]
    set last [expr {$end - $switch_period}]
    set times [list start $start end $end high [expr {$last + $fall1}] low [expr {$last + $fall2}]]
    set body {}
    foreach temp $temps {
        lappend body "option temp=$temp" "echo multat temp = $temp" \
            "tran $step [format %.6g [expr {$end + $switch_gap}]] 0 $step uic"
        set names {}
        foreach device {nfet pfet} {
            foreach index [indices $volts] {
                set name ${device}_$index
                foreach {reading time} $times {
                    set vector [expr {$reading in {start end} ? "v(meter_$name)" : "v(x_$name)"}]
                    lappend body "meas tran ${reading}_$name find $vector at=[format %.6g $time]"
                    lappend names ${reading}_$name
                }
            }
        }
        lappend body "print [join $names]" "destroy all" "echo multat done = $temp"
    }
    append text [control $body]
    return $text
}

# Instance and source names of one gate reading (bias or zero)
proc extract::gate_name {reading device length} {
    return ${reading}_${device}_[device_table::tag $length]
}

# biases: device -> length -> gate-source voltage magnitude. Every unit sits
# four times in the deck: at its bias and with the gate at 0 V, each gate on
# its own AC source, and at its bias with the AC source on its own drain
# and on its own source, the other terminals held.
proc extract::gate_deck {spec corner library biases} {
    variable models
    set process [dict get $spec corners $corner process]

    set text [deck_head "multat extract: gate capacitance of the unit devices at corner $corner" $library $process]
    set vectors {}
    foreach device {nfet pfet} {
        set sign [expr {$device eq "pfet" ? -1 : 1}]
        set w [dict get $spec unit $device w_um]
        append text "vd_$device d_$device 0 [expr {$sign * [lindex [dict get $spec extract vds_v] 0]}]\n"
        foreach length [dict get $spec unit $device l_um] {
            set bias [expr {$sign * [dict get $biases $device $length]}]
            foreach reading {bias zero} gate [list $bias 0] {
                set name [gate_name $reading $device $length]
                append text "x$name d_$device g_$name 0 0 [dict get $models $device] w=$w l=$length\n"
                append text "v$name g_$name 0 dc $gate ac 1\n"
                lappend vectors "imag(i(v$name))"
            }
            set name [gate_name drain $device $length]
            append text "x$name t_$name b_$name 0 0 [dict get $models $device] w=$w l=$length\n"
            append text "vb_$name b_$name 0 dc $bias\n"
            append text "v$name t_$name 0 dc [expr {$sign * [lindex [dict get $spec extract vds_v] 0]}] ac 1\n"
            lappend vectors "imag(i(v$name))"
            set name [gate_name source $device $length]
            append text "x$name d_$device b_$name t_$name 0 [dict get $models $device] w=$w l=$length\n"
            append text "vb_$name b_$name 0 dc $bias\n"
            append text "v$name t_$name 0 dc 0 ac 1\n"
            lappend vectors "imag(i(v$name))"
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

# Rows of every length at the reference Vds, or at a further vds at vsb 0
proc extract::read_fet {spec device corner folder {vds ""}} {
    variable gate_start
    variable gate_stop
    variable gate_step
    variable floors
    set sign [expr {$device eq "pfet" ? -1 : 1}]
    set start [dict get $gate_start $device]
    set count [expr {round(($gate_stop - $start) / $gate_step) + 1}]
    set gate {}
    for {set index 0} {$index < $count} {incr index} {
        lappend gate [expr {$start + $index * $gate_step}]
    }
    if {$vds eq ""} {
        set vsbs [spec::sweep_points [dict get $spec extract vsb_v]]
        set label "$device $corner"
    } else {
        set vsbs 0
        set label "$device $corner Vds $vds V"
    }
    set ics [dict get $spec extract ic]
    set lengths [dict get $spec unit $device l_um]

    set rows {}
    foreach length $lengths {
        dict set rows $length {}
    }
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    foreach temp $temps index [indices $temps] {
        set where "$label at $temp C"
        try {
            set blocks [ngspice::read_blocks [file join $folder [temperature_file $index $vds]] \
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
                    if {abs($sign * [lindex $row 0] - $expected) > 1e-9} {
                        fail "vsb $vsb V: gate [lindex $row 0] V where $expected V was expected"
                    }
                    set part [expr {$position / $count}]
                    foreach current [lrange $row 1 end] column [indices $lengths] {
                        lset currents $column $part end+1 [expr {-$sign * $current}]
                    }
                }

                foreach length $lengths sweeps $currents {
                    lassign $sweeps low center high
                    if {$vds eq "" && $vsb == 0} {
                        dict set floors $device $corner $length $temp [::tcl::mathfunc::min {*}$center]
                    }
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
            foreach reading {bias zero drain source} {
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

# Rows {device w l temp v q} of the voltages each S1 passes, q in fC, from
# the log of a switch deck of the same temperatures and voltages. The
# switched node must end phase 1 within switch_pass of the source and phase 2
# within switch_pass of VSS. The voltages an S1 passes must be one run of
# the sweep, and at least one.
proc extract::read_switch {spec corner text temps volts} {
    variable switch_meter
    variable switch_cycles
    variable switch_pass
    set values [ngspice::read_prints "switch $corner" $text]
    set rows {}
    foreach temp $temps {
        foreach device {nfet pfet} {
            set where "switch $corner $device at $temp C"
            set passed {}
            foreach v $volts index [indices $volts] {
                set readings {}
                foreach reading {start end high low} {
                    set name ${reading}_${device}_$index
                    if {![dict exists $values $temp $name]} {
                        fail "switch $corner at $temp C: ngspice printed no $name"
                    }
                    dict set readings $reading [dict get $values $temp $name]
                }
                if {abs([dict get $readings low]) > $switch_pass} {
                    fail "$where, $v V: S2 leaves the switched node at [format %.2f [expr {1e3 * [dict get $readings low]}]] mV at the end of phase 2"
                }
                if {abs([dict get $readings high] - $v) > $switch_pass} {
                    continue
                }
                set q [expr {([dict get $readings start] - [dict get $readings end]) *
                             $switch_meter / $switch_cycles * 1e15}]
                lappend passed $index
                lappend rows [list $device [dict get $spec switch $device w_um] \
                    [dict get $spec switch $device l_um] $temp $v $q]
            }
            if {![llength $passed]} {
                fail "$where: the switched node ends phase 1 within [format %.6g [expr {1e3 * $switch_pass}]] mV of none of the voltages [lindex $volts 0] to [lindex $volts end] V"
            }
            for {set index [lindex $passed 0]} {$index <= [lindex $passed end]} {incr index} {
                if {$index ni $passed} {
                    fail "$where: the switched node settles on both sides of [lindex $volts $index] V but not at it"
                }
            }
        }
    }
    return $rows
}

# results: corner -> rows {device w l temp v q}; bounds: S1 device -> largest
# q per volt in fC. q must be positive, rise with V and stay under the bound.
proc extract::check_switches {results bounds} {
    dict for {corner rows} $results {
        set groups {}
        foreach row $rows {
            lassign $row device - - temp v q
            set where "switch $corner $device at $temp C, $v V"
            if {$q <= 0} {
                fail "$where: q [format %.4g $q] fC is not positive"
            }
            set bound [expr {[dict get $bounds $device] * $v}]
            if {$q >= $bound} {
                fail "$where: q [format %.4g $q] fC is not below [format %.4g $bound] fC, [dict get $bounds $device] fF times V"
            }
            dict lappend groups [list $device $temp] [list $v $q]
        }
        dict for {key points} $groups {
            lassign $key device temp
            set previous {}
            foreach point [lsort -real -index 0 $points] {
                lassign $point v q
                if {[llength $previous]} {
                    lassign $previous last_v last_q
                    if {$q <= $last_q} {
                        fail "switch $corner $device at $temp C, $v V: q [format %.4g $q] fC is not above [format %.4g $last_q] fC at $last_v V"
                    }
                }
                set previous $point
            }
        }
    }
}

# What a switch table holds, for its generator line
proc extract::switch_title {spec} {
    variable switch_period
    variable switch_edge
    variable switch_settle
    variable switch_cycles
    variable switch_pass
    lassign [phase_times] rise1 fall1 rise2 fall2
    set ns [lmap time [list $rise1 [expr {$fall1 + $switch_edge}] $rise2 [expr {$fall2 + $switch_edge}]] {
        format %.6g [expr {$time * 1e9}]
    }]
    set n [dict get $spec switch nfet]
    set p [dict get $spec switch pfet]
    return [join [list \
        "S1 nfet W [dict get $n w_um] L [dict get $n l_um] um or pfet W [dict get $p w_um] L [dict get $p l_um] um, S2 nfet" \
        "phases 0 to [dict get $spec supply_v] V with [format %.6g [expr {$switch_edge * 1e9}]] ns edges in a period of [format %.6g [expr {$switch_period * 1e6}]] us" \
        "phase 1 from [lindex $ns 0] to [lindex $ns 1] ns and phase 2 from [lindex $ns 2] to [lindex $ns 3] ns" \
        "q averaged over cycles [expr {$switch_settle + 1}] to [expr {$switch_settle + $switch_cycles}]" \
        "voltages where the switched node ends phase 1 within [format %.6g [expr {$switch_pass * 1e3}]] mV"] ", "]
}

# Largest q per volt (fC) of each S1 type, from the drawn gate of its pair
proc extract::switch_bounds {spec} {
    variable switch_bound
    set s2 [expr {[dict get $spec switch nfet w_um] * [dict get $spec switch nfet l_um]}]
    set bounds {}
    foreach device {nfet pfet} {
        set s1 [expr {[dict get $spec switch $device w_um] * [dict get $spec switch $device l_um]}]
        dict set bounds $device [format %.4g [expr {$switch_bound * ($s1 + $s2)}]]
    }
    return $bounds
}

# Whole extraction

proc extract::finish_job {spec kinds name status} {
    variable results
    variable drains
    variable ac_temp
    lassign [dict get $kinds $name] kind corner folder biases
    if {$kind in {mim gate}} {
        set temps [list $ac_temp]
    } elseif {$kind eq "switch"} {
        set temps [spec::sweep_points [dict get $spec extract switch_temp_c]]
    } else {
        set temps [spec::sweep_points [dict get $spec extract temp_c]]
    }
    set text [ngspice::read_log $folder]
    ngspice::check_log "$kind $corner" $text $temps $status
    switch $kind {
        nfet - pfet - nvt {
            set rows [read_fet $spec $kind $corner $folder]
            foreach vds [lrange [dict get $spec extract vds_v] 1 end] {
                dict set drains $kind $corner $vds [read_fet $spec $kind $corner $folder $vds]
            }
        }
        xhigh_po {set rows [read_resistor $spec $corner $text]}
        buffer {set rows [read_buffer $spec $corner $folder]}
        mim {set rows [read_mim $corner $text]}
        gate {set rows [read_gate $spec $corner $text $biases]}
        switch {
            set rows [read_switch $spec $corner $text $temps \
                [spec::sweep_points [dict get $spec extract switch_v]]]
        }
    }
    dict set results $kind $corner $rows
}

# FET kinds of the spec's unit block
proc extract::fet_kinds {spec} {
    expr {[dict exists $spec unit nvt] ? {nfet pfet nvt} : {nfet pfet}}
}

proc extract::run {spec options} {
    variable res_sections
    variable fet_columns
    variable floor_columns
    variable resistor_columns
    variable buffer_columns
    variable gate_columns
    variable switch_columns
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
    set fets [fet_kinds $spec]
    # long runs first, so the short ones fill the gaps at the end
    foreach kind [concat $fets switch xhigh_po buffer mim] {
        foreach corner [dict keys [dict get $spec corners]] {
            set name ${kind}_$corner
            set folder [file join $work $name]
            switch $kind {
                nfet - pfet - nvt {set deck [fet_deck $spec $kind $corner $library]}
                switch {
                    set deck [switch_deck $spec $corner $library \
                        [spec::sweep_points [dict get $spec extract switch_temp_c]] \
                        [spec::sweep_points [dict get $spec extract switch_v]]]
                }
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
    variable drains {}
    variable floors {}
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
    foreach device $fets {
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
    set further [lassign [dict get $spec extract vds_v] reference]
    foreach device $fets {
        foreach length [dict get $spec unit $device l_um] {
            foreach vds $further {
                set corners [dict map {corner voltages} [dict get $drains $device] {
                    dict get $voltages $vds $length
                }]
                check_fets $device $corners $processes "$device L $length um Vds $vds V"
            }
            dict for {corner rows} [dict get $results $device] {
                set by_vds [dict create $reference [dict get $rows $length]]
                foreach vds $further {
                    dict set by_vds $vds [dict get $drains $device $corner $vds $length]
                }
                check_drains "$device L $length um $corner" $by_vds $reference
            }
        }
    }
    check_switches [dict get $results switch] [switch_bounds $spec]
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
    set texts [mismatch_texts $library]
    lappend tables [file join $out mismatch.tsv] \
        "$title (mismatch coefficients of [join [lmap kind [concat $fets mim] {dict get $models $kind}] {, }] as the kit's model files state them; nfet, pfet and nvt: sigma of one device's Vth in mV um, mim: sigma of its relative capacitance in um, each over sqrt(W L))" \
        {device coefficient} [mismatch_rows {*}$texts $fets]
    dict for {corner setting} [dict get $spec corners] {
        set rows {}
        foreach device $fets {
            foreach length [dict get $spec unit $device l_um] {
                dict for {temp floor} [dict get $floors $device $corner $length] {
                    lappend rows [list $device $length $temp $reference $floor]
                }
            }
        }
        lappend tables [file join $out floor_$corner.tsv] \
            "$title (least drain current of each unit over its gate sweep at vsb 0, the model's floor, corner $corner)" \
            $floor_columns $rows
    }
    dict for {kind corners} $results {
        if {$kind in {nfet pfet nvt}} {
            set w [dict get $spec unit $kind w_um]
            dict for {corner lengths} $corners {
                dict for {length rows} $lengths {
                    set what "[dict get $models $kind] W $w um L [format %.6g $length] um"
                    lappend tables [device_table::path $out $kind $length $corner] \
                        "$title ($what, corner $corner)" $fet_columns $rows
                    foreach vds $further {
                        lappend tables [device_table::path $out $kind $length $corner $vds] \
                            "$title ($what, Vds $vds V, vsb 0, corner $corner)" $fet_columns \
                            [dict get $drains $kind $corner $vds $length]
                    }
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
                    set what "Cgg at $ac_temp C, Vds $reference V, source on bulk, gate at IC $gate_ic (vgs_v) and at 0 V, drain and source capacitance at IC $gate_ic"
                }
                switch {
                    set columns $switch_columns
                    set what [switch_title $spec]
                }
            }
            set path [file join $out ${kind}_$corner.tsv]
            lappend tables $path "$title ($what, corner $corner)" $columns $rows
        }
    }
    return [table::write_all $tables]
}

# Mismatch coefficients

# texts of the kit's global parameters, FET models and capacitor models
# beside the combined library
proc extract::mismatch_texts {library} {
    set texts {}
    foreach name {models_global models_fet models_capacitors} {
        set path [file join [file dirname $library] continuous $name.spice]
        if {![file readable $path]} {
            fail "no kit model file $path for the mismatch coefficients"
        }
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
    }
    return $texts
}

# The kit draws each device's Vth and each MIM capacitor's area term once
# per instance, with sigma coefficient / sqrt(W L mult). Each coefficient
# is taken only where the model uses it in that form.
proc extract::mismatch_rows {global fets capacitors {kinds {nfet pfet}}} {
    variable models
    variable mismatch_names
    set rows {}
    foreach kind [concat $kinds mim] {
        set model [dict get $models $kind]
        if {$kind eq "mim"} {
            set parameter sw_mm_cmim
            set use {sw_mm_cmim/sqrt(wc*lc*mult)}
            set text $capacitors
        } else {
            set parameter sw_mm_vth0_[expr {[dict exists $mismatch_names $kind] ? [dict get $mismatch_names $kind] : $model}]
            set use "$parameter*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
            set text $fets
        }
        if {![regexp -line -- "^\\+\\s*[string map {. \\.} $parameter]\\s*=\\s*(\[^\\s;\]+)" $global - value]} {
            fail "the kit states no mismatch coefficient $parameter for $model"
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail "the kit's mismatch coefficient $parameter = '$value' is not a positive number"
        }
        set start [string first ".subckt  $model " $text]
        if {$start < 0} {
            set start [string first ".subckt $model " $text]
        }
        if {$start < 0} {
            fail "the kit's model files hold no subcircuit $model for its mismatch"
        }
        set end [string first ".ends" $text $start]
        if {[string first $use [string range $text $start $end]] < 0} {
            fail "$model does not use $parameter as $use"
        }
        # Vth in mV um, so that the table's six digits hold it
        lappend rows [list $kind [format %.6g [expr {$kind eq "mim" ? $value : $value * 1e3}]]]
    }
    return $rows
}
