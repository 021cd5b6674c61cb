# multat delay path: thresholds, capacitors, delays, window, code and the
# figures of a repeated conversion

package require Tcl 8.6
package provide multat::delay 0.1

namespace eval delay {
    variable tables {}

    # Tx is searched over the extraction range and refined to this (C)
    variable tx_tolerance 0.001

    # half-width of the central difference that gives eq. 9's slopes (C)
    variable slope_step 2.5

    # a settling node is within 1 percent after 4.6 time constants
    variable settle_constants 4.6

    # gate lines that the delay cells share with the core through a port
    variable ports {tsense_delay_p/g2 tsense_ptat/g2 tsense_delay_c/h3 tsense_ctat/h3
        tsense_delay_p/vcc tsense_delay_c/vcc}

    # Simpson intervals of the ramp from VSS to the threshold
    variable ramp_steps 16

    # the lead network is sized this far above the phase margin limit
    # (degrees), from these MIM unit counts and resistances (MOhm)
    variable margin_design 5.0

    # first guess of the drop across each cascode line's resistor (V)
    variable first_drop 0.22

    # the drains of a swapped pair at most this far apart (V), and tp/tc at
    # the sf and fs thresholds within this share at the design temperature
    variable pair_gap 0.020
    variable skew_limit 0.003
    variable zero_units {0 1 2 3 4 5 6 8 10 12 15 20 25 30 40}
    variable zero_mohm {1 1.5 2 3 4 5 6 8 10 12 15 20}
}

proc delay::fail {message} {
    return -code error -errorcode {MULTAT DELAY} $message
}

# points are keyed by temperature as %g, so -10 and -10.0 meet
proc delay::key {temp} {
    return [format %g $temp]
}

proc delay::point {item temp} {
    set key [key $temp]
    if {![dict exists $item points $key]} {
        fail "no delay predicted at $key C"
    }
    return [dict get $item points $key]
}

proc delay::forget {} {
    variable tables {}
}

# Tables

proc delay::load {folder name corner columns} {
    variable tables
    set path [file join $folder ${name}_$corner.tsv]
    if {![dict exists $tables $path]} {
        if {![file exists $path]} {
            fail "no $name table for corner $corner ($path); run multat extract"
        }
        set table [table::read $path]
        set loaded [dict create path $path]
        foreach column $columns {
            dict set loaded $column [table::column $table $column]
        }
        dict set tables $path $loaded
    }
    return [dict get $tables $path]
}

# column of a table with a temp_c column, at any temperature inside it
proc delay::at_temp {table column temp} {
    set temps [dict get $table temp_c]
    lassign [device_table::bracket $temps $temp "temperature"] index weight
    set next [expr {min($index + 1, [llength $temps] - 1)}]
    set values [dict get $table $column]
    return [expr {(1 - $weight) * [lindex $values $index] + $weight * [lindex $values $next]}]
}

# Threshold of a starved first stage. The extracted stage is starved at the
# spec's starve_na; the cell's stage is starved from the bias, so its input
# device switches at the starving current it really gets.
proc delay::threshold {spec folder corner temp input starve} {
    set table [load $folder buffer $corner {temp_c vm_n_v vm_p_v}]
    set reference [expr {[dict get $spec buffer starve_na] * 1e-9}]
    set device [dict get $spec buffer $input]
    set units [expr {[dict get $device w_um] / $solve::unit_w}]
    set unit [solve::table $folder $input [dict get $device l_um] $corner]
    set eta [lindex [solve::operating $unit $temp 0.0 $starve $units] 1]
    set shift [expr {$eta * [solve::thermal_voltage $temp] * log($starve / $reference)}]
    switch -- $input {
        nfet {return [expr {[at_temp $table vm_n_v $temp] + $shift}]}
        pfet {return [expr {[at_temp $table vm_p_v $temp] - $shift}]}
    }
    fail "unknown buffer input '$input' (known: nfet pfet)"
}

# MIM capacitance of a {mim w l units nets} size, from the area and
# perimeter terms of the corner's cap section (F)
proc delay::capacitance {folder corner size} {
    set table [load $folder mim $corner {area_ff_um2 perimeter_ff_um}]
    lassign $size type w l units
    set area [lindex [dict get $table area_ff_um2] 0]
    set perimeter [lindex [dict get $table perimeter_ff_um] 0]
    return [expr {$units * ($area * $w * $l + $perimeter * 2 * ($w + $l)) * 1e-15}]
}

# One path at one point

# settings: the spec's delay block; point: the core's predictions at the
# same corner, temperature and supply
proc delay::path {spec settings sizes folder corner temp vdd point path set} {
    set cell tsense_delay_$path
    if {![dict exists $sizes $cell]} {
        fail "the sizes hold no $cell"
    }
    set devices [dict get $sizes $cell]
    set kind [expr {$path eq "p" ? "ptat" : "ctat"}]
    if {![dict exists $point $kind]} {
        fail "$cell: no $kind prediction to convert"
    }
    set converter [dict get $settings converter]
    set context [dict create devices $devices sizes $sizes spec $spec folder $folder \
        corner $corner temp $temp vdd $vdd point $point set $set \
        settings [converter_settings $settings]]
    set converter::reach [expr {abs($vdd - [dict get $spec supply_v]) > 1e-9 ? $converter::off_supply_reach : 0.0}]
    try {
        set result [converter::current $converter $path $context]
    } finally {
        set converter::reach 0.0
    }
    set bias [dict get $point bias]
    if {$converter eq "xhigh_po"} {
        return [resistor_path $spec $settings $devices $folder $corner $temp $vdd $bias $path $result]
    }
    return [switched_path $spec $settings $devices $folder $corner $temp $vdd $bias $path $result]
}

# the knobs of the spec's converter
proc delay::converter_settings {settings} {
    set converter [dict get $settings converter]
    if {![dict exists $settings $converter]} {
        fail "the delay block has no $converter block for its converter"
    }
    return [dict get $settings $converter]
}

# Follower discharges the capacitor from VDD to the threshold
proc delay::resistor_path {spec settings devices folder corner temp vdd bias path result} {
    set names [converter::names $path]
    set input [dict get $settings buffer_input]
    set starve_size [dict get $devices [dict get $names starve]]
    set unit [expr {$input eq "nfet" ? [dict get $bias punit] : [dict get $bias nunit]}]
    set starve [expr {[solve::effective $starve_size] * $unit}]
    set vm [threshold $spec $folder $corner $temp $input $starve]
    set capacitance [capacitance $folder $corner [dict get $devices [dict get $names capacitor]]]
    set current [dict get $result current]
    dict set result threshold $vm
    dict set result starve $starve
    dict set result capacitance $capacitance
    dict set result delay [expr {$capacitance * ($vdd - $vm) / $current}]
    dict set result vds [expr {$vm - [dict get $result source]}]
    dict set result headroom [expr {$vdd - [dict get $result gate]}]
    return $result
}

# The mirror charges the ramp node from VSS, against the capacitor hung
# from VDD, until the pfet-input stage sees the threshold across it
proc delay::switched_path {spec settings devices folder corner temp vdd bias path result} {
    variable ramp_steps
    set names [converter::switched_names $path]
    set input [dict get $settings buffer_input]
    if {$input ne "pfet"} {
        fail "the switched converter's ramp rises from VSS, so its buffer input must be a pfet (delay buffer_input)"
    }
    set starve_size [dict get $devices [dict get $names starve]]
    set starve [converter::sink_current $folder nfet [lindex $starve_size 2] $corner $temp \
        [dict get $bias nunit] [solve::effective $starve_size] [expr {0.5 * $vdd}] [dict get $bias vbn]]
    set vm [threshold $spec $folder $corner $temp $input $starve]
    set input_size [dict get $devices [dict get $names input]]
    set guard [dict get $devices [dict get $names mirror_cascode]]
    set capacitance [expr {[capacitance $folder $corner [dict get $devices [dict get $names capacitor]]] + \
        [solve::effective $input_size] * [gate_capacitance $folder $corner pfet [lindex $input_size 2]] + \
        [solve::effective $guard] * [terminal_capacitance $folder $corner [lindex $guard 0] [lindex $guard 2] cdd_ff]}]

    # Simpson's rule over the ramp from VSS to the threshold
    set law [dict get $result ramp]
    set sum 0.0
    for {set index 0} {$index <= $ramp_steps} {incr index} {
        set v [expr {$vm * $index / double($ramp_steps)}]
        set current [converter::ramp_current $law $folder $corner $temp $vdd $v]
        if {$current <= 0} {
            fail [format "tsense_delay_%s: the ramp current is %.3g A at %.3f V at %s %g C, so the ramp stops short of the threshold" \
                $path $current $v $corner $temp]
        }
        set weight [expr {$index == 0 || $index == $ramp_steps ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight / $current}]
    }
    set delay [expr {$capacitance * $sum * $vm / (3.0 * $ramp_steps)}]
    lassign [converter::ramp_point $law $folder $corner $temp $vdd 0.0] ramp_start source_start lower_start
    lassign [converter::ramp_point $law $folder $corner $temp $vdd $vm] ramp_end source_end lower_end
    set lag [buffer_lag $folder $corner $temp $vdd $devices $path $starve [expr {$ramp_end / $capacitance}]]
    set delay [expr {$delay + $lag}]
    dict set result lag $lag
    dict set result threshold $vm
    dict set result starve $starve
    dict set result capacitance $capacitance
    dict set result delay $delay
    dict set result ramp_start $ramp_start
    dict set result ramp_end $ramp_end

    # the swaps' share of the ramp current at mid-ramp
    set frozen [dict replace $law swap {}]
    if {[llength [dict get $law sink]]} {
        dict set frozen sink swap {}
    }
    dict set result swap_current [expr {[converter::ramp_current $law $folder $corner $temp $vdd [expr {0.5 * $vm}]] - \
        [converter::ramp_current $frozen $folder $corner $temp $vdd [expr {0.5 * $vm}]]}]
    dict set result source_start $source_start
    dict set result source_end $source_end

    # the mirror output and its cascode until the buffer switches; the
    # pairs' drains over the ramp
    dict set result vds [dict get $names mirror] [expr {$vdd - max($source_start, $source_end)}]
    dict set result vds [dict get $names mirror_cascode] [expr {$source_end - $vm}]
    if {$path eq "p"} {
        set upper [dict get $result upper]
        dict set result gaps "[dict get $names diode]/[dict get $names mirror]" \
            [expr {abs($upper - $source_start) > abs($upper - $source_end) ? $upper - $source_start : $upper - $source_end}]
    } else {
        dict set result vds [dict get $names sink] [expr {min($lower_start, $lower_end)}]
        dict set result vds [dict get $names sink_cascode] [expr {min($source_start - $lower_start, $source_end - $lower_end)}]
        set node [dict get $result swap_node]
        set lower [dict get $result lower]
        dict set result gaps "[dict get $names pass]/[dict get $names mirror]" \
            [expr {abs($node - $source_start) > abs($node - $source_end) ? $node - $source_start : $node - $source_end}]
        dict set result gaps "[dict get $names bias]/[dict get $names sink]" \
            [expr {abs($lower - $lower_start) > abs($lower - $lower_end) ? $lower - $lower_start : $lower - $lower_end}]
    }
    dict set result headroom [switch_drive $folder $corner $temp $vdd $devices $path [dict get $result high]]
    return $result
}

# Time from the ramp's crossing of vm to the first stage's output at half
# the supply. The ramp climbs slowly, so the net current into the stage's
# output, starve (1 - exp(-(v - vm) / (eta VT))), builds over eta VT / rate,
# and it must move the second stage's gates by half the supply:
#   starve (t - tau (1 - exp(-t / tau))) = C_first VDD / 2,  tau = eta VT / rate
proc delay::buffer_lag {folder corner temp vdd devices path starve rate} {
    if {$rate <= 0 || $starve <= 0} {
        fail [format "tsense_delay_%s: the buffer lag needs a rising ramp and a starving current (%.3g V/s, %.3g A)" $path $rate $starve]
    }
    set names [converter::switched_names $path]
    set load 0.0
    foreach role {out_high out_low} {
        lassign [dict get $devices [dict get $names $role]] type w l
        set load [expr {$load + [solve::effective [dict get $devices [dict get $names $role]]] * [gate_capacitance $folder $corner $type $l]}]
    }
    lassign [dict get $devices [dict get $names input]] type w l
    set table [solve::table $folder $type $l $corner]
    set eta [lindex [solve::operating $table $temp 0.0 $starve [solve::effective [dict get $devices [dict get $names input]]]] 1]
    set tau [expr {$eta * [solve::thermal_voltage $temp] / $rate}]
    set charge [expr {$load * 0.5 * $vdd}]
    set low 0.0
    set high [expr {$charge / $starve + $tau}]
    for {set pass 0} {$pass < 80} {incr pass} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$starve * ($middle - $tau * (1.0 - exp(-$middle / $tau))) < $charge} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Gate drive of each switch over its threshold when it conducts: the pass
# switch at node A, the ground switch and the precharge switch at VSS
proc delay::switch_drive {folder corner temp vdd devices path node} {
    set names [converter::switched_names $path]
    set result {}
    foreach {role source} [list pass_switch $node ground_switch 0.0 precharge 0.0] {
        set name [dict get $names $role]
        lassign [dict get $devices $name] type w l
        set table [solve::table $folder $type $l $corner]
        if {$type eq "nfet"} {
            set vsb [expr {min($source, [lindex [dict get $table vsbs] end])}]
            set drive [expr {$vdd - $source}]
        } else {
            set vsb [expr {min($vdd - $source, [lindex [dict get $table vsbs] end])}]
            set drive $source
        }
        set vth [lindex [solve::points $table $temp $vsb] 0 6]
        dict set result $name [expr {$drive - $vth}]
    }
    return $result
}

# Window and code

# Counter code of a window from the st edge (on a clock edge) to the early
# and late buffer edges: rising edges after the early edge up to the late
# one, so both edges truncate
proc delay::code {early late period} {
    if {$early > $late} {
        lassign [list $early $late] late early
    }
    return [expr {int(floor($late / $period)) - int(floor($early / $period))}]
}

# First clock edge after the late edge, where done is asserted (s)
proc delay::done {late period} {
    return [expr {(floor($late / $period) + 1) * $period}]
}

# Residual after a two-point trim at the range ends: each reading is the
# straight line through the windows at low and high. temps and windows rise
# together. Returns {largest-magnitude residual, its temperature}.
proc delay::window_of {temps windows temp} {
    set index [lsearch -exact -real $temps $temp]
    if {$index < 0} {
        fail "no window predicted at [format %g $temp] C"
    }
    return [lindex $windows $index]
}

proc delay::residual_two {temps windows low high} {
    set w_low [window_of $temps $windows $low]
    set w_high [window_of $temps $windows $high]
    if {$w_low == $w_high} {
        fail "the window is the same at [format %g $low] and [format %g $high] C, so no trim can read it"
    }
    set worst {0.0 ""}
    foreach temp $temps window $windows {
        if {$temp < $low - 1e-9 || $temp > $high + 1e-9} {
            continue
        }
        set reading [expr {$low + ($high - $low) * ($w_low - $window) / ($w_low - $w_high)}]
        set error [expr {$reading - $temp}]
        if {[lindex $worst 1] eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $temp]
        }
    }
    return $worst
}

# Residual after a one-point trim at middle with a fixed gain (window per
# kelvin, positive when the window falls with temperature)
proc delay::residual_one {temps windows low high middle gain} {
    set w_middle [window_of $temps $windows $middle]
    set worst {0.0 ""}
    foreach temp $temps window $windows {
        if {$temp < $low - 1e-9 || $temp > $high + 1e-9} {
            continue
        }
        set error [expr {$middle + ($w_middle - $window) / $gain - $temp}]
        if {[lindex $worst 1] eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $temp]
        }
    }
    return $worst
}

# Least gain over the steps between the bench temperatures, in codes per
# kelvin: {gain, lower temperature of the step}
proc delay::least_gain {temps windows period} {
    set least ""
    for {set index 1} {$index < [llength $temps]} {incr index} {
        set cold [lindex $temps [expr {$index - 1}]]
        set hot [lindex $temps $index]
        set step [expr {([lindex $windows [expr {$index - 1}]] - [lindex $windows $index]) / (($hot - $cold) * $period)}]
        if {$least eq "" || $step < [lindex $least 0]} {
            set least [list $step $cold]
        }
    }
    return $least
}

# Eq. 9: the window linear about t0, from each delay and its relative slope
# there (tp falls and tc rises with temperature):
#   W(T) = (tp0 - tc0) - (tp0 kp + tc0 kc) (T - t0)
# Returns {offset slope}, slope in s/K
proc delay::eq9 {tp0 tc0 kp kc} {
    return [list [expr {$tp0 - $tc0}] [expr {$tp0 * $kp + $tc0 * $kc}]]
}

# Supply charge of one repeated cycle: the conversion from the st rise to
# done, the precharge that refills both capacitors, up to the next st rise.
# During the conversion each capacitor gives its follower's charge; it is
# refilled from VDD at the precharge, while the follower draws from VDD
# directly. A capacitor that has fallen to its follower's source stops
# there. Steady branches draw all cycle; a starved stage draws while its
# input device is on: an nfet input from the precharge to its edge, a
# pfet input from its edge to done.
#   paths: per path {capacitance current source delay starve}
# Returns {cycle charge}.
proc delay::cycle_charge {vdd period precharge steady paths input} {
    set late 0.0
    foreach path $paths {
        set late [expr {max($late, [lindex $path 3])}]
    }
    set done [done $late $period]
    set cycle [expr {$done + $precharge}]
    set charge [expr {$steady * $cycle}]
    foreach path $paths {
        lassign $path capacitance current source edge starve
        set end [expr {max($vdd - $current * $done / $capacitance, $source)}]
        set charge [expr {$charge + $capacitance * ($vdd - $end) + $current * $precharge}]
        if {$input eq "nfet"} {
            set charge [expr {$charge + $starve * ($edge + $precharge)}]
        } else {
            set charge [expr {$charge + $starve * ($done - $edge)}]
        }
    }
    return [list $cycle $charge]
}

# Supply charge of one repeated cycle of the switched converters. While
# the ramp rises, its mirror's current flows back to VDD through the
# capacitor hung from it, so the supply pays only the sink's share; at the
# precharge the switch empties the ramp node, the capacitor draws C V_end
# from VDD, and the mirror's current flows to VSS. A pfet-input stage
# draws from the precharge to its edge.
#   paths: per path {capacitance current edge starve sink threshold},
#   current the mirror's near the threshold, where the ramp goes on after
#   its edge
# Returns {cycle charge}.
proc delay::cycle_switched {vdd period precharge steady paths floor} {
    set late 0.0
    foreach path $paths {
        set late [expr {max($late, [lindex $path 2])}]
    }
    set done [done $late $period]
    set cycle [expr {$done + $precharge}]
    set charge [expr {$steady * $cycle}]
    foreach path $paths {
        lassign $path capacitance current edge starve sink threshold
        set end [expr {min($threshold + $current * ($done - $edge) / $capacitance, $vdd - $floor)}]
        set charge [expr {$charge + $capacitance * $end + ($current + $sink) * $precharge \
            + $sink * $done + $starve * ($edge + $precharge)}]
    }
    return [list $cycle $charge]
}

# Current of the ramp's sink near the threshold
proc delay::sink_draw {folder corner temp law v} {
    set sink [dict get $law sink]
    return [converter::sink_current $folder nfet [dict get $sink l] $corner $temp \
        [dict get $sink unit] [dict get $sink units] $v [dict get $sink reference]]
}

# Sizing

# Both paths alike: a replica diode of replica_units on as many feed units
# from vbp, its current taken back out of the input node by as many sink
# units on vbn, a follower of follower_ratio times the replica's units (the
# same current density at the design point), a resistor that passes the
# follower's nominal current at Tx, equal capacitors for the delay scale,
# and a starved buffer. Cp = Cc and Ip = Ic at Tx put Tx at design_c.
proc delay::design_resistor {spec folder sizes} {
    set settings [dict get $spec delay]
    set knobs [converter_settings $settings]
    set size_settings [dict get $spec size]
    set typical [size::typical $spec]
    set design_temp [dict get $size_settings design_c]
    set vdd [dict get $spec supply_v]
    set mirror_l [dict get $size_settings mirror_l_um]
    set replica_units [dict get $knobs replica_units]
    set ratio [dict get $knobs follower_ratio]
    set input [dict get $settings buffer_input]
    set other [expr {$input eq "nfet" ? "pfet" : "nfet"}]
    set starve_units [expr {max(1, round([dict get $spec buffer starve_na] / [dict get $size_settings unit_na]))}]
    set buffer [dict get $spec buffer $input]
    set side [dict get $settings cap_unit_um]

    # core points at every corner and bench temperature
    set points {}
    foreach corner [dict keys [dict get $spec corners]] {
        foreach temp [size::bench $spec] {
            dict set points [list $corner $temp] [size::point $sizes $folder $corner $temp $vdd]
        }
    }

    # follower length: the longest unit whose gates keep 4 VT and the
    # design margin under the rail everywhere; else the lowest gates
    set lengths [lsort -real -decreasing [size::lengths $spec nfet]]
    set chosen ""
    foreach l $lengths {
        set worst ""
        dict for {key point} $points {
            lassign $key corner temp
            set table [solve::table $folder nfet $l $corner]
            set feed [expr {$replica_units * [dict get $point bias punit]}]
            foreach kind {ptat ctat} {
                set vin [dict get $point $kind output]
                set gate [expr {$vin + [converter::vgs $table $temp $vin $feed $replica_units]}]
                set excess [expr {$vdd - $gate - [size::vt_floor $temp]}]
                if {$worst eq "" || $excess < $worst} {
                    set worst $excess
                }
            }
        }
        if {$worst >= $size::margin} {
            set chosen $l
            break
        }
    }
    set notes {}
    if {$chosen eq ""} {
        set chosen [lindex $lengths end]
        lappend notes [format "delay: no nfet unit length keeps both follower gates %.0f mV under VDD less 4 VT; the shortest, %g um, gives the lowest gates" \
            [expr {$size::margin * 1e3}] $chosen]
    }

    set point [size::point $sizes $folder $typical $design_temp $vdd]
    set bias [dict get $point bias]
    set target [expr {$ratio * $replica_units * [dict get $bias punit]}]
    set table [solve::table $folder nfet $chosen $typical]
    set resistors [solve::table $folder xhigh_po "" $typical]
    set unit_r [solve::resistance $resistors $design_temp $size::resistor_w 1.0]
    set head [solve::resistance $resistors $design_temp $size::resistor_w 0.0]
    set starve [expr {$starve_units * ($input eq "nfet" ? [dict get $bias punit] : [dict get $bias nunit])}]
    set vm [threshold $spec $folder $typical $design_temp $input $starve]
    set capacitance [expr {$target * [dict get $settings delay_us] * 1e-6 / ($vdd - $vm)}]
    set unit_c [capacitance $folder $typical [list mim $side $side 1 {}]]
    set cap_units [expr {max(1, round($capacitance / $unit_c))}]

    foreach path {p c} kind {ptat ctat} {
        set names [converter::names $path]
        set vin [dict get $point $kind output]
        set gate [expr {$vin + [converter::vgs $table $design_temp $vin [expr {$replica_units * [dict get $bias punit]}] $replica_units]}]
        set source [converter::follower_source $table $design_temp $gate [expr {$ratio * $replica_units}] "" $target]
        set length [expr {($source / $target - $head) / ($unit_r - $head)}]
        set segments [expr {max(1, int(ceil(($length + $solve::bend_um) / ($size::segment_max + $solve::bend_um))))}]
        set segment [expr {($length - ($segments - 1) * $solve::bend_um) / $segments}]
        set port [expr {$path eq "p" ? "vptat" : "vctat"}]
        set rail [expr {$input eq "nfet" ? "VSS" : "VDD"}]
        set starve_rail [expr {$input eq "nfet" ? "VDD" : "VSS"}]
        set starve_line [expr {$input eq "nfet" ? "vbp" : "vbn"}]
        set cell [dict create \
            [dict get $names follower] [list nfet 5 $chosen [expr {$ratio * $replica_units}] {ramp gate source VSS}] \
            [dict get $names replica] [list nfet 5 $chosen $replica_units [list gate gate $port VSS]] \
            [dict get $names feed] [list pfet 5 [dict get $mirror_l pfet] $replica_units {gate vbp VDD VDD}] \
            [dict get $names sink] [list nfet 5 [dict get $mirror_l nfet] $replica_units [list $port vbn VSS VSS]] \
            [dict get $names resistor] [list xhigh_po $size::resistor_w [format %.2f $segment] $segments {source VSS VSS}] \
            [dict get $names capacitor] [list mim $side $side $cap_units {ramp VSS}] \
            [dict get $names input] [list $input [dict get $buffer w_um] [dict get $buffer l_um] 1 [list first ramp $rail $rail]] \
            [dict get $names starve] [list $other 5 [dict get $mirror_l $other] $starve_units [list first $starve_line $starve_rail $starve_rail]]]
        dict set sizes tsense_delay_$path $cell
    }
    return [list $sizes $notes]
}

# Switched converters. The copy MD1 takes mirror units of MP4 at ptat_density
# times under MP4's current density, the copy MD6 MC6's units at
# ctat_density (d) times under MC6's at MD6's bias. Each switched
# capacitor passes its path's current at tt and design_c; Cp and Cc are
# equal and set the delay; MD6's unit count then trims Tx onto design_c,
# and the lead network at the gate line of MD7 and MD8 is the least that
# keeps the loop's phase margin.
proc delay::design_switched {spec folder sizes} {
    variable margin_design
    set settings [dict get $spec delay]
    set knobs [converter_settings $settings]
    set size_settings [dict get $spec size]
    set typical [size::typical $spec]
    set design_temp [dict get $size_settings design_c]
    set vdd [dict get $spec supply_v]
    set mirror_l [dict get $size_settings mirror_l_um]
    set clock [expr {[dict get $spec clock_mhz] * 1e6}]
    lassign [converter::phases $knobs $clock] period phase
    set frequency [expr {1.0 / $period}]
    set point [size::point $sizes $folder $typical $design_temp $vdd]
    set bias [dict get $point bias]
    set side [dict get $settings cap_unit_um]
    set small [dict get $knobs switched_unit_um]
    set unit_small [capacitance $folder $typical [list mim $small $small 1 {}]]
    set unit_large [capacitance $folder $typical [list mim $side $side 1 {}]]
    set pfet_l [dict get $knobs mirror_l_um]
    set mirror_units [dict get $knobs mirror_units]
    set bias_units [dict get $knobs bias_units]
    set nl [dict get $mirror_l nfet]
    lassign [switch_size $spec nfet] nw nsl
    lassign [switch_size $spec pfet] pw psl
    set buffer [dict get $spec buffer pfet]
    set out_n [dict get $spec buffer nfet]
    variable first_drop

    # PTAT copy and its switched capacitor
    set stages [solve::stage_count $sizes tsense_ptat]
    lassign [lindex [solve::chain_names ptat $stages] end] - follower
    set mp4 [dict get $sizes tsense_ptat $follower]
    set i4 [lindex [dict get $point ptat currents] end 1]
    set ptat_current [expr {[dict get $knobs ptat_na] * 1e-9}]
    set copy_units [expr {max(1, round([solve::effective $mp4] * $ptat_current / ($i4 * [dict get $knobs ptat_density])))}]
    set vptat [dict get $point ptat output]
    set charge [expr {$ptat_current / $frequency - [converter::charge $folder $typical nfet $design_temp $vptat 0.0]}]
    set ptat_switched [expr {max(1, round($charge / ($vptat * $unit_small)))}]

    # CTAT copy at d times under MC6's density, and its switched capacitor
    set stages [solve::stage_count $sizes tsense_ctat]
    lassign [lindex [solve::chain_names ctat $stages] end] - follower
    set mc6 [dict get $sizes tsense_ctat $follower]
    set i6 [lindex [dict get $point ctat currents] end 1]
    set bias_current [expr {$bias_units * [dict get $bias nunit]}]
    set follower_units [expr {max(1, round([dict get $knobs ctat_density] * $bias_current * [solve::effective $mc6] / $i6))}]
    set nodes [dict get $point ctat nodes]
    set vctat [dict get $point ctat output]
    set well [expr {$vdd - [lindex $nodes end-1 1]}]
    set table [solve::table $folder pfet [lindex $mc6 2] $typical]
    set start [expr {$i6 * $follower_units / [solve::effective $mc6]}]
    set node [expr {$vctat - [converter::move $table $design_temp [expr {$well - $vctat}] $start $follower_units $bias_current]}]
    set ctat_current [expr {[dict get $knobs ctat_na] * 1e-9}]
    set charge [expr {$ctat_current / $frequency - [converter::charge $folder $typical pfet $design_temp $node 0.0]}]
    set ctat_switched [expr {max(1, round($charge / ($node * $unit_small)))}]

    # equal ramp capacitors for the delay at the mean of both currents
    set starve [expr {[dict get $knobs starve_units] * [dict get $bias nunit]}]
    set vm [threshold $spec $folder $typical $design_temp pfet $starve]
    set capacitance [expr {0.5 * ($ptat_current + $ctat_current) * [dict get $settings delay_us] * 1e-6 / $vm}]
    set cap_units [expr {max(1, round($capacitance / $unit_large))}]
    set smoothing_p [expr {max(1, round([dict get $knobs smoothing_pf ptat] * 1e-12 / $unit_small))}]
    set smoothing_c [expr {max(1, round([dict get $knobs smoothing_pf ctat] * 1e-12 / $unit_small))}]

    # cascodes and their lines: the NMOS line's diode at its cascodes'
    # current density, its resistor for the first guess of the drop
    # (refined by centre_lines); MD18 starts at MD6's density, MD4, MD5 and
    # MD13 at MD20's
    set cascode_pl [dict get $knobs cascode_l_um pfet]
    set cascode_nl [dict get $knobs cascode_l_um nfet]
    set pl [dict get $mirror_l pfet]
    set line_units [dict get $knobs line_units]
    set ctat_line_ohm [expr {$first_drop / ($line_units * [dict get $bias punit])}]
    set replica_current [expr {($line_units - 1) * [dict get $bias punit]}]
    set replica_units [expr {max(1, round($follower_units * $replica_current / $bias_current))}]
    set held_units [expr {max(1, round($ctat_current / [dict get $bias nunit]))}]
    set ptat_cascode_units [expr {max(1, round($ptat_current / [dict get $bias nunit]))}]

    foreach path {p c} {
        set names [converter::switched_names $path]
        set out [expr {$path eq "p" ? "outp" : "outc"}]
        set cell [dict create \
            [dict get $names input] [list pfet [dict get $buffer w_um] [dict get $buffer l_um] 1 {first ramp VDD VDD}] \
            [dict get $names starve] [list nfet 5 $nl [dict get $knobs starve_units] {first vbn VSS VSS}] \
            [dict get $names out_high] [list pfet [dict get $buffer w_um] [dict get $buffer l_um] 1 [list $out first VDD VDD]] \
            [dict get $names out_low] [list nfet [dict get $out_n w_um] [dict get $out_n l_um] 1 [list $out first VSS VSS]] \
            [dict get $names capacitor] [list mim $side $side $cap_units {ramp VDD}] \
            [dict get $names precharge] [list nfet $nw $nsl 1 {ramp stb VSS VSS}] \
            [dict get $names st_high] [list pfet $pw $psl 1 {stb st VDD VDD}] \
            [dict get $names st_low] [list nfet $nw $nsl 1 {stb st VSS VSS}] \
            [dict get $names ground_switch] [list nfet $nw $nsl 1 {s phi2 VSS VSS}]]
        # swap: with sw low each pair's first device takes the diode side
        dict set cell [dict get $names swap_high] [list pfet $pw $psl 1 {swb sw VDD VDD}]
        dict set cell [dict get $names swap_low] [list nfet $nw $nsl 1 {swb sw VSS VSS}]
        if {$path eq "p"} {
            dict set cell MD1 [list nfet 5 [lindex $mp4 2] $copy_units {d g2 a VSS}]
            dict set cell MD2 [list pfet 5 $pfet_l $mirror_units {p2 d VDD VDD}]
            dict set cell MD3 [list pfet 5 $pfet_l $mirror_units {p3 d VDD VDD}]
            # the trim stack from e3: its units in series
            set stack [dict get $knobs trim_units]
            for {set index 1} {$index <= $stack} {incr index} {
                set upper_net [expr {$index == 1 ? "e3" : "t[expr {$index - 1}]"}]
                set lower_net [expr {$index == $stack ? "VSS" : "t$index"}]
                dict set cell MDT$index [list nfet 5 $nl 1 [list $upper_net vbn $lower_net VSS]]
            }
            dict set cell MD4 [list pfet 5 $cascode_pl $ptat_cascode_units {d vcc e2 VDD}]
            dict set cell MD5 [list pfet 5 $cascode_pl $ptat_cascode_units {ramp vcc e3 VDD}]
            foreach index {1 2 3 4} nets {{p2 sw e2 VDD} {p3 sw e3 VDD} {p2 swb e3 VDD} {p3 swb e2 VDD}} {
                dict set cell [dict get $names swap$index] [list pfet $pw $psl 1 $nets]
            }
            dict set cell [dict get $names pass_switch] [list nfet $nw $nsl 1 {a phi1 s VSS}]
            dict set cell [dict get $names switched] [list mim $small $small $ptat_switched {s VSS}]
            dict set cell [dict get $names smoothing] [list mim $small $small $smoothing_p {a VSS}]
        } else {
            dict set cell MD6 [list pfet 5 [lindex $mc6 2] $follower_units {x h3 a c2}]
            dict set cell MD9 [list nfet 5 $nl $bias_units {p9 vbn VSS VSS}]
            dict set cell MD7 [list pfet 5 $pfet_l $mirror_units {p7 x VDD VDD}]
            dict set cell MD8 [list pfet 5 $pfet_l $mirror_units {p8 x VDD VDD}]
            dict set cell MD10 [list nfet 5 $nl $bias_units {p10 vbn VSS VSS}]
            dict set cell MD13 [list pfet 5 $cascode_pl $held_units {ramp vcc y VDD}]
            dict set cell MD14 [list nfet 5 $cascode_nl $bias_units {x vcn n9 VSS}]
            dict set cell MD15 [list nfet 5 $cascode_nl $bias_units {y vcn n10 VSS}]
            dict set cell MD16 [list nfet 5 $cascode_nl $line_units {vcn vcn k VSS}]
            dict set cell MD17 [list pfet 5 $pl $line_units {vcn vbp VDD VDD}]
            dict set cell RKC [serpentine $folder $spec $ctat_line_ohm {k VSS VSS}]
            dict set cell MD18 [list pfet 5 [lindex $mc6 2] $replica_units {VSS h3 r c2}]
            dict set cell MD19 [list pfet 5 $pl $line_units {r vbp VDD VDD}]
            dict set cell MD20 [list pfet 5 $cascode_pl 1 {vcc vcc r VDD}]
            dict set cell MD21 [list nfet 5 $nl 1 {vcc vbn VSS VSS}]
            foreach index {1 2 3 4} nets {{p7 sw a VDD} {p8 sw y VDD} {p7 swb y VDD} {p8 swb a VDD}} {
                dict set cell [dict get $names swap$index] [list pfet $pw $psl 1 $nets]
            }
            foreach index {5 6 7 8} nets {{p9 swb n9 VSS} {p10 swb n10 VSS} {p9 sw n10 VSS} {p10 sw n9 VSS}} {
                dict set cell [dict get $names swap$index] [list nfet $nw $nsl 1 $nets]
            }
            dict set cell [dict get $names pass_switch] [list pfet $pw $psl 1 {a phi1b s VDD}]
            dict set cell [dict get $names phase_high] [list pfet $pw $psl 1 {phi1b phi1 VDD VDD}]
            dict set cell [dict get $names phase_low] [list nfet $nw $nsl 1 {phi1b phi1 VSS VSS}]
            dict set cell [dict get $names switched] [list mim $small $small $ctat_switched {s VSS}]
            dict set cell [dict get $names smoothing] [list mim $small $small $smoothing_c {a VSS}]
            dict set cell [dict get $names hold] [list nfet $nw $nsl 1 {x hold VSS VSS}]
            dict set cell [dict get $names hold_high] [list pfet $pw $psl 1 {hold a VDD VDD}]
            dict set cell [dict get $names hold_low] [list nfet $nw $nsl 1 {hold a VSS VSS}]
        }
        dict set sizes tsense_delay_$path $cell
    }

    # the lines move MD9's bias and MD8's copy, so Tx is trimmed again
    # after them, and MD18 follows the new MD6
    set sizes [compensate $spec $folder $sizes]
    set sizes [trim $spec $folder $sizes $typical $design_temp $vdd]
    set sizes [hold_node $spec $folder $sizes]
    set sizes [centre_lines $spec $folder $sizes]
    set sizes [trim $spec $folder $sizes $typical $design_temp $vdd]
    set sizes [hold_node $spec $folder $sizes]
    return [list $sizes {}]
}

# xhigh_po serpentine of a resistance at tt and the middle of the range
proc delay::serpentine {folder spec ohms nets} {
    set resistors [solve::table $folder xhigh_po "" [size::typical $spec]]
    set mid [size::mid_temp $spec]
    set sheet [solve::resistance $resistors $mid $size::resistor_w 1.0]
    set head [solve::resistance $resistors $mid $size::resistor_w 0.0]
    set length [expr {($ohms - $head) / ($sheet - $head)}]
    if {$length <= 0} {
        fail [format "a resistor of %.3g ohm is shorter than the xhigh_po head" $ohms]
    }
    set segments [expr {max(1, int(ceil(($length + $solve::bend_um) / ($size::segment_max + $solve::bend_um))))}]
    set segment [expr {($length - ($segments - 1) * $solve::bend_um) / $segments}]
    return [list xhigh_po $size::resistor_w [format %.2f $segment] $segments $nets]
}

# MD18's units that centre MD8's drain on node A where the swap comes: the
# gap's greatest and least over the corners, the range's ends and the
# supplies lie equally far either side. More units lower r and MD8's drain.
proc delay::hold_node {spec folder sizes} {
    set points {}
    lassign [dict get $spec range_c] low high
    foreach corner [dict keys [dict get $spec corners]] {
        foreach vdd [size::supplies $spec] {
            foreach temp [list $low $high] {
                lappend points [list $corner $temp $vdd [size::point $sizes $folder $corner $temp $vdd]]
            }
        }
    }
    set best ""
    set units [lindex [dict get $sizes tsense_delay_c MD18] 3]
    set tried {}
    for {set step 0} {$step < 40} {incr step} {
        if {[dict exists $tried $units]} {
            break
        }
        dict set sizes tsense_delay_c MD18 [lreplace [dict get $sizes tsense_delay_c MD18] 3 3 $units]
        set gaps {}
        foreach item $points {
            lassign $item corner temp vdd point
            set figures [path $spec [dict get $spec delay] $sizes $folder $corner $temp $vdd $point c extracted]
            lappend gaps [dict get $figures gaps MD7/MD8]
        }
        set middle [expr {0.5 * ([::tcl::mathfunc::max {*}$gaps] + [::tcl::mathfunc::min {*}$gaps])}]
        dict set tried $units $middle
        if {$best eq "" || abs($middle) < abs([lindex $best 1])} {
            set best [list $units $middle]
        }
        # the gap is node A less MD8's drain, so a positive middle asks for a
        # higher drain, fewer units
        set units [expr {$middle < 0 ? $units + 1 : max(1, $units - 1)}]
    }
    dict set sizes tsense_delay_c MD18 [lreplace [dict get $sizes tsense_delay_c MD18] 3 3 [lindex $best 0]]
    return $sizes
}

# The NMOS cascode line's resistor, so that the least headroom of MD9 and
# MD10 equals that of their cascodes over the corners, bench temperatures
# and supplies. Both margins are straight in
# the drop I R, so two trials give the resistance where they meet.
proc delay::centre_lines {spec folder sizes} {
    set settings [dict get $spec delay]
    set points {}
    foreach corner [dict keys [dict get $spec corners]] {
        foreach vdd [size::supplies $spec] {
            foreach temp [size::bench $spec] {
                lappend points [list $corner $temp $vdd [size::point $sizes $folder $corner $temp $vdd]]
            }
        }
    }
    foreach path {c} resistor {RKC} nets {{k VSS VSS}} under {{MD9 MD10}} over {{MD14 MD15}} {
        set cell tsense_delay_$path
        set size [dict get $sizes $cell $resistor]
        set ohms [converter::resistor_value $folder [size::typical $spec] [size::mid_temp $spec] $size]
        set trials {}
        foreach scale {1.0 1.25} {
            set trial [expr {$ohms * $scale}]
            dict set sizes $cell $resistor [serpentine $folder $spec $trial $nets]
            set trial [converter::resistor_value $folder [size::typical $spec] [size::mid_temp $spec] [dict get $sizes $cell $resistor]]
            set low ""
            set high ""
            foreach item $points {
                lassign $item corner temp vdd point
                set floor [expr {[size::vt_floor $temp] + $size::margin}]
                set vds [dict get [path $spec $settings $sizes $folder $corner $temp $vdd $point $path extracted] vds]
                foreach name $under {
                    set low [expr {$low eq "" ? [dict get $vds $name] - $floor : min($low, [dict get $vds $name] - $floor)}]
                }
                foreach name $over {
                    set high [expr {$high eq "" ? [dict get $vds $name] - $floor : min($high, [dict get $vds $name] - $floor)}]
                }
            }
            lappend trials [list $trial $low $high]
        }
        lassign $trials first second
        lassign $first r1 low1 high1
        lassign $second r2 low2 high2
        set slope [expr {(($low2 - $high2) - ($low1 - $high1)) / ($r2 - $r1)}]
        if {$slope <= 0} {
            fail "$cell $resistor: the headroom under its cascodes does not grow with the line's drop ([format %.1f [expr {$low1 * 1e3}]] and [format %.1f [expr {$low2 * 1e3}]] mV over the floor)"
        }
        set best [expr {$r1 - ($low1 - $high1) / $slope}]
        set best [expr {min(max($best, 0.25 * $r1), 4.0 * $r1)}]
        dict set sizes $cell $resistor [serpentine $folder $spec $best $nets]
    }
    return $sizes
}

proc delay::switch_size {spec type} {
    if {![dict exists $spec switch $type]} {
        fail "the spec has no $type switch (key 'switch $type')"
    }
    return [list [dict get $spec switch $type w_um] [dict get $spec switch $type l_um]]
}

# Lead network on the gate line of MD7 and MD8: of the MIM units and
# xhigh_po lengths tried, the least capacitance (the line's slew) whose
# phase margin holds at every corner and bench temperature with the design
# margin, then the shortest resistor. The loop's other figures are taken
# once without the network.
proc delay::compensate {spec folder sizes} {
    variable margin_design
    variable zero_units
    variable zero_mohm
    set settings [dict get $spec delay]
    set knobs [converter_settings $settings]
    set vdd [dict get $spec supply_v]
    set limit [expr {[dict get $settings phase_margin_deg] + $margin_design}]
    set small [dict get $knobs switched_unit_um]
    set loops {}
    foreach corner [dict keys [dict get $spec corners]] {
        set unit [capacitance $folder $corner [list mim $small $small 1 {}]]
        set resistors [solve::table $folder xhigh_po "" $corner]
        foreach temp [size::bench $spec] {
            set point [size::point $sizes $folder $corner $temp $vdd]
            set result [path $spec $settings $sizes $folder $corner $temp $vdd $point c extracted]
            set sheet [solve::resistance $resistors $temp $size::resistor_w 1.0]
            set head [solve::resistance $resistors $temp $size::resistor_w 0.0]
            lappend loops [list [dict get $result loop] [expr {[dict get $result switched] + 0.0}] $unit $sheet $head]
        }
    }
    set best ""
    foreach units $zero_units {
        foreach mohm $zero_mohm {
            set worst ""
            foreach item $loops {
                lassign $item loop switched unit sheet head
                set trial [dict replace $loop cz [expr {$units * $unit}] rz [expr {$mohm * 1e6}]]
                set margin [expr {min([lindex [converter::loop $trial] 0], \
                    [lindex [converter::loop [dict replace $trial ca [expr {[dict get $trial ca] + $switched}]]] 0])}]
                if {$worst eq "" || $margin < $worst} {
                    set worst $margin
                }
            }
            if {$worst >= $limit} {
                set best [list $units $mohm]
                break
            }
        }
        if {$best ne ""} {
            break
        }
    }
    if {$best eq ""} {
        return $sizes
    }
    lassign $best units mohm
    dict set sizes tsense_delay_c RZC [serpentine $folder $spec [expr {$mohm * 1e6}] {x z VSS}]
    dict set sizes tsense_delay_c CZC [list mim $small $small $units {z VDD}]
    return $sizes
}

# Tx onto design_c at tt: Cc in whole units to the ratio of the delays,
# then MD6's unit count by bisection, since more units lower node A and
# lengthen the CTAT delay
proc delay::trim {spec folder sizes corner temp vdd} {
    set point [size::point $sizes $folder $corner $temp $vdd]
    set both [both $spec $sizes $folder $corner $temp $vdd $point extracted]
    set size [dict get $sizes tsense_delay_c Cc]
    set units [expr {max(1, round([lindex $size 3] * [dict get $both p delay] / [dict get $both c delay]))}]
    dict set sizes tsense_delay_c Cc [lreplace $size 3 3 $units]
    set nominal [lindex [dict get $sizes tsense_delay_c MD6] 3]
    set low [expr {max(1, $nominal / 4)}]
    set high [expr {$nominal * 4}]
    set window_low [trial_window $spec $folder $sizes $corner $temp $vdd $point $low]
    set window_high [trial_window $spec $folder $sizes $corner $temp $vdd $point $high]
    if {($window_low > 0) == ($window_high > 0)} {
        fail [format "Tx: no MD6 unit count from %d to %d puts the window's sign change at %g C at %s (windows %.1f and %.1f us); move delay switched ctat_density or the currents" \
            $low $high $temp $corner [expr {$window_low * 1e6}] [expr {$window_high * 1e6}]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set window [trial_window $spec $folder $sizes $corner $temp $vdd $point $middle]
        if {($window > 0) == ($window_low > 0)} {
            set low $middle
            set window_low $window
        } else {
            set high $middle
            set window_high $window
        }
    }
    set units [expr {abs($window_low) <= abs($window_high) ? $low : $high}]
    dict set sizes tsense_delay_c MD6 [lreplace [dict get $sizes tsense_delay_c MD6] 3 3 $units]
    return $sizes
}

proc delay::trial_window {spec folder sizes corner temp vdd point units} {
    dict set sizes tsense_delay_c MD6 [lreplace [dict get $sizes tsense_delay_c MD6] 3 3 $units]
    return [dict get [both $spec $sizes $folder $corner $temp $vdd $point extracted] window]
}

proc delay::design {spec folder sizes} {
    if {[dict get $spec delay converter] eq "xhigh_po"} {
        return [design_resistor $spec $folder $sizes]
    }
    return [design_switched $spec $folder $sizes]
}

# Predictions

# Both paths and the window at one point of the core's predictions
proc delay::both {spec sizes folder corner temp vdd point set} {
    set settings [dict get $spec delay]
    set result {}
    foreach path {p c} {
        dict set result $path [path $spec $settings $sizes $folder $corner $temp $vdd $point $path $set]
    }
    dict set result window [expr {[dict get $result p delay] - [dict get $result c delay]}]
    return $result
}

proc delay::window_at {spec sizes folder corner temp vdd set} {
    set point [size::point $sizes $folder $corner $temp $vdd]
    return [dict get [both $spec $sizes $folder $corner $temp $vdd $point $set] window]
}

# Tx: where the window changes sign, bracketed on the rows and refined by
# bisection; "" when it keeps one sign
proc delay::tx {spec sizes folder corner vdd set temps windows} {
    variable tx_tolerance
    for {set index 1} {$index < [llength $temps]} {incr index} {
        set low [lindex $temps [expr {$index - 1}]]
        set high [lindex $temps $index]
        set w_low [lindex $windows [expr {$index - 1}]]
        set w_high [lindex $windows $index]
        if {$w_low == 0} {
            return $low
        }
        if {($w_low > 0) != ($w_high > 0)} {
            while {$high - $low > $tx_tolerance} {
                set middle [expr {0.5 * ($low + $high)}]
                set w_middle [window_at $spec $sizes $folder $corner $middle $vdd $set]
                if {($w_middle > 0) == ($w_low > 0)} {
                    set low $middle
                    set w_low $w_middle
                } else {
                    set high $middle
                }
            }
            return [expr {0.5 * ($low + $high)}]
        }
    }
    return ""
}

# Every figure of one corner and resistor set, from the core's rows at the
# nominal supply
proc delay::evaluate {spec sizes folder corner rows set} {
    variable slope_step
    set settings [dict get $spec delay]
    set vdd [dict get $spec supply_v]
    set period [expr {1e-6 / [dict get $spec clock_mhz]}]
    lassign [dict get $spec range_c] low high
    set middle [size::mid_temp $spec]

    set temps {}
    set windows {}
    set points {}
    set cores {}
    set others {}
    set bench [size::bench $spec]
    foreach row $rows {
        lassign $row supply temp point
        # under the range no invariant reads the delays, and at -40 C the
        # CTAT node A falls under what the pfet pass switch's table holds
        if {$temp < $low - 1e-9} {
            continue
        }
        if {abs($supply - $vdd) > 1e-9} {
            # the switched paths' headroom and pairs at the other supplies
            if {[dict get $settings converter] eq "switched" && [lsearch -exact -real $bench $temp] >= 0} {
                set both [both $spec $sizes $folder $corner $temp $supply $point $set]
                foreach path {p c} {
                    dict set others [key $temp] [format %g $supply] $path \
                        [dict create vds [dict get $both $path vds] gaps [dict get $both $path gaps]]
                }
            }
            continue
        }
        set both [both $spec $sizes $folder $corner $temp $vdd $point $set]
        lappend temps $temp
        lappend windows [dict get $both window]
        dict set points [key $temp] $both
        dict set cores [key $temp] $point
    }
    dict for {temp supplies} $others {
        if {[dict exists $points $temp]} {
            dict set points $temp supplies $supplies
        }
    }
    set result [dict create temps $temps windows $windows points $points]
    dict set result tx [tx $spec $sizes $folder $corner $vdd $set $temps $windows]

    # tp and tc at the design temperature
    set design [dict get $spec size design_c]
    set at [both $spec $sizes $folder $corner $design $vdd [size::point $sizes $folder $corner $design $vdd] $set]
    dict set result design [dict create temp $design tp [dict get $at p delay] tc [dict get $at c delay]]

    # codes and the least gain at the bench temperatures
    set codes {}
    set bench_windows {}
    foreach temp $bench {
        set item [dict get $points [key $temp]]
        set tp [dict get $item p delay]
        set tc [dict get $item c delay]
        lappend codes [code $tp $tc $period]
        lappend bench_windows [dict get $item window]
    }
    dict set result codes $codes
    dict set result gain [least_gain $bench $bench_windows $period]

    # eq. 9 about the middle of the range
    set slopes {}
    foreach path {p c} sign {-1 1} {
        foreach name {t0 cold hot} temp [list $middle [expr {$middle - $slope_step}] [expr {$middle + $slope_step}]] {
            if {![dict exists $points [key $temp]]} {
                fail "no delay predicted at [key $temp] C for the slopes of eq. 9"
            }
            set $name [dict get $points [key $temp] $path delay]
        }
        lappend slopes $t0 [expr {$sign * ($hot - $cold) / (2 * $slope_step * $t0)}]
    }
    lassign $slopes tp0 kp tc0 kc
    lassign [eq9 $tp0 $tc0 $kp $kc] offset slope
    dict set result eq9 [dict create offset $offset slope $slope kp $kp kc $kc t0 $middle \
        windows [lmap temp $bench {expr {$offset - $slope * ($temp - $middle)}}] \
        gain [expr {$slope / $period}]]

    # residuals, late edge
    dict set result residual_two [residual_two $temps $windows $low $high]
    set edges {}
    foreach temp $temps {
        if {$temp >= $low - 1e-9 && $temp <= $high + 1e-9} {
            set item [dict get $points [key $temp]]
            lappend edges [list [expr {max([dict get $item p delay], [dict get $item c delay])}] $temp]
        }
    }
    dict set result late [largest $edges]

    # supply current of a repeated cycle at the bench temperatures
    set precharge [expr {[dict get $settings precharge_periods] * $period}]
    set currents {}
    foreach temp $bench {
        set core [dict get $cores [key $temp]]
        set item [dict get $points [key $temp]]
        set steady [expr {[dict get $core bias i0] + [dict get $core bias istack] + [dict get $core bias sense]}]
        foreach kind {ptat ctat} {
            set steady [expr {$steady + [dict get $core $kind current]}]
        }
        set paths {}
        if {[dict get $settings converter] eq "xhigh_po"} {
            foreach path {p c} {
                set steady [expr {$steady + [dict get $item $path replica_current]}]
                lappend paths [list [dict get $item $path capacitance] [dict get $item $path current] \
                    [dict get $item $path source] [dict get $item $path delay] [dict get $item $path starve]]
            }
            lassign [cycle_charge $vdd $period $precharge $steady $paths [dict get $settings buffer_input]] cycle charge
        } else {
            set steady [expr {$steady + [dict get $item p current] + [dict get $item c total] + \
                [dict get $item p lines] + [dict get $item c lines]}]
            foreach path {p c} {
                set law [dict get $item $path ramp]
                set sink [expr {[llength [dict get $law sink]] ? [sink_draw $folder $corner $temp $law [dict get $item $path threshold]] : 0.0}]
                lappend paths [list [dict get $item $path capacitance] [dict get $item $path ramp_end] \
                    [dict get $item $path delay] [dict get $item $path starve] $sink [dict get $item $path threshold]]
            }
            lassign [cycle_switched $vdd $period $precharge $steady $paths [size::vt_floor $temp]] cycle charge
        }
        lappend currents [list [expr {$charge / $cycle}] $temp $cycle]
    }
    dict set result current [largest $currents]

    # start-up sum at the bench temperatures
    set sums {}
    foreach temp $bench {
        lassign [startup $spec $sizes $folder $corner $temp $vdd [dict get $cores [key $temp]] [dict get $points [key $temp]]] slowest
        lappend sums [concat $slowest $temp]
    }
    lassign [largest $sums] sum chain temp
    dict set result startup [list $sum $chain]
    dict set result startup_temp $temp
    return $result
}

# Item of the greatest first value; the first of equals
proc delay::largest {items} {
    if {![llength $items]} {
        fail "no values to take the greatest of"
    }
    set best [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[lindex $item 0] > [lindex $best 0]} {
            set best $item
        }
    }
    return $best
}

# One-point residual needs the typical corner's gain of the same set
proc delay::one_point {spec results set} {
    lassign [dict get $spec range_c] low high
    set middle [size::mid_temp $spec]
    set typical [dict get $results [size::typical $spec] $set]
    set temps [dict get $typical temps]
    set windows [dict get $typical windows]
    set gain [expr {([window_of $temps $windows $low] - [window_of $temps $windows $high]) / ($high - $low)}]
    dict for {corner sets} $results {
        set item [dict get $sets $set]
        dict set results $corner $set residual_one \
            [residual_one [dict get $item temps] [dict get $item windows] $low $high $middle $gain]
    }
    return $results
}

# corner -> set -> figures
# The switched converters hold no resistor, so the card's set is the
# extracted one and is not evaluated twice
proc delay::predict {spec sizes folder predictions} {
    set results {}
    set resistor [expr {[dict get $spec delay converter] eq "xhigh_po"}]
    dict for {corner rows} $predictions {
        dict set results $corner extracted [evaluate $spec $sizes $folder $corner $rows extracted]
        if {$resistor} {
            dict set results $corner card [evaluate $spec $sizes $folder $corner $rows card]
        } else {
            dict set results $corner card [dict get $results $corner extracted]
        }
    }
    foreach set {extracted card} {
        set results [one_point $spec $results $set]
    }
    return $results
}

# Invariants

# Failing invariants, one line per invariant, device and corner at its
# worst point, with the figure, the corner and the temperature
proc delay::check {spec results} {
    set failures {}
    foreach {invariant line} [findings $spec $results] {
        lappend failures $line
    }
    return $failures
}

# {stopping listed}: the failed lines, split by the delay block's listed
# misses (curvature is the two-point residual, startup the start-up sum)
proc delay::split_listed {spec results} {
    set stopping {}
    set listed {}
    foreach {invariant line} [findings $spec $results] {
        if {$invariant in [dict get $spec delay listed_misses]} {
            lappend listed $line
        } else {
            lappend stopping $line
        }
    }
    return [list $stopping $listed]
}

# {invariant line} pairs of the failing invariants
proc delay::findings {spec results} {
    set settings [dict get $spec delay]
    set vdd [dict get $spec supply_v]
    set period [expr {1e-6 / [dict get $spec clock_mhz]}]
    set top [expr {(1 << [dict get $settings counter_bits]) - 1}]
    set late_limit [expr {2.0 / 3.0 * [dict get $settings timeout_periods] * $period}]
    lassign [dict get $settings tx_band_c] tx_low tx_high
    set bench [size::bench $spec]
    set found {}
    dict for {corner sets} $results {
        set item [dict get $sets extracted]

        if {[dict get $settings converter] eq "switched"} {
            set found [check_switched $spec $item $corner $found]
        }

        # followers: gate under the rail, Vds at the buffer threshold
        foreach temp [expr {[dict get $settings converter] eq "xhigh_po" ? $bench : {}}] {
            set floor [size::vt_floor $temp]
            foreach path {p c} {
                set figures [dict get [point $item $temp] $path]
                set name [dict get [converter::names $path] follower]
                set excess [expr {[dict get $figures headroom] - $floor}]
                if {$excess <= 0} {
                    set found [note $found "$name gate $corner" [expr {-$excess}] [format "%s: gate %.3f V above VDD less 4 VT (%.3f V) at %s" \
                        $name [dict get $figures gate] [expr {$vdd - $floor}] [size::where $corner $temp]]]
                }
                set excess [expr {[dict get $figures vds] - $floor}]
                if {$excess <= 0} {
                    set found [note $found "$name vds $corner" [expr {-$excess}] [format "%s: Vds %.0f mV at the buffer threshold, below 4 VT %.0f mV at %s" \
                        $name [expr {[dict get $figures vds] * 1e3}] [expr {$floor * 1e3}] [size::where $corner $temp]]]
                }
            }
        }

        # code range and sign
        foreach temp $bench code [dict get $item codes] {
            set at [point $item $temp]
            set window [dict get $at window]
            if {$window <= 0} {
                set found [note $found "window $corner" [expr {-$window}] [format "window: flipped at %s, the PTAT edge %.1f us comes before the CTAT edge %.1f us" \
                    [size::where $corner $temp] [expr {[dict get $at p delay] * 1e6}] [expr {[dict get $at c delay] * 1e6}]]]
            } elseif {$code < 1} {
                set found [note $found "code low $corner" [expr {1 - $code}] "code: $code at [size::where $corner $temp], under 1"]
            } elseif {$code > $top} {
                set found [note $found "code high $corner" [expr {$code - $top}] "code: $code at [size::where $corner $temp], above $top"]
            }
        }

        set tx [dict get $item tx]
        if {$tx eq ""} {
            set found [note $found "tx $corner" 1 "Tx: the window keeps one sign from [lindex [dict get $item temps] 0] to [lindex [dict get $item temps] end] C at $corner"]
        } elseif {$tx < $tx_low || $tx > $tx_high} {
            set found [note $found "tx $corner" 1 [format "Tx: %.2f C at %s, outside %g to %g C" $tx $corner $tx_low $tx_high]]
        }

        lassign [dict get $item gain] gain from
        set to [lindex $bench [expr {[lsearch -exact -real $bench $from] + 1}]]
        if {$gain < [dict get $settings gain_codes_k]} {
            set found [note $found "gain $corner" 1 [format "gain: %.2f codes/K at %s between %g and %g C, under %g" \
                $gain $corner $from $to [dict get $settings gain_codes_k]]]
        }

        lassign [dict get $item late] edge temp
        if {$edge > $late_limit} {
            set found [note $found "late $corner" 1 [format "late edge: %.1f us at %s, over two thirds of the time-out (%.1f us)" \
                [expr {$edge * 1e6}] [size::where $corner $temp] [expr {$late_limit * 1e6}]]]
        }

        lassign [dict get $item residual_two] error temp
        if {abs($error) > [dict get $settings curvature_c]} {
            set found [note $found "residual $corner" 1 [format "residual: %.3f C at %s after the two-point trim, over %g C" \
                $error [size::where $corner $temp] [dict get $settings curvature_c]]]
        }

        lassign [dict get $item current] current temp
        if {$current * 1e9 > [dict get $spec current_budget_na]} {
            set found [note $found "current $corner" 1 [format "analog current: %.1f nA at %s over a repeated cycle, over %g nA" \
                [expr {$current * 1e9}] [size::where $corner $temp] [dict get $spec current_budget_na]]]
        }

        lassign [dict get $item startup] sum chain
        if {$sum * 1e6 > [dict get $settings startup_us]} {
            set found [note $found "startup $corner" 1 [format "start-up: %.1f us along the %s chain at %s, over %g us" \
                [expr {$sum * 1e6}] $chain [size::where $corner [dict get $item startup_temp]] [dict get $settings startup_us]]]
        }
    }
    if {[dict get $settings converter] eq "switched"} {
        set found [check_skew $spec $results $found]
    }
    set failures {}
    dict for {key item} $found {
        lassign $item badness text count
        if {$count > 1} {
            append text " (worst of $count points)"
        }
        set invariant [lindex $key 0]
        lappend failures [expr {$invariant eq "residual" ? "curvature" : $invariant}] $text
    }
    return $failures
}

# Switched converters: every device of the paths keeps Vds 4 VT and the
# design margin above it (the mirror outputs until the ramp reaches the
# threshold), every switch its gate drive over threshold by as much, and
# the flipped follower its phase margin
proc delay::check_switched {spec item corner found} {
    variable pair_gap
    set settings [dict get $spec delay]
    set nominal [dict get $spec supply_v]
    foreach temp [size::bench $spec] {
        set floor [expr {[size::vt_floor $temp] + $size::margin}]
        set at [point $item $temp]
        set supplies [list [format %g $nominal] [dict create p [dict get $at p] c [dict get $at c]]]
        if {![dict exists $at supplies] || [dict size [dict get $at supplies]] != [llength [size::supplies $spec]] - 1} {
            fail "the switched paths have no figures at the other supplies at $corner [key $temp] C"
        }
        lappend supplies {*}[dict get $at supplies]
        foreach {vdd paths} $supplies {
            foreach path {p c} {
                set figures [dict get $paths $path]
                foreach key {vds gaps} {
                    if {![dict exists $figures $key]} {
                        fail "the switched path $path has no $key at $corner [key $temp] C and $vdd V"
                    }
                }
                dict for {name vds} [dict get $figures vds] {
                    if {![string is double -strict $vds]} {
                        fail "$name: Vds '$vds' is not a number at $corner [key $temp] C and $vdd V"
                    }
                    if {$vds < $floor} {
                        set found [note $found "$name vds $corner" [expr {$floor - $vds}] [format "%s: Vds %.0f mV under 4 VT and the 50 mV design margin (%.0f mV) at %s" \
                            $name [expr {$vds * 1e3}] [expr {$floor * 1e3}] [size::where $corner $temp $vdd $nominal]]]
                    }
                }
                dict for {pair gap} [dict get $figures gaps] {
                    if {![string is double -strict $gap]} {
                        fail "$pair: drain gap '$gap' is not a number at $corner [key $temp] C and $vdd V"
                    }
                    if {abs($gap) > $pair_gap} {
                        set found [note $found "$pair gap $corner" [expr {abs($gap) - $pair_gap}] [format "%s: the swapped pair's drains %.1f mV apart at %s, over %.0f mV" \
                            $pair [expr {$gap * 1e3}] [size::where $corner $temp $vdd $nominal] [expr {$pair_gap * 1e3}]]]
                    }
                }
            }
        }
        foreach path {p c} {
            set figures [dict get $at $path]
            dict for {name drive} [dict get $figures headroom] {
                if {$drive < $floor} {
                    set found [note $found "$name drive $corner" [expr {$floor - $drive}] [format "%s: gate drive %.0f mV over threshold when on, under 4 VT and the 50 mV design margin (%.0f mV) at %s" \
                        $name [expr {$drive * 1e3}] [expr {$floor * 1e3}] [size::where $corner $temp]]]
                }
            }
        }
        set margin [dict get [point $item $temp] c margin]
        set limit [dict get $settings phase_margin_deg]
        if {$margin < $limit} {
            set found [note $found "margin $corner" [expr {$limit - $margin}] [format "MD7: the flipped follower's phase margin is %.1f degrees at %s, under %g" \
                $margin [size::where $corner $temp] $limit]]
        }
    }
    return $found
}

# tp/tc at the sf and at the fs corner at the design temperature: the
# buffer threshold moves most between them, and a delay path whose ramp
# currents depend on neither the ramp nor the threshold scales both
# delays alike. A spec without both corners has nothing to compare.
proc delay::check_skew {spec results found} {
    variable skew_limit
    if {![dict exists $results sf] || ![dict exists $results fs]} {
        return $found
    }
    set ratios {}
    foreach corner {sf fs} {
        set item [dict get $results $corner extracted]
        if {![dict exists $item design tp] || ![dict exists $item design tc]} {
            fail "no tp and tc at the design temperature at $corner"
        }
        set tp [dict get $item design tp]
        set tc [dict get $item design tc]
        if {![string is double -strict $tp] || ![string is double -strict $tc] || $tc <= 0} {
            fail "tp '$tp' and tc '$tc' at the design temperature at $corner are not two positive delays"
        }
        dict set ratios $corner [expr {$tp / $tc}]
    }
    set skew [expr {[dict get $ratios sf] / [dict get $ratios fs] - 1.0}]
    if {abs($skew) > $skew_limit} {
        set found [note $found skew [expr {abs($skew)}] [format "tp/tc: %.4f at sf and %.4f at fs at %g C, %.2f percent apart, over %.1f" \
            [dict get $ratios sf] [dict get $ratios fs] [dict get [dict get $results sf extracted] design temp] \
            [expr {$skew * 100}] [expr {$skew_limit * 100}]]]
    }
    return $found
}

# found: key -> {badness text count}, keeping the worst text of a key
proc delay::note {found key badness text} {
    if {![dict exists $found $key]} {
        return [dict set found $key [list $badness $text 1]]
    }
    lassign [dict get $found $key] worst old count
    incr count
    if {$badness > $worst} {
        return [dict set found $key [list $badness $text $count]]
    }
    return [dict set found $key [list $worst $old $count]]
}

# Start-up

# Gate capacitance of one unit of a type and length at the IC 0.01 bias (F),
# straight between the extracted lengths, since a unit's gate is its area
# and two overlaps
proc delay::gate_capacitance {folder corner type l} {
    return [terminal_capacitance $folder $corner $type $l cgg_ff]
}

# Drain (cdd_ff) or source (css_ff) capacitance of one unit at the same
# bias, the other terminals held (F)
proc delay::terminal_capacitance {folder corner type l column} {
    variable tables
    set path [file join $folder gate_$corner.tsv]
    if {![dict exists $tables $path]} {
        if {![file exists $path]} {
            fail "no gate table for corner $corner ($path); run multat extract"
        }
        set table [table::read $path]
        set loaded {}
        foreach name {cgg_ff cdd_ff css_ff} {
            if {$name ni [dict get $table columns]} {
                continue
            }
            foreach device [table::column $table device] length [table::column $table l_um] \
                    capacitance [table::column $table $name] {
                set rows [expr {[dict exists $loaded $name $device] ? [dict get $loaded $name $device] : {}}]
                lappend rows [list $length [expr {$capacitance * 1e-15}]]
                dict set loaded $name $device $rows
            }
        }
        dict set tables $path [dict map {name devices} $loaded {
            dict map {device rows} $devices {lsort -real -index 0 $rows}
        }]
    }
    if {![dict exists $tables $path $column]} {
        fail "the gate table for corner $corner has no column $column; run multat extract"
    }
    if {![dict exists $tables $path $column $type]} {
        fail "the gate table for corner $corner has no $type"
    }
    set rows [dict get $tables $path $column $type]
    set lengths [lmap row $rows {lindex $row 0}]
    if {$l < [lindex $lengths 0] - 1e-9 || $l > [lindex $lengths end] + 1e-9} {
        fail "the gate table for corner $corner holds $type lengths [lindex $lengths 0] to [lindex $lengths end] um, not $l um"
    }
    lassign [device_table::bracket $lengths $l length] index weight
    set next [expr {min($index + 1, [llength $rows] - 1)}]
    return [expr {(1 - $weight) * [lindex $rows $index 1] + $weight * [lindex $rows $next 1]}]
}

# Drain current of units driven hard (gate-source voltage vgs, well above
# threshold) by the EKV interpolation from the table's threshold, slope
# factor and specific current: the kick current of a line
proc delay::drive {table temp units vgs} {
    lassign [lindex [solve::points $table $temp 0.0] 0] - - - eta - ispec vth
    set vt [solve::thermal_voltage $temp]
    set ic [expr {log(1 + exp(($vgs - $vth) / (2 * $eta * $vt))) ** 2}]
    return [expr {$units * $ispec * $ic}]
}

# Gate lines of the sizes: "net" for the shared bias lines, "cell/net"
# for the rest -> capacitance of every gate on it; wanted names the lines
proc delay::lines {sizes folder corner wanted} {
    variable ports
    set result {}
    dict for {cell devices} $sizes {
        dict for {name size} $devices {
            lassign $size type w l units nets
            if {$type ni {nfet pfet}} {
                continue
            }
            set gate [lindex $nets 1]
            if {$gate in {VDD VSS}} {
                continue
            }
            set line [expr {$gate in {vbp vbn} ? $gate : "$cell/$gate"}]
            if {[dict exists $ports $line]} {
                set line [dict get $ports $line]
            }
            if {$line ni $wanted} {
                continue
            }
            set add [expr {$units * $w / $solve::unit_w * [gate_capacitance $folder $corner $type $l]}]
            dict set result $line [expr {[dict exists $result $line] ? [dict get $result $line] + $add : $add}]
        }
    }
    return $result
}

# Start-up sum of each chain from the start of the rail ramp. When the rail
# is up the start-up pulls vbp to VSS, so every device on vbp conducts hard
# and every line it feeds (vbp itself through MbP2) is charged at that kick
# current, all at once
# (C dV / I); the lines then settle along the chain with their time
# constants C n VT / I at the operating current. The diode line of a first
# stage settles faster by 1 + gm_A / gms_B, because A pulls B's source down
# as the line rises. Returns {sum chain} of the slowest chain, every
# chain's {sum name}, and the lines.
proc delay::startup {spec sizes folder corner temp vdd point {paths {}}} {
    variable settle_constants
    set settings [dict get $spec delay]
    set vt [solve::thermal_voltage $temp]
    set wanted {vbn vbp tsense_bias/vc tsense_delay_p/gate tsense_delay_c/gate tsense_delay_p/d tsense_delay_c/x
        tsense_delay_c/vcn tsense_delay_c/vcc}
    foreach cell {tsense_ptat tsense_ctat} prefix {g h} {
        if {[dict exists $sizes $cell]} {
            for {set stage 1} {$stage <= [solve::stage_count $sizes $cell]} {incr stage} {
                lappend wanted $cell/$prefix$stage
            }
        }
    }
    set lines [lines $sizes $folder $corner $wanted]
    set bias [dict get $point bias]
    set mirror_l [dict get $spec size mirror_l_um]
    set pfet_mirror [solve::table $folder pfet [dict get $mirror_l pfet] $corner]
    set nfet_mirror [solve::table $folder nfet [dict get $mirror_l nfet] $corner]
    set kick_unit [drive $pfet_mirror $temp 1 $vdd]
    set nfet_eta [lindex [solve::operating $nfet_mirror $temp 0.0 [dict get $bias istack] 1] 1]
    set pfet_eta [lindex [solve::operating $pfet_mirror $temp 0.0 [dict get $bias i0] 1] 1]

    # bias lines: vbn and vc through the kicked MbP1; vbp, pulled to VSS by
    # the start-up, comes back up through the diode MbP2
    set p1 [solve::effective [dict get $sizes tsense_bias MbP1]]
    set p2 [solve::effective [dict get $sizes tsense_bias MbP2]]
    set nodes [dict create \
        vbn [list [dict get $lines vbn] [dict get $bias vbn] [expr {$p1 * $kick_unit}] [dict get $bias istack] $nfet_eta 1.0] \
        vbp [list [dict get $lines vbp] [dict get $bias vbp] [expr {$p2 * $kick_unit}] [dict get $bias i0] $pfet_eta 1.0] \
        vc [list [dict get $lines tsense_bias/vc] [dict get $bias vc] [expr {$p1 * $kick_unit}] [dict get $bias istack] $nfet_eta 1.0]]
    set chains [dict create bias {vbn vbp vc}]
    set slews {}

    # chain gate lines, fed from the kicked mirrors
    foreach kind {ptat ctat} cell {tsense_ptat tsense_ctat} prefix {g h} type {nfet pfet} {
        if {![dict exists $point $kind]} {
            continue
        }
        set chain [dict get $point $kind]
        set stages [solve::stage_count $sizes $cell]
        set names [solve::chain_names $kind $stages]
        set unit [expr {$kind eq "ptat" ? [dict get $bias punit] : [dict get $bias nunit]}]
        set feeds {}
        foreach stage $names {
            lappend feeds [expr {[solve::effective [dict get $sizes $cell [lindex $stage 2]]] * $unit}]
        }
        lappend feeds 0.0
        set members {vbn vbp vc}
        for {set index 0} {$index < $stages} {incr index} {
            lassign [lindex $names $index] a b feed
            set line $cell/$prefix[expr {$index + 1}]
            set depth [lindex [dict get $chain nodes] $index 0]
            set swing [expr {$kind eq "ptat" ? $depth : $vdd - $depth}]
            set feed_size [dict get $sizes $cell $feed]
            set feed_table [solve::table $folder [lindex $feed_size 0] [lindex $feed_size 2] $corner]
            set kick [drive $feed_table $temp [solve::effective $feed_size] $vdd]
            set diode [expr {$index == 0 ? $b : $a}]
            set current [lindex $feeds $index]
            set size [dict get $sizes $cell $diode]
            set table [solve::table $folder $type [lindex $size 2] $corner]
            lassign [solve::operating $table $temp 0.0 $current [solve::effective $size]] - eta m
            set boost 1.0
            if {$index == 0} {
                set current_a [expr {[lindex $feeds 0] + [lindex $feeds 1]}]
                set boost [expr {1 + ($current_a / $eta) / ($current / $m)}]
            }
            dict set nodes $line [list [dict get $lines $line] $swing $kick $current $eta $boost]
            lappend members $line
        }
        dict set chains $kind $members

        # the converter after its chain
        set path [expr {$kind eq "ptat" ? "p" : "c"}]
        if {[dict exists $sizes tsense_delay_$path] && [dict get $settings converter] eq "switched"} {
            if {![dict exists $paths $path]} {
                fail "the start-up sum of the switched converters needs their predictions at $corner [format %g $temp] C"
            }
            set figures [dict get $paths $path]
            set devices [dict get $sizes tsense_delay_$path]
            set names [converter::switched_names $path]
            set smoothing [dict get $figures node_capacitance]
            set conductance [expr {[dict get $figures frequency] * [dict get $figures switched]}]
            if {$path eq "p"} {
                # node A is charged by the kicked copy, then settles on its
                # source transconductance; the mirror line follows as a diode
                set copy [dict get $devices [dict get $names copy]]
                set table [solve::table $folder nfet [lindex $copy 2] $corner]
                set node tsense_delay_p/a
                dict set nodes $node [list $smoothing [dict get $figures node] \
                    [drive $table $temp [solve::effective $copy] $vdd] 1 1 1 \
                    [expr {$smoothing / ([dict get $figures transconductance] + $conductance)}]]
                set diode [dict get $devices [dict get $names diode]]
                set diode_table [solve::table $folder pfet [lindex $diode 2] $corner]
                set eta [lindex [solve::operating $diode_table $temp 0.0 [dict get $figures current] [solve::effective $diode]] 1]
                dict set nodes tsense_delay_p/d [list [dict get $lines tsense_delay_p/d] [dict get $figures drain] \
                    [expr {[solve::effective $diode] * [drive $diode_table $temp 1 $vdd]}] [dict get $figures current] $eta 1.0]
                dict set chains "ptat converter" [concat $members $node tsense_delay_p/d]
            } else {
                # the start-up holds the gate line low, so MD7 charges node
                # A hard; the line then climbs to its operating point at
                # MD6's bias, and the loop settles
                set pass [dict get $devices [dict get $names pass]]
                set table [solve::table $folder pfet [lindex $pass 2] $corner]
                set node tsense_delay_c/a
                dict set nodes $node [list $smoothing [dict get $figures node] \
                    [drive $table $temp [solve::effective $pass] $vdd] 1 1 1 [dict get $figures settle]]
                dict set slews "ctat converter" [expr {[dict get $figures line_capacitance] * [dict get $figures line] / [dict get $figures bias]}]
                # the NMOS cascode line, charged by MD17 from vbp, settles on
                # MD16 after the bias lines; vcc, which holds the mirror
                # drains of both paths, is pulled down by MD21 from vbn and
                # settles on MD20 once h3 has set r
                set guard [dict get $figures guard_line]
                dict set nodes tsense_delay_c/vcn [line_node $folder $corner $temp $vdd [dict get $lines tsense_delay_c/vcn] \
                    [dict get $guard gate] [dict get $devices [dict get $names line_feed]] \
                    [dict get $devices [dict get $names line_diode]] [dict get $guard current]]
                dict set nodes tsense_delay_c/vcc [line_node $folder $corner $temp $vdd [dict get $lines tsense_delay_c/vcc] \
                    [expr {$vdd - [dict get $figures held]}] [dict get $devices [dict get $names replica_sink]] \
                    [dict get $devices [dict get $names replica_diode]] [dict get $figures replica sink]]
                dict set chains "ctat converter" [concat $members $node]
                dict set chains "ctat cascode" {vbn vbp vc tsense_delay_c/vcn}
                dict set chains "cascode hold" [concat $members tsense_delay_c/vcc]
            }
        } elseif {[dict exists $sizes tsense_delay_$path]} {
            set names [converter::names $path]
            set devices [dict get $sizes tsense_delay_$path]
            set replica [dict get $devices [dict get $names replica]]
            set feed [dict get $devices [dict get $names feed]]
            set current [expr {[solve::effective $feed] * [dict get $bias punit]}]
            set table [solve::table $folder nfet [lindex $replica 2] $corner]
            set vin [dict get $chain output]
            set eta [lindex [solve::operating $table $temp [expr {min($vin, [lindex [dict get $table vsbs] end])}] $current [solve::effective $replica]] 1]
            set gate [expr {$vin + [converter::vgs $table $temp $vin $current [solve::effective $replica]]}]
            set line tsense_delay_$path/gate
            dict set nodes $line [list [dict get $lines $line] $gate [expr {[solve::effective $feed] * $kick_unit}] $current $eta 1.0]
            dict set chains "$kind follower" [concat $members $line]
        }
    }

    # the kick charges every line at once; the settling runs along a chain
    set kick 0.0
    dict for {line node} $nodes {
        lassign $node capacitance swing drive
        set kick [expr {max($kick, $capacitance * abs($swing) / $drive)}]
    }
    set ramp [expr {[dict get $settings ramp_us] * 1e-6}]
    set sums {}
    dict for {name members} $chains {
        set constants {}
        foreach line $members {
            lassign [dict get $nodes $line] capacitance - - current slope boost tau
            if {$tau eq ""} {
                set tau [expr {$capacitance * $slope * $vt / ($current * $boost)}]
            }
            lappend constants $tau
        }
        set slew [expr {[dict exists $slews $name] ? [dict get $slews $name] : 0.0}]
        lappend sums [list [expr {$ramp + $kick + $slew + [settle $constants]}] $name]
    }
    return [list [largest $sums] $sums $nodes]
}

# A cascode line for the start-up sum: charged over its swing by the
# kicked device that feeds or sinks it, then settling on its diode at the
# line's current
proc delay::line_node {folder corner temp vdd capacitance swing kicked diode current} {
    set kick_table [solve::table $folder [lindex $kicked 0] [lindex $kicked 2] $corner]
    set diode_table [solve::table $folder [lindex $diode 0] [lindex $diode 2] $corner]
    set eta [lindex [solve::operating $diode_table $temp 0.0 $current [solve::effective $diode]] 1]
    return [list $capacitance $swing [drive $kick_table $temp [solve::effective $kicked] $vdd] $current $eta 1.0]
}

# 1 percent settling of lines in cascade: the sum of their time constants
# (where the response has got to on average) and then the largest one's
# decay for the rest of the 4.6 time constants a single line needs
proc delay::settle {constants} {
    variable settle_constants
    set largest [::tcl::mathfunc::max {*}$constants]
    return [expr {[::tcl::mathop::+ {*}$constants] + ($settle_constants - 1) * $largest}]
}
