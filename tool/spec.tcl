# Spec file reader for multat

package require Tcl 8.6
package provide multat::spec 0.1

namespace eval spec {
    variable processes {tt ss ff sf fs}
    variable levels {low nominal high}

    # W and L floors in um: the kit's thick-oxide minimum, and 5 um for a
    # unit device because narrower ones shift the threshold. The switches
    # take the buffer's floor.
    variable device_floor {
        unit   {w_um 5    l_um 0.5}
        buffer {w_um 0.42 l_um 0.5}
        native {w_um 5    l_um 0.9}
    }
    variable ic_max 0.1
    variable top_keys {
        range_c clock_mhz supply_v current_budget_na lsb_c
        corners stages unit buffer switch extract
    }
    variable optional_keys {size delay map}
    variable size_keys {
        vptat_v vctat_v design_c sense2t_v bias_na unit_na ptat_na ctat_na
        max_units mirror_l_um least_a_units
    }
    variable delay_keys {
        converter buffer_input delay_us cap_unit_um tx_band_c gain_codes_k
        curvature_c counter_bits timeout_periods precharge_periods startup_us
        ramp_us phase_margin_deg mismatch listed_misses
    }
    variable delay_invariants {curvature startup}
    variable mismatch_keys {samples bad_pct code_range residual_c listed_misses}
    variable mismatch_invariants {code_range bad_runs residual}
    variable converters {switched xhigh_po}

    # knobs of each converter, in a block of the delay block named after it
    variable converter_keys {
        switched {
            clock_division ptat_na ctat_na ptat_density ctat_density
            bias_units mirror_l_um mirror_units smoothing_pf switched_unit_um
            starve_units mirror_swap cascode_l_um line_units trim_units
        }
        xhigh_po {replica_units follower_ratio}
    }

    # side of a MIM unit in um, up to the kit's largest square
    variable mim_side {2 30}
}

proc spec::fail {key message} {
    if {$key eq ""} {
        set text $message
    } else {
        set text "key '$key': $message"
    }
    return -code error -errorcode [list MULTAT SPEC $key] $text
}

proc spec::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {MULTAT SPEC {}} \
            "$path: no such spec file or it cannot be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    try {
        return [check [parse $text]]
    } trap {MULTAT SPEC} {message options} {
        return -code error -errorcode [dict get $options -errorcode] \
            "$path: $message"
    }
}

# Whole-line comments only, so a # inside a value stays part of it
proc spec::parse {text} {
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    return [pairs {} [join $kept \n]]
}

proc spec::pairs {key value} {
    if {[catch {llength $value} count]} {
        fail $key "not a Tcl dict ($count)"
    }
    if {$count % 2} {
        fail $key "not a Tcl dict (odd number of words: [string range $value 0 60])"
    }
    set result {}
    foreach {name item} $value {
        set path [string trim "$key $name"]
        if {[dict exists $result $name]} {
            fail $path "given twice"
        }
        dict set result $name $item
    }
    return $result
}

proc spec::exactly {key dict names} {
    foreach name $names {
        if {![dict exists $dict $name]} {
            fail [string trim "$key $name"] "missing"
        }
    }
    foreach name [dict keys $dict] {
        if {$name ni $names} {
            fail [string trim "$key $name"] "unknown key (expected one of: $names)"
        }
    }
}

proc spec::number {key value} {
    if {[llength $value] != 1 || ![string is double -strict $value]} {
        fail $key "'$value' is not a number"
    }
    if {$value != $value || abs($value) == Inf} {
        fail $key "'$value' is not a finite number"
    }
    return [expr {double($value)}]
}

proc spec::positive {key value} {
    if {[number $key $value] <= 0} {
        fail $key "$value must be above 0"
    }
    return $value
}

proc spec::at_least {key value floor} {
    if {[number $key $value] < $floor} {
        fail $key "$value is below the minimum of $floor"
    }
    return $value
}

proc spec::count {key value} {
    if {[llength $value] != 1 || ![string is entier -strict $value]} {
        fail $key "'$value' is not a whole number"
    }
    if {$value < 1} {
        fail $key "$value is below 1"
    }
    return $value
}

proc spec::range {key value} {
    if {[catch {llength $value} size] || $size != 2} {
        fail $key "'$value' must be two numbers {low high}"
    }
    lassign $value low high
    number $key $low
    number $key $high
    if {$low >= $high} {
        fail $key "reversed range $low to $high (the first value must be the lower)"
    }
    return $value
}

proc spec::sweep {key value minimum_points} {
    if {[catch {llength $value} size] || $size != 3} {
        fail $key "'$value' must be three numbers {from to step}"
    }
    lassign $value from to step
    foreach item $value {
        number $key $item
    }
    if {$from >= $to} {
        fail $key "reversed range $from to $to (from must be below to)"
    }
    if {$step <= 0} {
        fail $key "step $step must be above 0"
    }
    set intervals [expr {double($to - $from) / $step}]
    if {abs($intervals - round($intervals)) > 1e-6} {
        fail $key "step $step does not divide $from to $to"
    }
    set points [expr {round($intervals) + 1}]
    if {$points < $minimum_points} {
        fail $key "$points points, at least $minimum_points are needed"
    }
    return $value
}

proc spec::sweep_points {value} {
    lassign $value from to step
    set points {}
    set count [expr {round(double($to - $from) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format %.6g [expr {$from + $index * $step}]]
    }
    return $points
}

proc spec::ic_list {key value} {
    variable ic_max
    if {[catch {llength $value} size] || $size < 2} {
        fail $key "'$value' must list at least two inversion coefficients"
    }
    set previous 0
    foreach ic $value {
        positive $key $ic
        if {$ic > $ic_max} {
            fail $key "$ic is above $ic_max, outside weak inversion"
        }
        if {$ic <= $previous} {
            fail $key "values must rise ($previous then $ic)"
        }
        set previous $ic
    }
    return $value
}

proc spec::corners {key value} {
    variable processes
    variable levels
    set corners [pairs $key $value]
    if {[dict size $corners] == 0} {
        fail $key "no corner given"
    }
    dict for {name corner} $corners {
        set path "$key $name"
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail $path "corner names are lower-case words (they name the output files)"
        }
        set corner [pairs $path $corner]
        exactly $path $corner {process res cap}
        set process [dict get $corner process]
        if {$process ni $processes} {
            fail "$path process" "unknown process corner '$process' (known: $processes)"
        }
        foreach part {res cap} {
            if {[dict get $corner $part] ni $levels} {
                fail "$path $part" "unknown $part corner '[dict get $corner $part]' (known: $levels)"
            }
        }
        dict set corners $name $corner
    }
    return $corners
}

proc spec::device {key value floor} {
    set device [pairs $key $value]
    exactly $key $device {w_um l_um}
    foreach name {w_um l_um} {
        positive "$key $name" [dict get $device $name]
        at_least "$key $name" [dict get $device $name] [dict get $floor $name]
    }
    return $device
}

# A unit device is measured at a rising list of lengths, each at least floor
proc spec::lengths {key value floor} {
    if {[catch {llength $value} size]} {
        fail $key "'$value' is not a list of lengths"
    }
    if {$size == 0} {
        fail $key "no length given"
    }
    set previous ""
    foreach length $value {
        at_least $key $length $floor
        if {$previous ne "" && [format %.6g $length] <= [format %.6g $previous]} {
            fail $key "lengths must rise, $length follows $previous"
        }
        set previous $length
    }
    return $value
}

# Drain-source voltages of the device tables, the first being the reference
proc spec::drain_voltages {key value supply} {
    if {[catch {llength $value} size]} {
        fail $key "'$value' is not a list of voltages"
    }
    if {$size == 0} {
        fail $key "no drain-source voltage given"
    }
    set previous ""
    foreach vds $value {
        positive $key $vds
        if {$previous ne "" && [format %.6g $vds] <= [format %.6g $previous]} {
            fail $key "voltages must rise, $vds follows $previous"
        }
        if {$previous ne "" && $vds > $supply + 1e-9} {
            fail $key "$vds V is above supply_v $supply V"
        }
        set previous $vds
    }
    return $value
}

proc spec::unit_device {key value floor} {
    set device [pairs $key $value]
    exactly $key $device {w_um l_um}
    positive "$key w_um" [dict get $device w_um]
    at_least "$key w_um" [dict get $device w_um] [dict get $floor w_um]
    lengths "$key l_um" [dict get $device l_um] [dict get $floor l_um]
    return $device
}

proc spec::check {spec} {
    variable top_keys
    variable optional_keys
    variable device_floor
    set present $top_keys
    foreach key $optional_keys {
        if {[dict exists $spec $key]} {
            lappend present $key
        }
    }
    exactly {} $spec $present

    range range_c [dict get $spec range_c]
    foreach key {clock_mhz supply_v current_budget_na lsb_c} {
        positive $key [dict get $spec $key]
    }
    dict set spec corners [corners corners [dict get $spec corners]]

    set stages [pairs stages [dict get $spec stages]]
    exactly stages $stages {ptat ctat}
    dict for {name value} $stages {
        count "stages $name" $value
    }
    dict set spec stages $stages

    foreach group {unit buffer switch} {
        set devices [pairs $group [dict get $spec $group]]
        if {$group eq "buffer"} {
            exactly $group $devices {nfet pfet starve_na}
            positive "buffer starve_na" [dict get $devices starve_na]
        } elseif {$group eq "unit" && [dict exists $devices nvt]} {
            exactly $group $devices {nfet pfet nvt}
        } else {
            exactly $group $devices {nfet pfet}
        }
        set reader [expr {$group eq "unit" ? "unit_device" : "device"}]
        set floor [dict get $device_floor [expr {$group eq "unit" ? "unit" : "buffer"}]]
        foreach name {nfet pfet} {
            dict set devices $name [$reader "$group $name" [dict get $devices $name] $floor]
        }
        if {$group eq "unit" && [dict exists $devices nvt]} {
            dict set devices nvt [unit_device "unit nvt" [dict get $devices nvt] [dict get $device_floor native]]
        }
        dict set spec $group $devices
    }

    set extract [pairs extract [dict get $spec extract]]
    exactly extract $extract {temp_c vsb_v vds_v ic resistor_l_um switch_v switch_temp_c}
    sweep "extract temp_c" [dict get $extract temp_c] 3
    sweep "extract vsb_v" [dict get $extract vsb_v] 1
    drain_voltages "extract vds_v" [dict get $extract vds_v] [dict get $spec supply_v]
    ic_list "extract ic" [dict get $extract ic]
    range "extract resistor_l_um" [dict get $extract resistor_l_um]
    positive "extract resistor_l_um" [lindex [dict get $extract resistor_l_um] 0]
    sweep "extract switch_v" [dict get $extract switch_v] 2
    sweep "extract switch_temp_c" [dict get $extract switch_temp_c] 2
    dict set spec extract $extract

    if {[dict exists $spec size]} {
        dict set spec size [size_block [dict get $spec size] [dict get $spec supply_v]]
    }
    if {[dict exists $spec delay]} {
        dict set spec delay [delay_block [dict get $spec delay]]
        if {![dict exists $spec size]} {
            fail delay "the delay path is sized from the core, so it needs the size block (key 'size')"
        }
    }

    # cross checks
    lassign [dict get $spec range_c] low high
    lassign [dict get $extract temp_c] from to
    if {$low < $from || $high > $to} {
        fail range_c "$low to $high C is not inside the extraction temperatures $from to $to C (extract temp_c)"
    }
    if {[dict exists $spec size] && ![dict exists $spec unit nvt]} {
        fail "unit nvt" "missing, and the 2-T element of the size block is sized on the native nfet"
    }
    if {[dict exists $spec size]} {
        dict for {type length} [dict get $spec size mirror_l_um] {
            set grid [dict get $spec unit $type l_um]
            if {[lsearch -exact -real $grid $length] < 0} {
                fail "size mirror_l_um $type" "$length um is not one of the extracted unit lengths $grid (unit $type l_um)"
            }
        }
        set design [dict get $spec size design_c]
        lassign [dict get $extract temp_c] from to
        if {[dict exists $spec delay switched]} {
            set length [dict get $spec delay switched mirror_l_um]
            set grid [dict get $spec unit pfet l_um]
            if {[lsearch -exact -real $grid $length] < 0} {
                fail "delay switched mirror_l_um" "$length um is not one of the extracted pfet unit lengths $grid (unit pfet l_um)"
            }
            dict for {type length} [dict get $spec delay switched cascode_l_um] {
                set grid [dict get $spec unit $type l_um]
                if {[lsearch -exact -real $grid $length] < 0} {
                    fail "delay switched cascode_l_um $type" "$length um is not one of the extracted $type unit lengths $grid (unit $type l_um)"
                }
            }
        }
        if {$design < $from || $design > $to} {
            fail "size design_c" "$design C is not inside the extraction temperatures $from to $to C (extract temp_c)"
        }
    }
    if {[dict exists $spec delay]} {
        lassign [dict get $spec delay tx_band_c] low high
        set design [dict get $spec size design_c]
        if {$design < $low || $design > $high} {
            fail "size design_c" "$design C is outside the Tx band $low to $high C (delay tx_band_c), and Tx is designed at it"
        }
    }
    lassign [dict get $extract vsb_v] from to
    if {$from < 0} {
        fail "extract vsb_v" "$from V would forward-bias the source junction"
    }
    if {$from > 0} {
        fail "extract vsb_v" "the sweep starts at $from V, but every source on its bulk and the model's floor are read at 0 V"
    }
    set reference [lindex [dict get $extract vds_v] 0]
    if {$to + $reference > [dict get $spec supply_v] + 1e-9} {
        fail "extract vsb_v" "source-bulk $to V plus vds_v $reference V is above supply_v [dict get $spec supply_v] V"
    }

    # the switched node sits between VSS and the supply
    lassign [dict get $extract switch_v] from to
    if {$from <= 0} {
        fail "extract switch_v" "$from V must be above 0, where no charge flows"
    }
    if {$to > [dict get $spec supply_v] + 1e-9} {
        fail "extract switch_v" "$to V is above supply_v [dict get $spec supply_v] V"
    }
    lassign [dict get $extract switch_temp_c] from to
    lassign [dict get $extract temp_c] low high
    if {$from < $low || $to > $high} {
        fail "extract switch_temp_c" "$from to $to C is not inside the extraction temperatures $low to $high C (extract temp_c)"
    }
    return $spec
}

# Targets, budgets and bounds of multat size
proc spec::size_block {value supply} {
    variable size_keys
    variable device_floor
    set size [pairs size $value]
    exactly size $size $size_keys
    foreach key {vptat_v vctat_v sense2t_v bias_na unit_na ptat_na ctat_na} {
        positive "size $key" [dict get $size $key]
    }
    number "size design_c" [dict get $size design_c]
    count "size max_units" [dict get $size max_units]
    set mirrors [pairs "size mirror_l_um" [dict get $size mirror_l_um]]
    exactly "size mirror_l_um" $mirrors {nfet pfet}
    dict for {type length} $mirrors {
        at_least "size mirror_l_um $type" $length [dict get $device_floor unit l_um]
    }
    dict set size mirror_l_um $mirrors
    set least [pairs "size least_a_units" [dict get $size least_a_units]]
    exactly "size least_a_units" $least {ptat ctat}
    dict for {kind units} $least {
        count "size least_a_units $kind" $units
        if {$units >= [dict get $size max_units]} {
            fail "size least_a_units $kind" "$units is not below max_units [dict get $size max_units], so no B device could be wider"
        }
    }
    dict set size least_a_units $least
    foreach key {vptat_v vctat_v sense2t_v} {
        if {[dict get $size $key] >= $supply} {
            fail "size $key" "[dict get $size $key] V is not below supply_v $supply V"
        }
    }
    if {[dict get $size unit_na] > [dict get $size bias_na]} {
        fail "size unit_na" "[dict get $size unit_na] nA is above bias_na [dict get $size bias_na] nA, the branch it is mirrored from"
    }
    return $size
}

# Knobs and limits of the delay path
proc spec::delay_block {value} {
    variable delay_keys
    variable delay_invariants
    variable mismatch_keys
    variable mismatch_invariants
    variable converters
    variable converter_keys
    variable mim_side
    variable device_floor
    set delay [pairs delay $value]
    set wanted $delay_keys
    foreach converter $converters {
        if {[dict exists $delay $converter]} {
            lappend wanted $converter
        }
    }
    exactly delay $delay $wanted
    set converter [dict get $delay converter]
    if {$converter ni $converters} {
        fail "delay converter" "unknown converter '$converter' (known: $converters)"
    }
    if {![dict exists $delay $converter]} {
        fail "delay $converter" "missing: the knobs of the $converter converter"
    }
    if {[dict get $delay buffer_input] ni {nfet pfet}} {
        fail "delay buffer_input" "'[dict get $delay buffer_input]' is neither nfet nor pfet"
    }
    foreach key {delay_us gain_codes_k curvature_c startup_us ramp_us} {
        positive "delay $key" [dict get $delay $key]
    }
    foreach key {counter_bits timeout_periods precharge_periods} {
        count "delay $key" [dict get $delay $key]
    }
    set margin [number "delay phase_margin_deg" [dict get $delay phase_margin_deg]]
    if {$margin <= 0 || $margin >= 90} {
        fail "delay phase_margin_deg" "$margin must lie between 0 and 90 degrees"
    }
    lassign $mim_side low high
    at_least "delay cap_unit_um" [dict get $delay cap_unit_um] $low
    if {[dict get $delay cap_unit_um] > $high} {
        fail "delay cap_unit_um" "[dict get $delay cap_unit_um] um is above the MIM side limit of $high um"
    }
    range "delay tx_band_c" [dict get $delay tx_band_c]
    if {[dict get $delay counter_bits] > 24} {
        fail "delay counter_bits" "[dict get $delay counter_bits] bits is more than 24"
    }

    if {[catch {llength [dict get $delay listed_misses]}]} {
        fail "delay listed_misses" "not a list"
    }
    foreach name [dict get $delay listed_misses] {
        if {$name ni $delay_invariants} {
            fail "delay listed_misses" "unknown invariant '$name' (known: $delay_invariants)"
        }
    }

    set mismatch [pairs "delay mismatch" [dict get $delay mismatch]]
    exactly "delay mismatch" $mismatch $mismatch_keys
    count "delay mismatch samples" [dict get $mismatch samples]
    set share [number "delay mismatch bad_pct" [dict get $mismatch bad_pct]]
    if {$share <= 0 || $share >= 100} {
        fail "delay mismatch bad_pct" "[dict get $mismatch bad_pct] must lie between 0 and 100 percent"
    }
    range "delay mismatch code_range" [dict get $mismatch code_range]
    lassign [dict get $mismatch code_range] least greatest
    set top [expr {(1 << [dict get $delay counter_bits]) - 1}]
    if {$least < 1 || $greatest > $top} {
        fail "delay mismatch code_range" "$least to $greatest is not inside the counter's codes 1 to $top"
    }
    positive "delay mismatch residual_c" [dict get $mismatch residual_c]
    if {[catch {llength [dict get $mismatch listed_misses]}]} {
        fail "delay mismatch listed_misses" "not a list"
    }
    foreach name [dict get $mismatch listed_misses] {
        if {$name ni $mismatch_invariants} {
            fail "delay mismatch listed_misses" "unknown invariant '$name' (known: $mismatch_invariants)"
        }
    }
    dict set delay mismatch $mismatch

    foreach name $converters {
        if {![dict exists $delay $name]} {
            continue
        }
        set key "delay $name"
        set knobs [pairs $key [dict get $delay $name]]
        exactly $key $knobs [dict get $converter_keys $name]
        if {$name eq "xhigh_po"} {
            foreach item {replica_units follower_ratio} {
                count "$key $item" [dict get $knobs $item]
            }
        } else {
            set division [count "$key clock_division" [dict get $knobs clock_division]]
            if {$division < 4 || $division % 2} {
                fail "$key clock_division" "$division must be even and at least 4, so that both phases last a clock period or more"
            }
            foreach item {ptat_na ctat_na ptat_density ctat_density} {
                positive "$key $item" [dict get $knobs $item]
            }
            foreach item {bias_units mirror_units starve_units line_units} {
                count "$key $item" [dict get $knobs $item]
            }
            if {[dict get $knobs line_units] < 2} {
                fail "$key line_units" "[dict get $knobs line_units] is below 2: MD18 gets the vcc line's feed less one vbn unit"
            }
            set trim [dict get $knobs trim_units]
            if {[llength $trim] != 1 || ![string is entier -strict $trim] || $trim < 0} {
                fail "$key trim_units" "'$trim' is not a whole number of 0 or more"
            }
            set cascode [pairs "$key cascode_l_um" [dict get $knobs cascode_l_um]]
            exactly "$key cascode_l_um" $cascode {nfet pfet}
            dict for {type length} $cascode {
                at_least "$key cascode_l_um $type" $length [dict get $device_floor unit l_um]
            }
            dict set knobs cascode_l_um $cascode
            if {[dict get $knobs mirror_swap] ni {0 1}} {
                fail "$key mirror_swap" "'[dict get $knobs mirror_swap]' is neither 0 nor 1"
            }
            at_least "$key mirror_l_um" [dict get $knobs mirror_l_um] [dict get $device_floor unit l_um]
            set smoothing [pairs "$key smoothing_pf" [dict get $knobs smoothing_pf]]
            exactly "$key smoothing_pf" $smoothing {ptat ctat}
            dict for {path farads} $smoothing {
                positive "$key smoothing_pf $path" $farads
            }
            dict set knobs smoothing_pf $smoothing
            at_least "$key switched_unit_um" [dict get $knobs switched_unit_um] $low
            if {[dict get $knobs switched_unit_um] > $high} {
                fail "$key switched_unit_um" "[dict get $knobs switched_unit_um] um is above the MIM side limit of $high um"
            }
        }
        dict set delay $name $knobs
    }
    return $delay
}
