# multat size and check: sizing search, predictions, invariants and the sizes file

package require Tcl 8.6
package provide multat::size 0.1

namespace eval size {
    # bench temperatures split the range in four; the wide set is the
    # extraction grid, refined to steps of 2.5 C
    variable wide_step 2.5
    variable low_supply 0.9
    variable high_supply 1.1

    # invariants: Vds above 4 VT (warning within 50 mV of it), IC below 0.1;
    # the search keeps IC under half the limit
    variable vt_count 4
    variable margin 0.050
    variable ic_limit 0.1
    variable ic_design 0.05

    # the start-up releases while MS2 passes at most this share of what MS3
    # sinks
    variable release 0.1

    # the 2-T element's current over the model's floor, at least
    variable floor_ratio 100

    # one unit length per ratio: the groups that set a ratio
    variable ratio_groups {
        {PTAT core}         {} {^MP\d+$}
        {CTAT core}         {} {^MC\d+$}
        {NMOS mirror}       nfet {^(MbN1|MbN2|MN\d+|MCS\d+|MK[PC]|MS[PC]|MD9|MD10|MD21|MDT\d+)$}
        {PMOS mirror}       pfet {^(MbP1|MbP2|MPS\d+|MCL\d+|MG[PC]|MS[PC]|MD17|MD19)$}
        {2-T element}       {} {^M[12]$}
        {converter follower} {} {^M[FR][PC]$}
        {converter mirror}  pfet {^MD[2378]$}
    }

    # switches, inverters and buffer stages of the delay cells are not unit
    # devices
    variable switch_devices {^M[WQIOHX][PC][0-9]*$}

    # start-up devices are switches, outside the invariants
    variable startup {^MS\d+$}

    # PTAT and CTAT stage searches: the largest feed ratio the budget allows
    # and the unit counts nearest the target; the unit length is the longest
    # of the grid whose corner spread stays under spread_limit and whose
    # relative slope is within slope_share of the best length's
    variable spread_limit 0.005
    variable target_tolerance 0.02
    variable slope_share 0.05

    # start-up of the current source (type W L units nets); MS2's length, the
    # sense feed MS5 and MS6 and the sense diodes MS7 onwards are set by the
    # search
    variable startup_sizes {
        MS1 {nfet 5 0.5 1 {vbp x VSS VSS}}
        MS2 {pfet 5 0.5 1 {x vs VDD VDD}}
        MS3 {nfet 5 2   1 {x vbn VSS VSS}}
        MS4 {nfet 5 0.5 1 {VDD x vbn VSS}}
    }
    variable sense_max 6

    # passes of Rb's refinement onto the mirror unit
    variable refine_passes 8
    variable resistor_segments 10
    variable row_units 40
    variable resistor_w 0.35
    # longest serpentine segment of a converter resistor (um)
    variable segment_max 100
    variable mirror_ratio 4

    variable ports {
        tsense_bias {VDD VSS vbp vbn}
        tsense_ptat {VDD VSS vbp vbn vptat}
        tsense_ctat {VDD VSS vbp vbn vctat h3 c2}
        tsense_2t   {VDD VSS vout}
        tsense_delay_p {VDD VSS st vptat vbp vbn outp}
        tsense_delay_c {VDD VSS st vctat vbp vbn outc}
    }
    variable switched_ports {
        tsense_delay_p {VDD VSS st phi1 phi2 sw g2 vcc vbp vbn outp}
        tsense_delay_c {VDD VSS st phi1 phi2 sw h3 c2 vbp vbn outc}
    }
}

proc size::fail {message} {
    return -code error -errorcode {MULTAT SIZE} $message
}

# Spec block of the solver

proc size::settings {spec} {
    if {![dict exists $spec size]} {
        fail "the spec has no size block (key 'size'), which multat size and check need"
    }
    return [dict get $spec size]
}

# the spec's corner of the typical process, where targets are met
proc size::typical {spec} {
    dict for {name corner} [dict get $spec corners] {
        if {[dict get $corner process] eq "tt"} {
            return $name
        }
    }
    fail "the spec has no corner of process tt, where the targets are met (key 'corners')"
}

proc size::mid_temp {spec} {
    lassign [dict get $spec range_c] low high
    return [expr {0.5 * ($low + $high)}]
}

proc size::bench {spec} {
    lassign [dict get $spec range_c] low high
    set temps {}
    for {set k 0} {$k <= 4} {incr k} {
        lappend temps [expr {$low + $k * ($high - $low) / 4.0}]
    }
    return $temps
}

proc size::temps {spec} {
    variable wide_step
    lassign [dict get $spec extract temp_c] from to
    set result {}
    for {set temp $from} {$temp <= $to + 1e-9} {set temp [expr {$temp + $wide_step}]} {
        lappend result $temp
    }
    # eq. 9 takes the delays' slopes about the middle of the range
    set mid [mid_temp $spec]
    set slopes [list [expr {$mid - $delay::slope_step}] [expr {$mid + $delay::slope_step}]]
    foreach temp [concat [bench $spec] $mid $slopes [dict get [settings $spec] design_c]] {
        if {[lsearch -exact -real $result $temp] < 0} {
            lappend result $temp
        }
    }
    return [lsort -real $result]
}

proc size::supplies {spec} {
    variable low_supply
    variable high_supply
    set vdd [dict get $spec supply_v]
    return [list [expr {$low_supply * $vdd}] $vdd [expr {$high_supply * $vdd}]]
}

# Naming

proc size::cell_of {name} {
    switch -regexp -- $name {
        {^(Mb|MS|Rb)} {return tsense_bias}
        {^(MP|MPS|MN)\d} {return tsense_ptat}
        {^(MC|MCS|MCL)\d} {return tsense_ctat}
        {^M[12]$} {return tsense_2t}
    }
    return ""
}

proc size::vt_floor {temp} {
    variable vt_count
    return [expr {$vt_count * [solve::thermal_voltage $temp]}]
}

proc size::where {corner temp {vdd ""} {nominal ""}} {
    set text "$corner [format %g $temp] C"
    if {$vdd ne "" && abs($vdd - $nominal) > 1e-9} {
        append text " and [format %g $vdd] V"
    }
    return $text
}

# Predictions of one corner, temperature and supply

proc size::point {sizes folder corner temp vdd} {
    set result [dict create bias [solve::bias $sizes $folder $corner $temp $vdd]]
    foreach {kind cell} {ptat tsense_ptat ctat tsense_ctat} {
        if {[dict exists $sizes $cell]} {
            dict set result $kind [solve::chain $sizes $folder $corner $temp $vdd [dict get $result bias] $kind]
        }
    }
    if {[dict exists $sizes tsense_2t]} {
        dict set result sense2t [solve::sense2t $sizes $folder $corner $temp $vdd]
    }
    return $result
}

# corner -> list of {vdd temp point}
proc size::predict {spec sizes folder} {
    set result {}
    foreach corner [dict keys [dict get $spec corners]] {
        set rows {}
        foreach vdd [supplies $spec] {
            foreach temp [temps $spec] {
                lappend rows [list $vdd $temp [point $sizes $folder $corner $temp $vdd]]
            }
        }
        dict set result $corner $rows
    }
    return $result
}

# Every device's {vds ic} of a point
proc size::devices {point} {
    set result {}
    foreach part {bias ptat ctat sense2t} {
        if {[dict exists $point $part]} {
            set result [dict merge $result [dict get $point $part devices]]
        }
    }
    return $result
}

# Invariants

# Stage ratio of eqs. 4 and 5: I_A (W/L)_B / (I_B (W/L)_A), the feed and
# load currents in ideal mirror units
proc size::stage_ratios {sizes kind} {
    set cell [expr {$kind eq "ptat" ? "tsense_ptat" : "tsense_ctat"}]
    set stages [solve::stage_count $sizes $cell]
    set names [solve::chain_names $kind $stages]

    # one mirror unit of each line, relative to each other
    set bias [dict get $sizes tsense_bias]
    set n1 [solve::effective [dict get $bias MbN1]]
    set p1 [solve::effective [dict get $bias MbP1]]
    set p2 [solve::effective [dict get $bias MbP2]]
    set punit [expr {1.0 / $p2}]
    set nunit [expr {($p1 / $p2) / $n1}]
    set feed_unit [expr {$kind eq "ptat" ? $punit : $nunit}]
    set load_unit [expr {$kind eq "ptat" ? $nunit : $punit}]

    set feeds {}
    set loads {}
    foreach stage $names {
        lassign $stage a b feed load
        lappend feeds [expr {[solve::effective [solve::device $sizes $cell $feed]] * $feed_unit}]
        lappend loads [expr {$load eq "" ? 0.0 : [solve::effective [solve::device $sizes $cell $load]] * $load_unit}]
    }
    lappend feeds 0.0
    set ratios {}
    for {set index 0} {$index < $stages} {incr index} {
        lassign [lindex $names $index] a b
        set wl_a [wl [solve::device $sizes $cell $a]]
        set wl_b [wl [solve::device $sizes $cell $b]]
        lassign [solve::stage_currents $feeds $loads $index] current_a current_b
        lappend ratios [list $a $b [expr {$current_b > 0 ? $current_a * $wl_b / ($current_b * $wl_a) : 0.0}]]
    }
    return $ratios
}

proc size::wl {size} {
    lassign $size type w l units
    return [expr {double($units) * $w / $l}]
}

# Geometry: ratio conditions, one unit length per ratio, the unit width
proc size::check_geometry {sizes} {
    variable ratio_groups
    foreach {kind cell equation} {ptat tsense_ptat {eq. 4} ctat tsense_ctat {eq. 5}} {
        if {![dict exists $sizes $cell]} {
            continue
        }
        set product 1.0
        set stage 0
        set devices {}
        foreach ratio [stage_ratios $sizes $kind] {
            lassign $ratio a b value
            incr stage
            lappend devices $a $b
            if {$value <= 1.0} {
                fail [format "%s: %s ratio condition fails in stage %d, I_%s (W/L)%s / (I_%s (W/L)%s) = %.4g is not above 1" \
                    $b $equation $stage $a $b $b $a $value]
            }
            set product [expr {$product * $value}]
        }
        if {$product <= 1.0} {
            fail [format "%s: %s ratio condition fails, product of the stage ratios %.4g is not above 1" \
                [join $devices -] $equation $product]
        }
    }

    foreach {group type pattern} $ratio_groups {
        set first ""
        foreach cell [dict keys $sizes] {
            dict for {name size} [dict get $sizes $cell] {
                if {![regexp $pattern $name] || ($type ne "" && [lindex $size 0] ne $type)} {
                    continue
                }
                set l [lindex $size 2]
                if {$first eq ""} {
                    set first [list $name $l]
                } elseif {$l != [lindex $first 1]} {
                    fail "$name: L $l um in the $group ratio of L [lindex $first 1] um units ([lindex $first 0]); every ratio is built from one unit length"
                }
            }
        }
    }

    dict for {cell devices} $sizes {
        dict for {name size} $devices {
            lassign $size type w l units
            if {$type in {xhigh_po mim}} {
                continue
            }
            if {$w < $solve::unit_w && ![regexp $size::switch_devices $name]} {
                fail "$name: W $w um is under the unit width of $solve::unit_w um"
            }
            if {![string is entier -strict $units] || $units < 1} {
                fail "$name: unit count '$units' is not a whole number of 1 or more"
            }
        }
    }
}

# Vds and IC of every core device at the bench temperatures and the nominal
# supply, and of the current source at the low supply too. Stops at the
# first failure; returns one warning per device, at its least margin.
proc size::check_points {spec predictions} {
    variable floor_ratio
    variable release
    variable margin
    variable ic_limit
    variable startup
    set nominal [dict get $spec supply_v]
    set low [lindex [supplies $spec] 0]
    set worst {}
    dict for {corner rows} $predictions {
        foreach row $rows {
            lassign $row vdd temp point
            if {[lsearch -exact -real [bench $spec] $temp] < 0} {
                continue
            }
            # the start-up must let go at every supply, the high end worst
            set full [expr {abs($vdd - $nominal) < 1e-9}]
            if {[dict exists $point bias release] && [dict get $point bias release] > $release} {
                fail [format "MS2: passes %.3g of MS3's current at %s, more than the %g that lets x fall" \
                    [dict get $point bias release] [where $corner $temp $vdd $nominal] $release]
            }
            if {[dict exists $point sense2t]} {
                set sense [dict get $point sense2t]
                if {[dict get $sense current] < $floor_ratio * [dict get $sense floor]} {
                    fail [format "M2: the 2-T element carries %.3g A at %s, under %g times the model's floor of %.3g A" \
                        [dict get $sense current] [where $corner $temp $vdd $nominal] $floor_ratio [dict get $sense floor]]
                }
            }
            if {!$full && abs($vdd - $low) > 1e-9} {
                continue
            }
            set floor [vt_floor $temp]
            dict for {name figures} [devices $point] {
                if {[regexp $startup $name]} {
                    continue
                }
                if {!$full && [cell_of $name] ne "tsense_bias"} {
                    continue
                }
                lassign $figures vds ic
                set at [where $corner $temp $vdd $nominal]
                set excess [expr {$vds - $floor}]
                set text [format "Vds %.0f mV against 4 VT %.0f mV at %s" [expr {$vds * 1e3}] [expr {$floor * 1e3}] $at]

                # the 2-T element is a proof block outside the core, and
                # M2's Vds is its output
                if {[cell_of $name] eq "tsense_2t"} {
                    if {$excess < $margin && (![dict exists $worst $name] || $excess < [lindex [dict get $worst $name] 0])} {
                        dict set worst $name [list $excess "$name (2-T element, outside the core): $text"]
                    }
                    continue
                }
                if {$excess <= 0} {
                    fail [format "%s: Vds %.0f mV below 4 VT %.0f mV at %s" $name [expr {$vds * 1e3}] [expr {$floor * 1e3}] $at]
                }
                if {$ic >= $ic_limit} {
                    fail [format "%s: inversion coefficient %.3g not below %g at %s" $name $ic $ic_limit $at]
                }
                if {$excess < $margin && (![dict exists $worst $name] || $excess < [lindex [dict get $worst $name] 0])} {
                    dict set worst $name [list $excess "$name: $text, less than 50 mV above it"]
                }
            }
        }
    }
    set warnings {}
    dict for {name item} $worst {
        lappend warnings [lindex $item 1]
    }
    return $warnings
}

# Least Vds margin over 4 VT and greatest IC of the devices named by
# pattern, over the bench temperatures of one corner and supply
proc size::extremes {spec rows vdd pattern} {
    set bench_temps [bench $spec]
    set least ""
    set greatest ""
    foreach row $rows {
        lassign $row supply temp point
        if {abs($supply - $vdd) > 1e-9 || [lsearch -exact -real $bench_temps $temp] < 0} {
            continue
        }
        dict for {name figures} [devices $point] {
            if {![regexp $pattern $name]} {
                continue
            }
            lassign $figures vds ic
            set excess [expr {$vds - [vt_floor $temp]}]
            if {$least eq "" || $excess < [lindex $least 0]} {
                set least [list $excess $name $temp]
            }
            if {$greatest eq "" || $ic > [lindex $greatest 0]} {
                set greatest [list $ic $name $temp]
            }
        }
    }
    return [list $least $greatest]
}

# Sizing search

proc size::lengths {spec type} {
    return [dict get $spec unit $type l_um]
}

proc size::design_bias {spec folder} {
    variable release
    variable sense_max
    variable startup_sizes
    variable resistor_segments
    variable resistor_w
    variable mirror_ratio
    variable margin
    set settings [settings $spec]
    set l [dict get $settings mirror_l_um nfet]
    set pl [dict get $settings mirror_l_um pfet]
    set reference [expr {max(1, round([dict get $settings bias_na] / [dict get $settings unit_na]))}]
    set mid [mid_temp $spec]
    lassign [supplies $spec] low - high

    set devices [dict create \
        MbP1 [list pfet 5 $pl $reference {vc vbp VDD VDD}] \
        MbP2 [list pfet 5 $pl $reference {vbp vbp VDD VDD}] \
        MbN1 [list nfet 5 $l $reference {vbn vbn VSS VSS}] \
        MbN3 [list nfet 5 $l $reference {vc vc vbn VSS}] \
        MbN2 [list nfet 5 $l [expr {$mirror_ratio * $reference}] {vbp vbn vr VSS}]]
    dict for {name size} $startup_sizes {
        dict set devices $name $size
    }

    # Rb: the branch current at tt and the middle of the range
    set target [expr {[dict get $settings bias_na] * 1e-9}]
    set typical [typical $spec]
    set nfet [solve::table $folder nfet $l $typical]
    set units [expr {$mirror_ratio * $reference}]
    set vr [solve::rise $nfet $mid 0.0 [expr {$target * $mirror_ratio}] $units $target]
    set resistor [solve::table $folder xhigh_po "" $typical]
    set unit_r [solve::resistance $resistor $mid $resistor_w 1.0]
    set head [solve::resistance $resistor $mid $resistor_w 0.0]
    set length [expr {($vr / $target - $head) / ($unit_r - $head)}]
    set segment [expr {($length - ($resistor_segments - 1) * $solve::bend_um) / $resistor_segments}]

    # MS2 of the shortest pfet unit, so that vs carries little gate; the
    # sense feed: two units of the longest pfet length in series on vbp
    dict set devices MS2 [list pfet 5 [lindex [lsort -real [lengths $spec pfet]] 0] 1 {x vs VDD VDD}]
    set feed_l [lindex [lsort -real [lengths $spec pfet]] end]
    set diode_l [lindex [lsort -real [lengths $spec nfet]] end]
    dict set devices MS5 [list pfet 5 $feed_l 1 {s1 vbp VDD VDD}]
    dict set devices MS6 [list pfet 5 $feed_l 1 {vs vbp s1 VDD}]
    set devices [dict merge $devices [sense_diodes 3 $diode_l]]
    set devices [refine_resistor $spec $folder $devices $segment $unit_r $head]

    # MbN3: of each unit length, the fewest units that leave MbP1 its margin
    # at the low supply; the least gate area wins, as it loads vc least
    set best ""
    foreach length [lengths $spec nfet] {
        for {set count 1} {$count <= [dict get $settings max_units]} {incr count} {
            set area [expr {$count * 5 * $length}]
            if {$best ne "" && $area >= [lindex $best 0]} {
                break
            }
            dict set devices MbN3 [list nfet 5 $length $count {vc vc vbn VSS}]
            set sizes [dict create tsense_bias $devices]
            set excesses {}
            foreach corner [dict keys [dict get $spec corners]] {
                foreach temp [bench $spec] {
                    set bias [solve::bias $sizes $folder $corner $temp $low]
                    lappend excesses [expr {$low - [dict get $bias vc] - [vt_floor $temp]}]
                }
            }
            if {[::tcl::mathfunc::min {*}$excesses] >= $margin} {
                set best [list $area $length $count]
                break
            }
        }
    }
    if {$best eq ""} {
        fail "MbN3: no unit length and count up to [dict get $settings max_units] units leaves MbP1 50 mV above 4 VT at [format %g $low] V"
    }
    lassign $best area length count
    dict set devices MbN3 [list nfet 5 $length $count {vc vc vbn VSS}]
    set segment [lindex [dict get $devices Rb] 2]
    set devices [refine_resistor $spec $folder $devices $segment $unit_r $head]

    # MS7 on: the fewest diodes whose stack holds MS2 to the release share
    # of MS3's current at the high supply, every corner and extracted
    # temperature, and of those the shortest unit length. A stack of few
    # diodes stands high only once the feed carries a good part of its
    # unit, so MS2 holds the start-up until the source really runs. The
    # feed charges vs and every diode's gate, so among those stacks the
    # least gate area wins.
    for {set count 1} {$count <= $sense_max} {incr count} {
        foreach diode_l [lsort -real [lengths $spec nfet]] {
            foreach name [dict keys $devices] {
                if {[regexp {^MS(\d+)$} $name - index] && $index >= 7} {
                    dict unset devices $name
                }
            }
            set devices [dict merge $devices [sense_diodes $count $diode_l]]
            set sizes [dict create tsense_bias $devices]
            set shares {}
            foreach corner [dict keys [dict get $spec corners]] {
                foreach temp [extracted_temps $spec] {
                    lappend shares [dict get [solve::bias $sizes $folder $corner $temp $high] release]
                }
            }
            if {[::tcl::mathfunc::max {*}$shares] <= $release} {
                set resistor [dict get $devices Rb]
                dict unset devices Rb
                dict set devices Rb $resistor
                return $devices
            }
        }
    }
    fail "MS7: no stack of up to $sense_max sense diodes holds MS2 to $release of MS3's current at [format %g $high] V at every corner from [format %g [lindex [extracted_temps $spec] 0]] to [format %g [lindex [extracted_temps $spec] end]] C"
}

# Rb's length from segment on: the drain shifts move the loop off the
# weak-inversion law, so the length is refined until the larger mirror
# unit carries bias_na at tt and the middle of the range
proc size::refine_resistor {spec folder devices segment unit_r head} {
    variable resistor_segments
    variable resistor_w
    variable refine_passes
    set target [expr {[dict get [settings $spec] bias_na] * 1e-9}]
    for {set pass 0} {$pass < $refine_passes} {incr pass} {
        dict set devices Rb [list xhigh_po $resistor_w [format %.2f $segment] $resistor_segments {vr VSS VSS}]
        set bias [solve::bias [dict create tsense_bias $devices] $folder [typical $spec] [mid_temp $spec] [dict get $spec supply_v]]
        set unit [expr {max([dict get $bias punit], [dict get $bias nunit])}]
        if {abs($unit / $target - 1) < 1e-4} {
            return $devices
        }
        set length [expr {$segment * $resistor_segments + ($resistor_segments - 1) * $solve::bend_um}]
        set ohms [expr {($head + ($unit_r - $head) * $length) * $unit / $target}]
        set length [expr {($ohms - $head) / ($unit_r - $head)}]
        set segment [expr {($length - ($resistor_segments - 1) * $solve::bend_um) / $resistor_segments}]
    }
    fail [format "Rb: %d passes leave the mirror unit at %.4g nA, not within 0.01 percent of bias_na %g nA" \
        $refine_passes [expr {$unit * 1e9}] [expr {$target * 1e9}]]
}

# count diode-connected nfet units of length l from vs down to VSS
proc size::sense_diodes {count l} {
    set result {}
    set top vs
    for {set index 1} {$index <= $count} {incr index} {
        set bottom [expr {$index == $count ? "VSS" : "n$index"}]
        dict set result MS[expr {$index + 6}] [list nfet 5 $l 1 [list $top $top $bottom VSS]]
        set top $bottom
    }
    return $result
}

# the extraction's temperature grid
proc size::extracted_temps {spec} {
    lassign [dict get $spec extract temp_c] from to step
    set result {}
    for {set temp $from} {$temp <= $to + 1e-9} {set temp [expr {$temp + $step}]} {
        lappend result $temp
    }
    return $result
}

# Chain devices for a unit length l, A units, B units and feed ratio f:
# feed 1 and every load carry one mirror unit more than the next feed;
# mirrors holds the mirror length of each type
proc size::chain_devices {kind stages l units_a units_b feed mirrors} {
    set result {}
    set names [solve::chain_names $kind $stages]
    for {set index 0} {$index < $stages} {incr index} {
        set stage [expr {$index + 1}]
        lassign [lindex $names $index] a b feed_name load_name
        if {$kind eq "ptat"} {
            set type nfet
            set rail VSS
            set far VDD
            set node [expr {$stage == $stages ? "vptat" : "v$stage"}]
            set previous [expr {$stage == 1 ? "VSS" : "v[expr {$stage - 1}]"}]
            set gate g$stage
            set well_a VSS
            set well_b VSS
            set feed_type pfet
            set feed_nets [list $gate vbp VDD VDD]
            set load_nets [list $node vbn VSS VSS]
            set load_type nfet
        } else {
            set type pfet
            set rail VDD
            set far VSS
            set node [expr {$stage == $stages ? "vctat" : "c$stage"}]
            set previous [expr {$stage == 1 ? "VDD" : "c[expr {$stage - 1}]"}]
            set gate h$stage
            set well_a $previous
            set well_b $previous
            set feed_type nfet
            set feed_nets [list $gate vbn VSS VSS]
            set load_nets [list $node vbp VDD VDD]
            set load_type pfet
        }
        if {$stage == 1} {
            dict set result $a [list $type 5 $l $units_a [list $node $gate $rail $well_a]]
            dict set result $b [list $type 5 $l $units_b [list $gate $gate $node $well_b]]
            dict set result $feed_name [list $feed_type 5 [dict get $mirrors $feed_type] 1 $feed_nets]
        } else {
            dict set result $a [list $type 5 $l $units_a [list $gate $gate $previous $well_a]]
            dict set result $b [list $type 5 $l $units_b [list $far $gate $node $well_b]]
            dict set result $feed_name [list $feed_type 5 [dict get $mirrors $feed_type] $feed $feed_nets]
            set next [expr {$stage < $stages ? $feed : 0}]
            dict set result $load_name [list $load_type 5 [dict get $mirrors $load_type] [expr {$next + 1}] $load_nets]
        }
    }
    return $result
}

proc size::chain_current {sizes folder kind corner temp vdd} {
    set bias [solve::bias $sizes $folder $corner $temp $vdd]
    return [dict get [solve::chain $sizes $folder $corner $temp $vdd $bias $kind] current]
}

# Best chain of one unit length: {error output sizes-of-cell spread area}
proc size::search_length {spec folder bias_devices kind l} {
    variable ic_design
    set settings [settings $spec]
    set cell [expr {$kind eq "ptat" ? "tsense_ptat" : "tsense_ctat"}]
    set stages [dict get $spec stages $kind]
    set budget [expr {[dict get $settings ${kind}_na] * 1e-9}]
    set target [dict get $settings [expr {$kind eq "ptat" ? "vptat_v" : "vctat_v"}]]
    set temp [expr {$kind eq "ptat" ? [mid_temp $spec] : [dict get $settings design_c]}]
    set max [dict get $settings max_units]
    set mirror_l [dict get $settings mirror_l_um]
    set vdd [dict get $spec supply_v]
    set corners [dict keys [dict get $spec corners]]
    set typical [typical $spec]

    # the largest feed ratio within the budget at tt
    set feed 1
    if {$stages > 1} {
        for {set next 2} {$next <= $max} {incr next} {
            set sizes [dict create tsense_bias $bias_devices \
                $cell [chain_devices $kind $stages $l 1 1 $next $mirror_l]]
            if {[chain_current $sizes $folder $kind $typical $temp $vdd] > $budget * 1.001} {
                break
            }
            set feed $next
        }
    }

    # A units: the fewest from least_a_units up that stay under ic_design
    # everywhere
    set units_a 0
    for {set count [dict get $settings least_a_units $kind]} {$count <= $max} {incr count} {
        set sizes [dict create tsense_bias $bias_devices \
            $cell [chain_devices $kind $stages $l $count $max $feed $mirror_l]]
        set ics {}
        foreach corner $corners {
            foreach bench [bench $spec] {
                set bias [solve::bias $sizes $folder $corner $bench $vdd]
                dict for {name figures} [dict get [solve::chain $sizes $folder $corner $bench $vdd $bias $kind] devices] {
                    lappend ics [lindex $figures 1]
                }
            }
        }
        if {[::tcl::mathfunc::max {*}$ics] < $ic_design} {
            set units_a $count
            break
        }
    }
    if {!$units_a} {
        return ""
    }

    # B units nearest the target at tt
    set best ""
    for {set count [expr {$units_a + 1}]} {$count <= $max} {incr count} {
        set sizes [dict create tsense_bias $bias_devices \
            $cell [chain_devices $kind $stages $l $units_a $count $feed $mirror_l]]
        set bias [solve::bias $sizes $folder $typical $temp $vdd]
        set output [dict get [solve::chain $sizes $folder $typical $temp $vdd $bias $kind] output]
        set error [expr {abs($output - $target) / $target}]
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $output $count]
        }
    }
    lassign $best error output count
    set devices [chain_devices $kind $stages $l $units_a $count $feed $mirror_l]
    set sizes [dict create tsense_bias $bias_devices $cell $devices]
    set values {}
    foreach corner $corners {
        set bias [solve::bias $sizes $folder $corner $temp $vdd]
        lappend values [dict get [solve::chain $sizes $folder $corner $temp $vdd $bias $kind] output]
    }
    set spread [expr {([::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values]) / $output}]
    set area 0.0
    dict for {name size} $devices {
        lassign $size - width length units
        set area [expr {$area + $units * $width * $length}]
    }
    return [list $error $output $devices $spread $area]
}

# Of the unit lengths whose chain meets the target within tolerance and
# spreads less than spread_limit over the corners, the longest (it matches
# best) whose relative slope over the range is within slope_share of the
# best one's; without one, the nearest to the target
proc size::design_chain {spec folder bias_devices kind} {
    variable spread_limit
    variable target_tolerance
    set type [expr {$kind eq "ptat" ? "nfet" : "pfet"}]
    set cell [expr {$kind eq "ptat" ? "tsense_ptat" : "tsense_ctat"}]
    lassign [dict get $spec range_c] low high
    set typical [typical $spec]
    set vdd [dict get $spec supply_v]
    set nearest ""
    set met {}
    foreach l [lengths $spec $type] {
        set result [search_length $spec $folder $bias_devices $kind $l]
        if {$result eq ""} {
            continue
        }
        lassign $result error output devices spread
        if {$nearest eq "" || $error < [lindex $nearest 0]} {
            set nearest $result
        }
        if {$error > $target_tolerance || $spread > $spread_limit} {
            continue
        }
        set sizes [dict create tsense_bias $bias_devices $cell $devices]
        set ends {}
        foreach temp [list $low $high] {
            set bias [solve::bias $sizes $folder $typical $temp $vdd]
            lappend ends [dict get [solve::chain $sizes $folder $typical $temp $vdd $bias $kind] output]
        }
        set slope [expr {abs([lindex $ends 1] - [lindex $ends 0]) / ($high - $low) / $output}]
        lappend met [list $slope $result]
    }
    if {$nearest eq ""} {
        fail "$kind: no unit length of the grid keeps the stage devices under IC $size::ic_design"
    }
    if {![llength $met]} {
        return [list 0 $nearest]
    }
    return [list 1 [choose $met]]
}

# met: {slope result} in rising unit length; the longest whose slope is
# within slope_share of the best
proc size::choose {met} {
    variable slope_share
    set best [::tcl::mathfunc::max {*}[lmap item $met {lindex $item 0}]]
    set chosen ""
    foreach item $met {
        if {[lindex $item 0] >= (1 - $slope_share) * $best} {
            set chosen [lindex $item 1]
        }
    }
    return $chosen
}

# M2 is one unit; M1's units and the unit length come nearest the target,
# the fewer units on a tie
proc size::design_2t {spec folder} {
    set settings [settings $spec]
    set target [dict get $settings sense2t_v]
    set temp [mid_temp $spec]
    set w [dict get $spec unit nvt w_um]
    set best ""
    foreach l [dict get $spec unit nvt l_um] {
        for {set count 2} {$count <= [dict get $settings max_units]} {incr count} {
            set sizes [dict create tsense_2t [dict create \
                M1 [list nvt $w $l $count {VDD VSS vout VSS}] \
                M2 [list nvt $w $l 1 {vout vout VSS VSS}]]]
            set output [dict get [solve::sense2t $sizes $folder [typical $spec] $temp [dict get $spec supply_v]] output]
            set error [expr {abs($output - $target) / $target}]
            if {$best eq "" || $error < [lindex $best 0] - 1e-9} {
                set best [list $error $output [dict get $sizes tsense_2t]]
            }
        }
    }
    return $best
}

# Whole design: sizes dict and the notes on targets out of reach
proc size::design {spec folder} {
    variable target_tolerance
    set settings [settings $spec]
    set notes {}
    set bias [design_bias $spec $folder]
    set sizes [dict create tsense_bias $bias]

    lassign [design_chain $spec $folder $bias ptat] met result
    lassign $result error output devices
    if {!$met && $error > $target_tolerance} {
        fail [format "ptat: %d stages cannot reach VPTAT %.3f V at tt %g C within %d units per device (eq. 4); the nearest is %.3f V" \
            [dict get $spec stages ptat] [dict get $settings vptat_v] [mid_temp $spec] [dict get $settings max_units] $output]
    }
    if {!$met} {
        lappend notes [format "ptat: no unit length spreads less than %.1f percent over the corners" [expr {100 * $size::spread_limit}]]
    }
    dict set sizes tsense_ptat $devices

    lassign [design_chain $spec $folder $bias ctat] met result
    lassign $result error output devices
    if {$error > $target_tolerance} {
        lappend notes [format "ctat: VCTAT %.3f V at tt %g C is out of reach with %d stages and %d units per device; sized to the nearest, %.3f V" \
            [dict get $settings vctat_v] [dict get $settings design_c] [dict get $spec stages ctat] [dict get $settings max_units] $output]
    }
    dict set sizes tsense_ctat $devices

    lassign [design_2t $spec $folder] error output devices
    if {$error > $target_tolerance} {
        lappend notes [format "2-T: output %.3f V at tt %g C is out of reach within %d units; sized to the nearest, %.4f V" \
            [dict get $settings sense2t_v] [mid_temp $spec] [dict get $settings max_units] $output]
    }
    dict set sizes tsense_2t $devices
    return [list $sizes $notes]
}

# Layout rows

# Units spread over a row so that every device's units share one centroid:
# half the units in proportion, then the mirror image
proc size::centroid {counts} {
    set halves {}
    set odd {}
    dict for {name count} $counts {
        dict set halves $name [expr {$count / 2}]
        if {$count % 2} {
            lappend odd $name
        }
    }
    set total [::tcl::mathop::+ {*}[dict values $halves]]
    set half {}
    set placed [dict map {name count} $halves {set count 0}]
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        dict for {name count} $halves {
            if {[dict get $placed $name] >= $count} {
                continue
            }
            set lag [expr {($slot + 0.5) * $count / double($total) - [dict get $placed $name]}]
            if {$best eq "" || $lag > [lindex $best 0]} {
                set best [list $lag $name]
            }
        }
        set name [lindex $best 1]
        lappend half $name
        dict incr placed $name
    }
    return [concat $half $odd [lreverse $half]]
}

# Units too many for one row are shared out over rows of at most
# row_units, each row laid out about its own centre
proc size::fold {counts} {
    variable row_units
    set total [::tcl::mathop::+ {*}[dict values $counts]]
    set count [expr {int(ceil($total / double($row_units)))}]
    if {$count <= 1} {
        return [list [centroid $counts]]
    }
    set shares [lrepeat $count {}]
    set next 0
    dict for {name units} $counts {
        for {set row 0} {$row < $count} {incr row} {
            lset shares $row [dict merge [lindex $shares $row] [list $name [expr {$units / $count}]]]
        }
        for {set left [expr {$units % $count}]} {$left > 0} {incr left -1} {
            set row [expr {$next % $count}]
            lset shares $row [dict merge [lindex $shares $row] [list $name [expr {[dict get [lindex $shares $row] $name] + 1}]]]
            incr next
        }
    }
    set result {}
    foreach share $shares {
        lappend result [centroid [dict filter $share value {[1-9]*}]]
    }
    return $result
}

# A CTAT stage's pair shares one well, tied to the source of its A device;
# the loads sit in a row of their own and the sinks in another
proc size::ctat_rows {devices} {
    set stages 0
    foreach name [dict keys $devices] {
        if {[regexp {^MC\d+$} $name]} {
            incr stages
        }
    }
    set stages [expr {$stages / 2}]
    set list {}
    set loads {}
    set sinks {}
    foreach stage [solve::chain_names ctat $stages] {
        lassign $stage a b feed load
        set well [lindex [dict get $devices $a] 4 3]
        foreach name [list $a $b] {
            if {[lindex [dict get $devices $name] 4 3] ne $well} {
                fail "tsense_ctat: $name's well is not $a's ($well), and a stage shares one well"
            }
        }
        set counts [dict create $a [lindex [dict get $devices $a] 3] $b [lindex [dict get $devices $b] 3]]
        foreach part [fold $counts] {
            lappend list [list pfet [concat D $part D] $well]
        }
        dict set sinks $feed [lindex [dict get $devices $feed] 3]
        if {$load ne ""} {
            dict set loads $load [lindex [dict get $devices $load] 3]
        }
    }
    if {[dict size $loads]} {
        lappend list [list pfet [concat D [centroid $loads] D]]
    }
    lappend list [list nfet [concat D [centroid $sinks] D]]
    return $list
}

proc size::rows {sizes} {
    set rows {}
    if {[dict exists $sizes tsense_ctat]} {
        dict set rows tsense_ctat [ctat_rows [dict get $sizes tsense_ctat]]
    }
    if {[dict exists $sizes tsense_2t]} {
        set devices [dict get $sizes tsense_2t]
        set type [lindex [dict get $devices M1] 0]
        set counts [dict create M1 [lindex [dict get $devices M1] 3] M2 [lindex [dict get $devices M2] 3]]
        set list {}
        foreach part [fold $counts] {
            lappend list [list $type [concat D $part D]]
        }
        dict set rows tsense_2t $list
    }
    foreach cell {tsense_bias tsense_ptat} {
        set devices [dict get $sizes $cell]
        set groups {}
        dict for {name size} $devices {
            lassign $size type w l units
            if {$type eq "xhigh_po"} {
                continue
            }
            set group [switch -regexp -- $name {
                {^MS} {format startup_$type}
                {^MP\d} {format core}
                {^MN\d} {format load}
                default {format $type}
            }]
            dict set groups $group $name $units
        }
        set list {}
        if {$cell eq "tsense_bias"} {
            set stack [dict get $groups nfet MbN3]
            dict unset groups nfet MbN3
            set diodes [lsort -dictionary [dict keys [dict get $groups startup_nfet]]]
            set first [lsearch -exact $diodes MS7]
            if {$first < 0} {
                fail "tsense_bias: no sense diode MS7 to place"
            }
            set diodes [lrange $diodes $first end]
            lappend list [list pfet [concat D MS2 MS5 MS6 D [centroid [dict get $groups pfet]] D]]
            lappend list [list nfet [concat D MS1 MS4 MS3 D [lrepeat $stack MbN3] D]]
            lappend list [list nfet [concat D [centroid [dict get $groups nfet]] D]]
            lappend list [list nfet [concat D $diodes D]]
        } else {
            lappend list [list pfet [concat D [centroid [dict get $groups pfet]] D]]
            lappend list [list nfet [concat D [centroid [dict get $groups load]] D]]
            foreach part [fold [dict get $groups core]] {
                lappend list [list nfet [concat D $part D]]
            }
        }
        dict set rows $cell $list
    }
    set ordered {}
    foreach cell {tsense_bias tsense_ptat tsense_ctat tsense_2t} {
        if {[dict exists $rows $cell]} {
            dict set ordered $cell [dict get $rows $cell]
        }
    }
    return $ordered
}

# Sizes file

proc size::format_device {name size} {
    lassign $size type w l units nets
    return [format "        %-5s {%s %g %g %d {%s}}" $name $type $w $l $units [join $nets]]
}

proc size::sizes_text {sizes rows command} {
    variable ports
    set lines [list "# generated by $command; do not edit, change the spec and run it again" \
        "# Each device: type, unit W and L in um, unit count, and its nets as D G S B." \
        "# A device of n units is n equal instances in the netlist and n gates in the layout." \
        "" "set sizes \{"]
    dict for {cell devices} $sizes {
        lappend lines "    $cell \{"
        dict for {name size} $devices {
            lappend lines [format_device $name $size]
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "" "# ports, in netlist order" "set ports \{"
    foreach cell [dict keys $sizes] {
        set list [dict get $ports $cell]
        if {[dict exists $sizes $cell MD1] || [dict exists $sizes $cell MD6]} {
            set list [dict get $size::switched_ports $cell]
        }
        lappend lines [format "    %-12s {%s}" $cell $list]
    }
    lappend lines "\}" "" "# layout rows, left to right, with the row's well net where it is not the" \
        "# rail; D is a dummy, every terminal on the row's well net or rail" "set rows \{"
    dict for {cell list} $rows {
        lappend lines "    $cell \{"
        foreach row $list {
            set well [expr {[llength $row] > 2 ? " [lindex $row 2]" : ""}]
            lappend lines "        {[lindex $row 0] {[join [lindex $row 1]]}$well}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "" \
        "# xhigh_po of 0.35 um drawn as one serpentine of nx segments of l each;" \
        "# every bend adds $solve::bend_um um to the extracted length" \
        "set bend_um $solve::bend_um"
    return "[join $lines \n]\n"
}

# sizes, ports and rows of a sizes file, read in a child interpreter
proc size::read_sizes {path} {
    if {![file readable $path]} {
        fail "$path: no sizes file"
    }
    set child [interp create -safe]
    try {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {$child eval $text} message]} {
            fail "$path: $message"
        }
        foreach name {sizes ports rows bend_um} {
            if {![$child eval [list info exists $name]]} {
                fail "$path: no '$name'"
            }
            set $name [$child eval [list set $name]]
        }
    } finally {
        interp delete $child
    }
    dict for {cell devices} $sizes {
        dict for {name size} $devices {
            if {[catch {llength $size} count] || $count != 5} {
                fail "$path: $cell $name: '$size' is not {type w l units nets}"
            }
            lassign $size type w l units nets
            if {$type ni {nfet pfet nvt xhigh_po mim}} {
                fail "$path: $cell $name: unknown device type '$type'"
            }
            foreach {what value} [list W $w L $l units $units] {
                if {![string is double -strict $value] || $value <= 0} {
                    fail "$path: $cell $name: $what '$value' is not a positive number"
                }
            }
        }
    }
    foreach cell {tsense_bias tsense_ptat} {
        if {![dict exists $sizes $cell]} {
            fail "$path: no sizes for $cell"
        }
    }
    return [dict create sizes $sizes ports $ports rows $rows bend_um $bend_um]
}

# Prediction tables

proc size::node_columns {kind stages} {
    set columns {}
    set prefix [expr {$kind eq "ptat" ? "v" : "c"}]
    set gate [expr {$kind eq "ptat" ? "g" : "h"}]
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend columns $prefix${stage}_v
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend columns $gate${stage}_v
    }
    return $columns
}

proc size::tables {spec sizes predictions folder title} {
    set tables {}
    dict for {corner rows} $predictions {
        set bias_rows {}
        set ptat_rows {}
        set ctat_rows {}
        set sense_rows {}
        set device_rows {}
        set names [lsort [dict keys [devices [lindex $rows 0 2]]]]
        foreach row $rows {
            lassign $row vdd temp point
            set bias [dict get $point bias]
            lappend bias_rows [list $vdd $temp [expr {[dict get $bias i0] * 1e9}] \
                [expr {[dict get $bias istack] * 1e9}] [expr {[dict get $bias vr] * 1e3}] \
                [dict get $bias vbn] [dict get $bias vbp] [dict get $bias vc] [expr {[dict get $bias r] * 1e-6}] \
                [dict get $bias vs] [expr {[dict get $bias sense] * 1e9}] [dict get $bias release]]
            foreach kind {ptat ctat} {
                if {![dict exists $point $kind]} {
                    continue
                }
                set chain [dict get $point $kind]
                set values [list $vdd $temp [dict get $chain output] [expr {[dict get $chain current] * 1e9}]]
                set nodes [dict get $chain nodes]
                foreach node [lrange $nodes 0 end-1] {
                    set depth [lindex $node 1]
                    lappend values [expr {$kind eq "ptat" ? $depth : $vdd - $depth}]
                }
                foreach node $nodes {
                    set depth [lindex $node 0]
                    lappend values [expr {$kind eq "ptat" ? $depth : $vdd - $depth}]
                }
                lappend ${kind}_rows $values
            }
            if {[dict exists $point sense2t]} {
                set sense [dict get $point sense2t]
                lappend sense_rows [list $vdd $temp [dict get $sense output] [expr {[dict get $sense current] * 1e12}] \
                    [expr {[dict get $sense floor] * 1e12}]]
            }
            set floor [vt_floor $temp]
            set values [list $vdd $temp [expr {$floor * 1e3}]]
            set figures [devices $point]
            foreach name $names {
                lassign [dict get $figures $name] vds ic
                lappend values [expr {$vds * 1e3}] [expr {($vds - $floor) * 1e3}] $ic
            }
            lappend device_rows $values
        }
        set process [dict get $spec corners $corner process]
        set what "corner $corner, process $process"
        lappend tables [file join $folder bias_$corner.tsv] "$title (current source, $what)" \
            {vdd_v temp_c i0_na istack_na vr_mv vbn_v vbp_v vc_v rb_mohm vs_v sense_na ms2_share} $bias_rows
        foreach {kind cell output} {ptat tsense_ptat vptat_v ctat tsense_ctat vctat_v} {
            if {[llength [set ${kind}_rows]]} {
                set stages [solve::stage_count $sizes $cell]
                lappend tables [file join $folder ${kind}_$corner.tsv] "$title ($cell, $what)" \
                    [concat vdd_v temp_c $output i_na [node_columns $kind $stages]] [set ${kind}_rows]
            }
        }
        if {[llength $sense_rows]} {
            lappend tables [file join $folder sense2t_$corner.tsv] "$title (tsense_2t, $what)" \
                {vdd_v temp_c vout_v i_pa floor_pa} $sense_rows
        }
        set columns {vdd_v temp_c vt4_mv}
        foreach name $names {
            set lower [string tolower $name]
            lappend columns ${lower}_vds_mv ${lower}_margin_mv ${lower}_ic
        }
        lappend tables [file join $folder devices_$corner.tsv] \
            "$title (Vds, Vds less 4 VT and inversion coefficient of every device, $what)" $columns $device_rows
    }
    return $tables
}

# Summary on stdout

proc size::summary {spec sizes predictions notes warnings} {
    set lines {}
    lappend lines "sizes (W/L in um, units)"
    dict for {cell devices} $sizes {
        set parts {}
        dict for {name size} $devices {
            lassign $size type w l units
            set what [expr {$type eq "xhigh_po" ? "segments" : "units"}]
            lappend parts "$name [format %g $w]/[format %g $l] x $units"
        }
        lappend lines [format "  %-12s %s" $cell [join $parts ", "]]
    }
    foreach {kind cell} {ptat tsense_ptat ctat tsense_ctat} {
        if {![dict exists $sizes $cell]} {
            continue
        }
        set ratios {}
        foreach ratio [stage_ratios $sizes $kind] {
            lassign $ratio a b value
            lappend ratios [format "%s:%s %.4g" $a $b $value]
        }
        lappend lines [format "  %-12s stage ratios %s" $kind [join $ratios ", "]]
        set units {}
        dict for {name size} [dict get $sizes $cell] {
            if {[regexp {^(MPS|MN|MCS|MCL)\d} $name]} {
                lappend units "$name [lindex $size 3]"
            }
        }
        lappend lines [format "  %-12s mirror units %s (one unit: MbN1 / [format %g [solve::effective [dict get $sizes tsense_bias MbN1]]] on vbn, MbP2 / [format %g [solve::effective [dict get $sizes tsense_bias MbP2]]] on vbp)" "" [join $units ", "]]
    }

    set mid [mid_temp $spec]
    set design [dict get [settings $spec] design_c]
    set vdd [dict get $spec supply_v]
    lassign [dict get $spec range_c] low high
    lappend lines "" [format "%-6s %8s %9s %8s %9s %8s %8s %8s %18s %16s" corner \
        "i0 nA" "VPTAT V" "uV/K" "VCTAT V" "uV/K" "2-T V" "core nA" "least Vds-4VT mV" "greatest IC"]
    dict for {corner rows} $predictions {
        set at {}
        foreach row $rows {
            lassign $row supply temp point
            if {abs($supply - $vdd) < 1e-9} {
                dict set at [format %g $temp] $point
            }
        }
        set cold [dict get $at [format %g $low]]
        set hot [dict get $at [format %g $high]]
        set middle [dict get $at [format %g $mid]]
        set atdesign [dict get $at [format %g $design]]
        set values [list $corner [format %.3f [expr {[dict get $middle bias i0] * 1e9}]]]
        set current 0.0
        foreach {kind point} [list ptat $middle ctat $atdesign] {
            if {[dict exists $point $kind]} {
                lappend values [format %.4f [dict get $point $kind output]] \
                    [format %.0f [expr {([dict get $hot $kind output] - [dict get $cold $kind output]) / ($high - $low) * 1e6}]]
                set current [expr {$current + [dict get $middle $kind current]}]
            } else {
                lappend values - -
            }
        }
        lappend values [expr {[dict exists $middle sense2t] ? [format %.4f [dict get $middle sense2t output]] : "-"}]
        lappend values [format %.1f [expr {$current * 1e9}]]
        lassign [extremes $spec $rows $vdd {^(Mb|MP|MN|MC)}] least greatest
        lappend values [format "%.0f %s" [expr {[lindex $least 0] * 1e3}] [lindex $least 1]] \
            [format "%.3f %s" [lindex $greatest 0] [lindex $greatest 1]]
        lappend lines [format "%-6s %8s %9s %8s %9s %8s %8s %8s %18s %16s" {*}$values]
    }
    lappend lines [format "VPTAT, currents and the 2-T output at %g C, VCTAT at %g C, slopes over %g to %g C, Vds and IC at %s C" \
        $mid $design $low $high [join [lmap temp [bench $spec] {format %g $temp}] ", "]]
    foreach note $notes {
        lappend lines "note: $note"
    }
    foreach warning $warnings {
        lappend lines "warning: $warning"
    }
    return [join $lines \n]
}

# Delay path on stdout and in build/predict

proc size::delay_summary {spec sizes results} {
    if {[dict get $spec delay converter] eq "switched"} {
        return [switched_summary $spec $sizes $results]
    }
    set lines {}
    set vdd [dict get $spec supply_v]
    set middle [mid_temp $spec]
    set bench [bench $spec]
    set period [expr {1e-6 / [dict get $spec clock_mhz]}]
    lappend lines "" [format "%-6s %7s %7s %8s %8s %9s %9s %8s %7s" corner "Ip nA" "Ic nA" \
        "gate p V" "gate c V" "Vds p mV" "Vds c mV" "vm V" "C pF"]
    dict for {corner sets} $results {
        set item [dict get $sets extracted]
        set gates {p "" c ""}
        set drains {p "" c ""}
        foreach temp $bench {
            foreach path {p c} {
                set figures [dict get [delay::point $item $temp] $path]
                if {[dict get $gates $path] eq "" || [dict get $figures gate] > [dict get $gates $path]} {
                    dict set gates $path [dict get $figures gate]
                }
                if {[dict get $drains $path] eq "" || [dict get $figures vds] < [dict get $drains $path]} {
                    dict set drains $path [dict get $figures vds]
                }
            }
        }
        set at [delay::point $item $middle]
        lappend lines [format "%-6s %7.2f %7.2f %8.3f %8.3f %9.0f %9.0f %8.3f %7.2f" $corner \
            [expr {[dict get $at p current] * 1e9}] [expr {[dict get $at c current] * 1e9}] \
            [dict get $gates p] [dict get $gates c] \
            [expr {[dict get $drains p] * 1e3}] [expr {[dict get $drains c] * 1e3}] \
            [dict get $at p threshold] [expr {[dict get $at p capacitance] * 1e12}]]
    }
    lappend lines [format "currents, threshold and C at %g C; highest gate and least follower Vds at the buffer threshold over %s C" \
        $middle [join [lmap temp $bench {format %g $temp}] ", "]]
    foreach set {extracted card} title {"extracted resistors (flat, as ngspice simulates)" "the card's resistor tc1 and tc2"} {
        lappend lines "" "delay path, $title" {*}[window_rows $results $set]
    }
    lappend lines [window_legend $middle $bench]
    return $lines
}

# The window's figures per corner for one resistor set, with their header
proc size::window_rows {results set} {
    set lines [list [format "%-6s %7s %11s %8s %-24s %9s %9s %8s %8s %s" corner "Tx C" \
        "gain c/K" "eq.9" "codes" "trim2 C" "trim1 C" "late us" "I nA" "start-up us"]]
    dict for {corner sets} $results {
        set item [dict get $sets $set]
        set tx [dict get $item tx]
        set tx [expr {$tx ne "" ? [format %.2f $tx] : "none"}]
        lassign [dict get $item startup] sum chain
        lappend lines [format "%-6s %7s %6.2f@%-4g %8.2f %-24s %9.3f %9.3f %8.1f %8.1f %5.1f %s at %g C" $corner $tx \
            {*}[dict get $item gain] [dict get $item eq9 gain] [join [dict get $item codes] " "] \
            [lindex [dict get $item residual_two] 0] [lindex [dict get $item residual_one] 0] \
            [expr {[lindex [dict get $item late] 0] * 1e6}] [expr {[lindex [dict get $item current] 0] * 1e9}] \
            [expr {$sum * 1e6}] $chain [dict get $item startup_temp]]
    }
    return $lines
}

proc size::window_legend {middle bench} {
    return [format "least gain over the 7.5 K steps (at its cold end), eq. 9 gain about %g C, codes at %s C, residuals after the two-point trim at the range ends and the one-point trim at %g C, latest edge, worst analog current over a repeated cycle, slowest start-up chain" \
        $middle [join [lmap temp $bench {format %g $temp}] ", "] $middle]
}

# The switched converters' figures on stdout: the converters at the
# middle of the range, the worst headroom and phase margin over the bench
# temperatures, and the window's figures of the one set
proc size::switched_summary {spec sizes results} {
    set lines {}
    set middle [mid_temp $spec]
    set bench [bench $spec]
    lappend lines "" [format "%-6s %7s %7s %8s %8s %9s %9s %7s %7s %7s %9s %s" corner "Ip nA" "Ic nA" \
        "A p V" "A c V" "ripple p" "ripple c" "vm V" "Cp pF" "PM deg" "settle us" "least headroom over 4 VT + 50 mV"]
    dict for {corner sets} $results {
        set item [dict get $sets extracted]
        set least ""
        set margin ""
        set settle ""
        foreach temp $bench {
            set at [delay::point $item $temp]
            set floor [expr {[vt_floor $temp] + $size::margin}]
            foreach path {p c} {
                dict for {name value} [dict merge [dict get $at $path vds] [dict get $at $path headroom]] {
                    if {$least eq "" || $value - $floor < [lindex $least 0]} {
                        set least [list [expr {$value - $floor}] $name $temp]
                    }
                }
            }
            set margin [expr {$margin eq "" ? [dict get $at c margin] : min($margin, [dict get $at c margin])}]
            set settle [expr {$settle eq "" ? [dict get $at c settle] : max($settle, [dict get $at c settle])}]
        }
        set at [delay::point $item $middle]
        lappend lines [format "%-6s %7.2f %7.2f %8.4f %8.4f %6.1f mV %6.1f mV %7.3f %7.2f %7.1f %9.1f %.0f mV %s at %g C" $corner \
            [expr {[dict get $at p current] * 1e9}] [expr {[dict get $at c current] * 1e9}] \
            [dict get $at p node] [dict get $at c node] \
            [expr {[dict get $at p ripple] * 1e3}] [expr {[dict get $at c ripple] * 1e3}] \
            [dict get $at p threshold] [expr {[dict get $at p capacitance] * 1e12}] \
            $margin [expr {$settle * 1e6}] [expr {[lindex $least 0] * 1e3}] [lindex $least 1] [lindex $least 2]]
    }
    lappend lines [format "currents, node A means, ripple, threshold and Cp at %g C; least phase margin, slowest loop time constant and least headroom over %s C" \
        $middle [join [lmap temp $bench {format %g $temp}] ", "]]
    lappend lines "" "delay path, switched converters (no resistor sets a converter current, so both resistor sets are the same)" \
        {*}[window_rows $results extracted] [window_legend $middle $bench]
    set txs {}
    dict for {corner sets} $results {
        set tx [dict get $sets extracted tx]
        if {$tx ne ""} {
            lappend txs [list $tx $corner]
        }
    }
    if {[llength $txs] == [dict size $results]} {
        set txs [lsort -real -index 0 $txs]
        lappend lines [format "Tx %s, span %.2f K from %s to %s" \
            [join [lmap item $txs {format "%s %.2f C" [lindex $item 1] [lindex $item 0]}] ", "] \
            [expr {[lindex $txs end 0] - [lindex $txs 0 0]}] [lindex $txs 0 1] [lindex $txs end 1]]
    }
    if {[dict exists $results sf] && [dict exists $results fs]} {
        set ratios {}
        foreach corner {sf fs} {
            set design [dict get $results $corner extracted design]
            lappend ratios [expr {[dict get $design tp] / [dict get $design tc]}]
        }
        lassign $ratios sf fs
        lappend lines [format "tp/tc at %g C: %.4f at sf, %.4f at fs, %.3f percent apart (limit %.1f)" \
            [dict get $results sf extracted design temp] $sf $fs [expr {($sf / $fs - 1) * 100}] [expr {$delay::skew_limit * 100}]]
    }
    lappend lines {*}[cascode_summary $spec $results]
    foreach line [lindex [delay::split_listed $spec $results] 1] {
        lappend lines "listed miss: $line"
    }
    return $lines
}

# The cascodes at the middle of the range and nominal supply, and each
# swapped pair's largest drain gap over the bench temperatures and supplies
proc size::cascode_summary {spec results} {
    set middle [mid_temp $spec]
    set lines [list "" [format "%-6s %8s %8s %8s %8s %8s %8s %8s %9s %9s %9s %9s %9s" corner "vcc V" "drop p" \
        "vcn V" "drop c" "n9 V" "y V" "A V" "MD2/MD3" "MD7/MD8" "MD9/MD10" "swap p %" "swap c %"]]
    dict for {corner sets} $results {
        set item [dict get $sets extracted]
        set worst {}
        foreach temp [bench $spec] {
            set at [delay::point $item $temp]
            set all [list [dict create p [dict get $at p] c [dict get $at c]]]
            if {[dict exists $at supplies]} {
                lappend all {*}[dict values [dict get $at supplies]]
            }
            foreach paths $all {
                foreach path {p c} {
                    dict for {pair gap} [dict get $paths $path gaps] {
                        if {![dict exists $worst $pair] || abs($gap) > abs([dict get $worst $pair])} {
                            dict set worst $pair $gap
                        }
                    }
                }
            }
        }
        set at [delay::point $item $middle]
        set p [dict get $at p]
        set c [dict get $at c]
        set vdd [dict get $spec supply_v]
        set shares {}
        foreach figures [list $p $c] {
            lappend shares [expr {100.0 * [dict get $figures swap_current] / [dict get $figures ramp_end]}]
        }
        lappend lines [format "%-6s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %6.1f mV %6.1f mV %6.1f mV %9.4f %9.4f" $corner \
            [dict get $p held] [expr {$vdd - [dict get $p upper]}] \
            [dict get $c guard_line gate] [dict get $c guard_line top] [dict get $c lower] \
            [expr {0.5 * ([dict get $c source_start] + [dict get $c source_end])}] [dict get $c swap_node] \
            [expr {[dict get $worst MD2/MD3] * 1e3}] [expr {[dict get $worst MD7/MD8] * 1e3}] \
            [expr {[dict get $worst MD9/MD10] * 1e3}] {*}$shares]
    }
    lappend lines [format "cascode lines at %g C and the nominal supply: vcc and the drop under VDD of MD2's and MD3's drains, vcn and MD9's drain n9, MD8's drain y over the ramp and node A where the swap comes; each pair's largest drain gap over the bench temperatures and supplies; the swap charge as a share of each ramp current at mid-ramp" $middle]
    return $lines
}

proc size::delay_tables {spec results folder title} {
    if {[dict get $spec delay converter] eq "switched"} {
        return [switched_tables $spec $results $folder $title]
    }
    set tables {}
    set vdd [dict get $spec supply_v]
    set period [expr {1e-6 / [dict get $spec clock_mhz]}]
    set figures {}
    dict for {corner sets} $results {
        set rows {}
        set extracted [dict get $sets extracted]
        set card [dict get $sets card]
        set eq9 [dict get $extracted eq9]
        foreach temp [dict get $extracted temps] {
            set row [list $temp]
            set item [delay::point $extracted $temp]
            foreach path {p c} {
                lappend row [dict get $item $path vin] [dict get $item $path gate] [dict get $item $path source]
            }
            lappend row [dict get $item p threshold]
            foreach path {p c} {
                lappend row [expr {[dict get $item $path vds] * 1e3}]
            }
            foreach source [list $extracted $card] {
                set point [delay::point $source $temp]
                foreach path {p c} {
                    lappend row [expr {[dict get $point $path current] * 1e9}]
                }
                foreach path {p c} {
                    lappend row [expr {[dict get $point $path delay] * 1e6}]
                }
                lappend row [expr {[dict get $point window] * 1e6}]
            }
            lappend row [expr {([dict get $eq9 offset] - [dict get $eq9 slope] * ($temp - [dict get $eq9 t0])) * 1e6}] \
                [delay::code [dict get $item p delay] [dict get $item c delay] $period]
            lappend rows $row
        }
        lappend tables [file join $folder delay_$corner.tsv] \
            "$title (delay path at $vdd V, corner $corner; ip to w for the extracted resistors, card_ for the card's tc1 and tc2)" \
            {temp_c vptat_v gate_p_v source_p_v vctat_v gate_c_v source_c_v vm_v vds_p_mv vds_c_mv ip_na ic_na tp_us tc_us w_us card_ip_na card_ic_na card_tp_us card_tc_us card_w_us w9_us code} $rows
        foreach set {extracted card} index {0 1} {
            set item [dict get $sets $set]
            set tx [dict get $item tx]
            if {$tx eq ""} {
                fail "no Tx at $corner to write"
            }
            lappend figures [list [lsearch -exact [dict keys $results] $corner] $index \
                $tx [lindex [dict get $item gain] 0] [dict get $item eq9 gain] \
                [lindex [dict get $item residual_two] 0] [lindex [dict get $item residual_one] 0] \
                [expr {[lindex [dict get $item late] 0] * 1e6}] [expr {[lindex [dict get $item current] 0] * 1e9}]]
        }
    }
    lappend tables [file join $folder delay_figures.tsv] \
        "$title (delay path figures; corner is the index in [join [dict keys $results] {, }], set 0 the extracted resistors and 1 the card's)" \
        {corner set tx_c gain_codes_k gain9_codes_k residual2_c residual1_c late_us current_na} $figures
    return $tables
}

proc size::switched_tables {spec results folder title} {
    set tables {}
    set vdd [dict get $spec supply_v]
    set period [expr {1e-6 / [dict get $spec clock_mhz]}]
    set figures {}
    dict for {corner sets} $results {
        set rows {}
        set item [dict get $sets extracted]
        set eq9 [dict get $item eq9]
        foreach temp [dict get $item temps] {
            set at [delay::point $item $temp]
            lappend rows [list $temp [dict get $at p vin] [dict get $at p node] [dict get $at c vin] \
                [dict get $at c node] [dict get $at c line] [dict get $at p threshold] \
                [expr {[dict get $at p current] * 1e9}] [expr {[dict get $at c current] * 1e9}] \
                [expr {[dict get $at p delay] * 1e6}] [expr {[dict get $at c delay] * 1e6}] \
                [expr {[dict get $at window] * 1e6}] \
                [expr {([dict get $eq9 offset] - [dict get $eq9 slope] * ($temp - [dict get $eq9 t0])) * 1e6}] \
                [delay::code [dict get $at p delay] [dict get $at c delay] $period] \
                [dict get $at c margin] [expr {[dict get $at p ripple] * 1e3}] [expr {[dict get $at c ripple] * 1e3}]]
        }
        lappend tables [file join $folder delay_$corner.tsv] \
            "$title (switched converters at $vdd V, corner $corner; node A means, MD7's gate line, currents of the converters)" \
            {temp_c vptat_v node_p_v vctat_v node_c_v line_c_v vm_v ip_na ic_na tp_us tc_us w_us w9_us code margin_deg ripple_p_mv ripple_c_mv} $rows
        set tx [dict get $item tx]
        if {$tx eq ""} {
            fail "no Tx at $corner to write"
        }
        lappend figures [list [lsearch -exact [dict keys $results] $corner] 0 \
            $tx [lindex [dict get $item gain] 0] [dict get $item eq9 gain] \
            [lindex [dict get $item residual_two] 0] [lindex [dict get $item residual_one] 0] \
            [expr {[lindex [dict get $item late] 0] * 1e6}] [expr {[lindex [dict get $item current] 0] * 1e9}]]
    }
    lappend tables [file join $folder delay_figures.tsv] \
        "$title (delay path figures; corner is the index in [join [dict keys $results] {, }], set 0 for the switched converters, which no resistor set changes)" \
        {corner set tx_c gain_codes_k gain9_codes_k residual2_c residual1_c late_us current_na} $figures
    return $tables
}

# Commands

# parts: all sizes the core and the delay path; core the current source,
# PTAT, CTAT and 2-T cells alone
proc size::parts {spec parts} {
    if {$parts ni {all core}} {
        fail "-parts '$parts' is neither all nor core"
    }
    if {$parts eq "all" && ![dict exists $spec delay]} {
        fail "the spec has no delay block (key 'delay'), which sizes the delay path; -parts core sizes the core alone"
    }
}

# Delay path figures and the failing invariants; a failure prints the
# figures and stops, so the cause is on the screen and nothing is written
proc size::delay_stop {spec sizes predictions folder summary} {
    set results [delay::predict $spec $sizes $folder $predictions]
    lassign [delay::split_listed $spec $results] failures
    if {[llength $failures]} {
        puts [join [concat [list $summary] [delay_summary $spec $sizes $results]] \n]
        fail "the delay path misses [llength $failures] invariant[expr {[llength $failures] > 1 ? "s" : ""}]:\n  [join $failures "\n  "]"
    }
    return $results
}

# Mismatch figures of the typical corner and their invariants; a failure
# prints the figures and stops
proc size::mismatch_stop {spec sizes folder results summary} {
    set figures [mismatch::predict $spec $sizes $folder $results]
    lassign [mismatch::split_listed $spec [mismatch::check $spec $results $figures]] failures listed
    dict set figures listed $listed
    if {[llength $failures]} {
        puts [join [concat [list $summary] [mismatch_summary $spec $results $figures]] \n]
        fail "the mismatch misses [llength $failures] invariant[expr {[llength $failures] > 1 ? "s" : ""}]:\n  [join $failures "\n  "]"
    }
    return $figures
}

proc size::mismatch_summary {spec results figures} {
    set lines {}
    set corner [dict get $figures corner]
    lappend lines "" [format "mismatch at %s, Tx %.2f C, p + s %.3f percent per K" $corner [dict get $figures tx] \
        [expr {[dict get $figures slope] * 100}]]
    lappend lines [format "%-16s %9s %9s %9s %9s %11s %9s %9s" group "3s Tx K" "ratio %" "cold us" "hot us" "3s resid C" "VPTAT mV" "VCTAT mV"]
    foreach {group item} [concat [dict get $figures groups] [list total [dict get $figures total]]] {
        lappend lines [format "%-16s %9.2f %9.3f %9.2f %9.2f %11.3f %9.2f %9.2f" $group \
            [expr {3 * [dict get $item tx]}] [expr {[dict get $item ratio] * 100}] \
            [expr {[dict get $item cold] * 1e6}] [expr {[dict get $item hot] * 1e6}] \
            [expr {3 * [dict get $item residual]}] [expr {[dict get $item vptat] * 1e3}] [expr {[dict get $item vctat] * 1e3}]]
    }
    set runs [dict get $figures runs]
    lappend lines [format "bad sample %.3g percent (overflow %.3g, closed %.3g), runs of %d samples with one %.3g percent" \
        [expr {[dict get $runs sample] * 100}] [expr {[dict get $runs over] * 100}] [expr {[dict get $runs closed] * 100}] \
        [dict get $spec delay mismatch samples] [expr {[dict get $runs runs] * 100}]]
    lassign [mismatch::residual $spec $results $figures] total nominal spread quantisation
    lappend lines [format "two-point residual %.3f C, 3 sigma %.3f C, 2 LSB %.3f C, together %.3f C" $nominal $spread $quantisation $total]
    set codes {}
    dict for {name pair} [mismatch::codes $spec $results [dict get $figures total tx]] {
        lassign $pair cold hot
        lappend codes "$name [expr {$cold eq "" ? "-" : $cold}], [expr {$hot eq "" ? "-" : $hot}]"
    }
    lappend lines "codes at the range's ends with Tx at the band's edges and 3 sigma: [join $codes {; }]"
    if {[dict exists $figures listed]} {
        foreach line [dict get $figures listed] {
            lappend lines "listed miss: $line"
        }
    }
    return $lines
}

proc size::mismatch_tables {spec results figures folder title} {
    set rows {}
    foreach {group item} [concat [dict get $figures groups] [list total [dict get $figures total]]] {
        lappend rows [list $group [expr {3 * [dict get $item tx]}] [expr {[dict get $item ratio] * 100}] \
            [expr {[dict get $item cold] * 1e6}] [expr {[dict get $item hot] * 1e6}] \
            [expr {3 * [dict get $item residual]}] [expr {[dict get $item vptat] * 1e3}] [expr {[dict get $item vctat] * 1e3}]]
    }
    set corner [dict get $figures corner]
    set tables [list [file join $folder mismatch.tsv] \
        "$title (mismatch per device group at $corner: 3 sigma of Tx, sigma of the delay ratio at Tx, of the window at the range's ends, 3 sigma of the two-point error, sigma of VPTAT and VCTAT at [format %g [mid_temp $spec]] C)" \
        {group tx_3sigma_c ratio_sigma_pct cold_sigma_us hot_sigma_us residual_3sigma_c vptat_sigma_mv vctat_sigma_mv} $rows]
    set rows {}
    dict for {name pair} [mismatch::codes $spec $results [dict get $figures total tx]] {
        lassign $pair cold hot
        if {$cold eq "" || $hot eq ""} {
            fail "mismatch: at $name Tx with 3 sigma lies outside the predicted temperatures, so no code can be written for it"
        }
        lappend rows [list [lsearch -exact [dict keys $results] $name] [dict get $results $name extracted tx] $cold $hot]
    }
    set runs [dict get $figures runs]
    lassign [mismatch::residual $spec $results $figures] total nominal spread quantisation
    lappend tables [file join $folder mismatch_figures.tsv] \
        "$title (mismatch figures; corner is the index in [join [dict keys $results] {, }]; codes at the range's ends with Tx at the band's top plus and bottom less 3 sigma; bad-sample shares and the residual of $corner repeated on every row)" \
        {corner tx_c cold_code hot_code sample_pct runs_pct residual_c residual_3sigma_c quantisation_c residual_total_c} \
        [lmap row $rows {concat $row [expr {[dict get $runs sample] * 100}] [expr {[dict get $runs runs] * 100}] $nominal $spread $quantisation $total}]
    return $tables
}

proc size::size {spec path folder out sizes_path {parts all}} {
    parts $spec $parts
    solve::voltages $spec
    set command [expr {$parts eq "all" ? "bin/multat size $path" : "bin/multat size -parts core $path"}]
    lassign [design $spec $folder] sizes notes
    check_geometry $sizes
    set predictions [predict $spec $sizes $folder]
    set warnings [check_points $spec $predictions]
    set extra {}
    set tables [tables $spec $sizes $predictions $out "generated by $command"]
    if {$parts eq "all"} {
        lassign [delay::design $spec $folder $sizes] sizes more
        lappend notes {*}$more
        check_geometry $sizes
        set summary [summary $spec $sizes $predictions $notes $warnings]
        set results [delay_stop $spec $sizes $predictions $folder $summary]
        set extra [delay_summary $spec $sizes $results]
        set figures [mismatch_stop $spec $sizes $folder $results [join [concat [list $summary] $extra] \n]]
        lappend extra {*}[mismatch_summary $spec $results $figures]
        lappend tables {*}[delay_tables $spec $results $out "generated by $command"]
        lappend tables {*}[mismatch_tables $spec $results $figures $out "generated by $command"]
    }
    set rows [rows $sizes]
    set text [sizes_text $sizes $rows $command]
    table::write_all $tables

    # an unchanged file keeps its time, so make does not redraw the cells
    set old ""
    if {[file readable $sizes_path]} {
        set channel [open $sizes_path]
        set old [read $channel]
        close $channel
    }
    if {$old ne $text} {
        set temporary "$sizes_path.tmp[pid]"
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $sizes_path
    }
    return [join [concat [list [summary $spec $sizes $predictions $notes $warnings]] $extra] \n]
}

proc size::check {spec path folder out sizes_path {parts all}} {
    parts $spec $parts
    solve::voltages $spec
    set loaded [read_sizes $sizes_path]
    set solve::bend_um [dict get $loaded bend_um]
    set sizes [dict get $loaded sizes]
    if {$parts eq "all"} {
        foreach cell {tsense_delay_p tsense_delay_c} {
            if {![dict exists $sizes $cell]} {
                fail "$sizes_path: no sizes for $cell, so the delay path cannot be checked; -parts core checks the core alone"
            }
        }
    } else {
        dict unset sizes tsense_delay_p
        dict unset sizes tsense_delay_c
    }
    check_geometry $sizes
    set predictions [predict $spec $sizes $folder]
    set warnings [check_points $spec $predictions]
    set title "generated by bin/multat check[expr {$parts eq "all" ? "" : " -parts core"}] $path from $sizes_path"
    set tables [tables $spec $sizes $predictions $out $title]
    set extra {}
    if {$parts eq "all"} {
        set summary [summary $spec $sizes $predictions {} $warnings]
        set results [delay_stop $spec $sizes $predictions $folder $summary]
        set extra [delay_summary $spec $sizes $results]
        set figures [mismatch_stop $spec $sizes $folder $results [join [concat [list $summary] $extra] \n]]
        lappend extra {*}[mismatch_summary $spec $results $figures]
        lappend tables {*}[delay_tables $spec $results $out $title]
        lappend tables {*}[mismatch_tables $spec $results $figures $out $title]
    }
    table::write_all $tables
    return [join [concat [list [summary $spec $sizes $predictions {} $warnings]] $extra] \n]
}
