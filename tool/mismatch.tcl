# multat mismatch: spread of the delays, Tx, the window and the two-point
# residual from the kit's mismatch coefficients

package require Tcl 8.6
package require math::special
package provide multat::mismatch 0.1

namespace eval mismatch {
    # ratio-setting groups and their devices as cell/device
    variable groups {
        current_source {tsense_bias/MbP1 tsense_bias/MbP2 tsense_bias/MbN1 tsense_bias/MbN2 tsense_bias/MbN3}
        ptat_sources   {tsense_ptat/MPS1 tsense_ptat/MPS2 tsense_ptat/MN5}
        ptat_stages    {tsense_ptat/MP1 tsense_ptat/MP2 tsense_ptat/MP3 tsense_ptat/MP4}
        ctat_sources   {tsense_ctat/MCS1 tsense_ctat/MCS2 tsense_ctat/MCS3 tsense_ctat/MCL2 tsense_ctat/MCL3}
        ctat_stages    {tsense_ctat/MC1 tsense_ctat/MC2 tsense_ctat/MC3 tsense_ctat/MC4 tsense_ctat/MC5 tsense_ctat/MC6}
        ptat_copy      {tsense_delay_p/MD1}
        ctat_copy      {tsense_delay_c/MD6 tsense_delay_c/MD9 tsense_delay_c/MD10}
        ptat_mirror    {tsense_delay_p/MD2 tsense_delay_p/MD3}
        ptat_trim      {tsense_delay_p/MDT*}
        ctat_mirror    {tsense_delay_c/MD7 tsense_delay_c/MD8}
        switched_caps  {tsense_delay_p/CWP tsense_delay_c/CWC}
        ramp_caps      {tsense_delay_p/Cp tsense_delay_c/Cc}
        buffers        {tsense_delay_p/MBP tsense_delay_p/MSP tsense_delay_c/MBC tsense_delay_c/MSC}
    }

    # pairs whose roles change each converter period when the switched
    # converter's mirror_swap is set
    variable swapped {MD2 MD3 MD7 MD8 MD9 MD10}

    # coefficients the kit must state: sigma of one device's Vth times
    # sqrt(W L) (V um), and of a MIM capacitor's relative value times
    # sqrt(W L) (um)
    variable kinds {nfet pfet mim}

    # samples past these counts read a closed or an overflowing window
    variable least_periods 1
    variable greatest_periods 511
}

proc mismatch::fail {message} {
    return -code error -errorcode {MULTAT MISMATCH} $message
}

# Coefficients

proc mismatch::coefficients {folder} {
    variable kinds
    set path [file join $folder mismatch.tsv]
    if {![file exists $path]} {
        fail "no mismatch table ($path); run multat extract"
    }
    set table [table::read $path]
    set result {}
    foreach device [table::column $table device] value [table::column $table coefficient] {
        if {$value <= 0} {
            fail "$path: the $device coefficient [format %g $value] is not positive"
        }
        dict set result $device $value
    }
    foreach kind $kinds {
        if {![dict exists $result $kind]} {
            fail "$path: no mismatch coefficient for $kind"
        }
    }
    return $result
}

# sigma of a device's Vth (V), or of a capacitor's relative value; each
# unit is its own instance, so n units average n draws
proc mismatch::sigma {coefficients size} {
    lassign $size type w l units
    if {![dict exists $coefficients $type]} {
        fail "no mismatch coefficient for $type"
    }
    set coefficient [dict get $coefficients $type]
    if {$type eq "mim"} {
        return [expr {$coefficient / sqrt($w * $l * $units)}]
    }
    return [expr {$coefficient * 1e-3 / sqrt($w * $l * $units)}]
}

# dVgs/dln I of units at a current: eta VT over the EKV factor, as the
# converter's small-signal figures take it
proc mismatch::slope {folder corner temp type l current units} {
    set table [solve::table $folder $type $l $corner]
    lassign [solve::operating $table $temp 0.0 $current $units] - eta - - ic
    set moderate [expr {2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}]
    return [expr {$eta * [solve::thermal_voltage $temp] / $moderate}]
}

# Drain current of a device at a point: core devices from their inversion
# coefficient, delay devices from their path's figures
proc mismatch::current {sizes folder corner temp point both cell name} {
    set size [dict get $sizes $cell $name]
    lassign $size type w l
    set units [solve::effective $size]
    switch -- $cell {
        tsense_delay_p {
            set figures [dict get $both p]
            switch -- $name {
                MD1 - MD2 {return [dict get $figures current]}
                MD3 {return [expr {[dict get $figures current] * [dict get $figures ramp ratio]}]}
                MD4 - MD5 {return [dict get $figures current]}
                MSP {return [dict get $figures starve]}
            }
            if {[string match MDT* $name]} {
                return [dict get $figures ramp trim]
            }
        }
        tsense_delay_c {
            set figures [dict get $both c]
            switch -- $name {
                MD6 - MD9 - MD10 {return [dict get $figures bias]}
                MD7 {return [dict get $figures total]}
                MD8 {return [expr {[dict get $figures total] * [dict get $figures ramp ratio]}]}
                MSC {return [dict get $figures starve]}
            }
        }
        default {
            set devices [size::devices $point]
            if {[dict exists $devices $name]} {
                set table [solve::table $folder $type $l $corner]
                set ispec [lindex [solve::points $table $temp 0.0] 0 5]
                return [expr {[lindex [dict get $devices $name] 1] * $ispec * $units}]
            }
        }
    }
    fail "$cell $name: no current to take its mismatch at"
}

# Perturbed sizes: a Vth higher by sigma is, at the device's current, its
# units scaled by exp(-sigma / slope); a capacitor's units by 1 + sigma
proc mismatch::perturbed {sizes coefficients folder corner temp point both cell name} {
    set size [dict get $sizes $cell $name]
    set sigma [sigma $coefficients $size]
    lassign $size type w l units
    if {$type eq "mim"} {
        set scale [expr {1.0 + $sigma}]
    } else {
        set current [current $sizes $folder $corner $temp $point $both $cell $name]
        set scale [expr {exp(-$sigma / [slope $folder $corner $temp $type $l $current [solve::effective $size]])}]
    }
    dict set sizes $cell $name [lreplace $size 3 3 [expr {$units * $scale}]]
    return [list $sizes $sigma]
}

# Change of both delays and of VPTAT and VCTAT for one device's Vth (or
# capacitance) one sigma up, at one temperature. The buffer's input device
# moves the threshold itself: its |Vth| one sigma up lowers vm by sigma, and
# the ramp reaches it C sigma / I earlier.
proc mismatch::shift {spec sizes coefficients folder corner temp vdd point both cell name} {
    set settings [dict get $spec delay]
    set result [dict create p 0.0 c 0.0 vptat 0.0 vctat 0.0]
    if {$name in {MBP MBC}} {
        set path [expr {$name eq "MBP" ? "p" : "c"}]
        set sigma [sigma $coefficients [dict get $sizes $cell $name]]
        set figures [dict get $both $path]
        dict set result $path [expr {-$sigma * [dict get $figures capacitance] / [dict get $figures ramp_end]}]
        return [dict replace $result sigma $sigma]
    }
    lassign [perturbed $sizes $coefficients $folder $corner $temp $point $both $cell $name] moved sigma
    set paths {p c}
    set moved_point $point
    switch -- $cell {
        tsense_delay_p {set paths p}
        tsense_delay_c {set paths c}
        tsense_ptat {
            set paths p
            dict set moved_point ptat [solve::chain $moved $folder $corner $temp $vdd [dict get $point bias] ptat]
        }
        tsense_ctat {
            set paths c
            dict set moved_point ctat [solve::chain $moved $folder $corner $temp $vdd [dict get $point bias] ctat]
        }
        default {
            set moved_point [size::point $moved $folder $corner $temp $vdd]
        }
    }
    foreach path $paths {
        set figures [delay::path $spec $settings $moved $folder $corner $temp $vdd $moved_point $path extracted]
        dict set result $path [expr {[dict get $figures delay] - [dict get $both $path delay]}]
    }

    # a swapped pair's error changes sign each converter period, so a ramp
    # keeps at most one period's share of it
    if {[swapped $settings $name]} {
        set converter_period [expr {[dict get $settings switched clock_division] / ([dict get $spec clock_mhz] * 1e6)}]
        foreach path $paths {
            dict set result $path [expr {[dict get $result $path] * $converter_period / [dict get $both $path delay]}]
        }
    }
    foreach kind {ptat ctat} {
        if {[dict exists $point $kind]} {
            dict set result v$kind [expr {[dict get $moved_point $kind output] - [dict get $point $kind output]}]
        }
    }
    return [dict replace $result sigma $sigma]
}

# A group's members, a pattern standing for every device of the cell it
# matches (none is a group of no devices)
proc mismatch::members {sizes members} {
    set result {}
    foreach member $members {
        lassign [split $member /] cell name
        if {[string match *\** $name]} {
            if {[dict exists $sizes $cell]} {
                foreach match [lsort -dictionary [dict keys [dict get $sizes $cell] $name]] {
                    lappend result $cell/$match
                }
            }
        } else {
            lappend result $member
        }
    }
    return $result
}

proc mismatch::swapped {settings name} {
    variable swapped
    return [expr {[dict get $settings converter] eq "switched" && \
        [dict get $settings switched mirror_swap] && $name in $swapped}]
}

# Every device of every group at the temperatures: device -> temp -> shifts
proc mismatch::shifts {spec sizes coefficients folder corner temps} {
    variable groups
    set vdd [dict get $spec supply_v]
    set result {}
    foreach temp $temps {
        set point [size::point $sizes $folder $corner $temp $vdd]
        set both [delay::both $spec $sizes $folder $corner $temp $vdd $point extracted]
        dict set result nominal [delay::key $temp] [dict create p [dict get $both p delay] c [dict get $both c delay] \
            vptat [dict get $point ptat output] vctat [dict get $point ctat output]]
        foreach {group members} $groups {
            foreach member [members $sizes $members] {
                lassign [split $member /] cell name
                if {![dict exists $sizes $cell $name]} {
                    fail "mismatch group $group: the sizes hold no $cell $name"
                }
                dict set result devices $member [delay::key $temp] \
                    [shift $spec $sizes $coefficients $folder $corner $temp $vdd $point $both $cell $name]
            }
        }
    }
    return $result
}

# Sums

# root of the sum of squares of one figure over a group's devices;
# figure is a command prefix called with a device's shifts at temp
proc mismatch::sum {shifts members temp figure} {
    set total 0.0
    foreach member $members {
        set value [{*}$figure [dict get $shifts devices $member [delay::key $temp]]]
        set total [expr {$total + $value * $value}]
    }
    return [expr {sqrt($total)}]
}

proc mismatch::window_shift {item} {
    return [expr {[dict get $item p] - [dict get $item c]}]
}

proc mismatch::ratio_shift {nominal item} {
    return [expr {[dict get $item p] / [dict get $nominal p] - [dict get $item c] / [dict get $nominal c]}]
}

proc mismatch::field {name item} {
    return [dict get $item $name]
}

# Two-point error (C) at temp of a window curve trimmed at the range's ends
proc mismatch::trimmed {windows low high temp} {
    set cold [dict get $windows [delay::key $low]]
    set hot [dict get $windows [delay::key $high]]
    set here [dict get $windows [delay::key $temp]]
    return [expr {$temp - ($low + ($cold - $here) * ($high - $low) / ($cold - $hot))}]
}

# Standard normal tail above z
proc mismatch::tail {z} {
    return [expr {0.5 * [math::special::erfc [expr {$z / sqrt(2.0)}]]}]
}

# Share of runs of count samples that hold one with its window closed at
# the hot end or overflowing at the cold end
proc mismatch::bad_runs {cold_window cold_sigma hot_window hot_sigma period count} {
    variable least_periods
    variable greatest_periods
    foreach {value sigma} [list $cold_window $cold_sigma $hot_window $hot_sigma] {
        if {$sigma <= 0} {
            fail "the window's sigma [format %g $sigma] s is not positive"
        }
    }
    set over [tail [expr {($greatest_periods * $period - $cold_window) / $cold_sigma}]]
    set closed [tail [expr {($hot_window - $least_periods * $period) / $hot_sigma}]]
    set one [expr {min(1.0, $over + $closed)}]
    return [dict create over $over closed $closed sample $one runs [expr {1.0 - pow(1.0 - $one, $count)}]]
}

# Tx of the typical corner's rows and the slope of ln(tp / tc) there, the
# p + s of the window (per kelvin)
proc mismatch::ratio_slope {item tx} {
    set temps [dict get $item temps]
    lassign [device_table::bracket $temps $tx temperature] index
    set index [expr {min($index, [llength $temps] - 2)}]
    set low [lindex $temps $index]
    set high [lindex $temps [expr {$index + 1}]]
    set ratios {}
    foreach temp [list $low $high] {
        set at [delay::point $item $temp]
        lappend ratios [expr {log([dict get $at p delay] / [dict get $at c delay])}]
    }
    return [expr {-([lindex $ratios 1] - [lindex $ratios 0]) / ($high - $low)}]
}

# Figures of the typical corner: per group and in total the sigma of Tx,
# of the window at the range's ends and of the two-point error, and of
# VPTAT and VCTAT at the middle of the range
proc mismatch::predict {spec sizes folder results} {
    variable groups
    set samples [dict get $spec delay mismatch samples]
    set coefficients [coefficients $folder]
    set corner [size::typical $spec]
    set item [dict get $results $corner extracted]
    set tx [dict get $item tx]
    if {$tx eq ""} {
        fail "no Tx at $corner to take the mismatch at"
    }
    lassign [dict get $spec range_c] low high
    set middle [size::mid_temp $spec]
    set bench [size::bench $spec]
    set tx_temp [expr {round($tx * 2) / 2.0}]
    set temps [lsort -real -unique [concat $bench $tx_temp]]
    set shifts [shifts $spec $sizes $coefficients $folder $corner $temps]
    set slope [ratio_slope $item $tx]
    set period [expr {1e-6 / [dict get $spec clock_mhz]}]

    set nominal_windows {}
    foreach temp $bench {
        set at [dict get $shifts nominal [delay::key $temp]]
        dict set nominal_windows [delay::key $temp] [expr {[dict get $at p] - [dict get $at c]}]
    }
    set inner [lrange $bench 1 end-1]

    set table {}
    set all {}
    foreach {group members} $groups {
        set members [members $sizes $members]
        lappend all {*}$members
        lappend table $group [group_figures $shifts $members $tx_temp $slope $bench $inner $nominal_windows $low $high $middle]
    }
    set total [group_figures $shifts $all $tx_temp $slope $bench $inner $nominal_windows $low $high $middle]
    set cold [dict get $nominal_windows [delay::key $low]]
    set hot [dict get $nominal_windows [delay::key $high]]
    set runs [bad_runs $cold [dict get $total cold] $hot [dict get $total hot] $period $samples]
    return [dict create corner $corner tx $tx slope $slope groups $table total $total runs $runs \
        shifts $shifts temps $temps]
}

proc mismatch::group_figures {shifts members tx_temp slope bench inner nominal_windows low high middle} {
    set nominal [dict get $shifts nominal [delay::key $tx_temp]]
    set ratio [sum $shifts $members $tx_temp [list [namespace current]::ratio_shift $nominal]]
    set errors {}
    foreach temp $inner {
        set total 0.0
        foreach member $members {
            set windows {}
            foreach at $bench {
                dict set windows [delay::key $at] [expr {[dict get $nominal_windows [delay::key $at]] + \
                    [window_shift [dict get $shifts devices $member [delay::key $at]]]}]
            }
            set error [expr {[trimmed $windows $low $high $temp] - [trimmed $nominal_windows $low $high $temp]}]
            set total [expr {$total + $error * $error}]
        }
        lappend errors [expr {sqrt($total)}]
    }
    return [dict create \
        ratio $ratio tx [expr {$ratio / $slope}] \
        cold [sum $shifts $members $low [namespace current]::window_shift] \
        hot [sum $shifts $members $high [namespace current]::window_shift] \
        residual [::tcl::mathfunc::max {*}$errors] \
        vptat [sum $shifts $members $middle [list [namespace current]::field vptat]] \
        vctat [sum $shifts $members $middle [list [namespace current]::field vctat]]]
}

# Code range with mismatch

# Both delays of a corner's rows at any temperature inside them
proc mismatch::delays_at {item temp} {
    set temps [dict get $item temps]
    lassign [device_table::bracket $temps $temp temperature] index weight
    set next [expr {min($index + 1, [llength $temps] - 1)}]
    set result {}
    foreach path {p c} {
        set low [dict get [delay::point $item [lindex $temps $index]] $path delay]
        set high [dict get [delay::point $item [lindex $temps $next]] $path delay]
        lappend result [expr {(1 - $weight) * $low + $weight * $high}]
    }
    return $result
}

# Code of a window, negative when it is flipped (the CTAT edge last)
proc mismatch::signed_code {tp tc period} {
    set code [delay::code $tc $tp $period]
    return [expr {$tp >= $tc ? $code : -$code}]
}

# Codes at the range's ends with Tx moved to moved_tx by a delay ratio:
# either the PTAT delay scaled up or the CTAT delay scaled down, whichever
# gives the code further out (pick is max at the cold end, min at the hot);
# "" when moved_tx lies outside the predicted temperatures
proc mismatch::moved_code {item moved_tx temp period pick} {
    set temps [dict get $item temps]
    if {$moved_tx < [lindex $temps 0] || $moved_tx > [lindex $temps end]} {
        return ""
    }
    lassign [delays_at $item $moved_tx] tp_moved tc_moved
    set ratio [expr {$tc_moved / $tp_moved}]
    lassign [delays_at $item $temp] tp tc
    set first [signed_code [expr {$tp * $ratio}] $tc $period]
    set second [signed_code $tp [expr {$tc / $ratio}] $period]
    return [expr {$pick eq "max" ? max($first, $second) : min($first, $second)}]
}

# {cold code, hot code} of a corner with Tx at the band's top plus and at
# its bottom less three sigma
proc mismatch::code_range {spec item sigma_tx} {
    lassign [dict get $spec delay tx_band_c] bottom top
    lassign [dict get $spec range_c] low high
    set period [expr {1e-6 / [dict get $spec clock_mhz]}]
    return [list \
        [moved_code $item [expr {$top + 3 * $sigma_tx}] $low $period max] \
        [moved_code $item [expr {$bottom - 3 * $sigma_tx}] $high $period min]]
}

# corner -> {cold code, hot code} of every corner's rows
proc mismatch::codes {spec results sigma_tx} {
    set result {}
    dict for {corner sets} $results {
        dict set result $corner [code_range $spec [dict get $sets extracted] $sigma_tx]
    }
    return $result
}

# Failing invariants of the mismatch, one {invariant line} pair each
proc mismatch::check {spec results figures} {
    set limits [dict get $spec delay mismatch]
    lassign [dict get $limits code_range] least greatest
    set sigma [dict get $figures total tx]
    lassign [dict get $spec delay tx_band_c] bottom top
    set found {}
    set codes [codes $spec $results $sigma]
    dict for {corner sets} $results {
        lassign [dict get $codes $corner] cold hot
        set temps [dict get $sets extracted temps]
        foreach code [list $cold $hot] edge [list [expr {$top + 3 * $sigma}] [expr {$bottom - 3 * $sigma}]] {
            if {$code eq ""} {
                lappend found code_range [format "code range: Tx at %.2f C (a band edge and 3 sigma %.2f K) lies outside the predicted %g to %g C at %s" \
                    $edge [expr {3 * $sigma}] [lindex $temps 0] [lindex $temps end] $corner]
            }
        }
        if {$cold ne "" && $cold > $greatest} {
            lappend found code_range [format "code range: %d at %s %g C with Tx at %.2f C (band top %g C plus 3 sigma %.2f K), over %d" \
                $cold $corner [lindex [dict get $spec range_c] 0] [expr {$top + 3 * $sigma}] $top [expr {3 * $sigma}] $greatest]
        }
        if {$hot ne "" && $hot < $least} {
            lappend found code_range [format "code range: %d at %s %g C with Tx at %.2f C (band bottom %g C less 3 sigma %.2f K), under %d" \
                $hot $corner [lindex [dict get $spec range_c] 1] [expr {$bottom - 3 * $sigma}] $bottom [expr {3 * $sigma}] $least]
        }
    }
    set runs [dict get $figures runs runs]
    set share [expr {[dict get $limits bad_pct] / 100.0}]
    if {$runs >= $share} {
        lappend found bad_runs [format "mismatch: %.3g percent of runs of %d samples at %s hold a closed or overflowing window (sigma of Tx %.2f K), %g percent allowed" \
            [expr {$runs * 100}] [dict get $limits samples] [dict get $figures corner] $sigma [dict get $limits bad_pct]]
    }
    lassign [residual $spec $results $figures] total nominal spread quantisation
    if {$total > [dict get $limits residual_c]} {
        lappend found residual [format "mismatch: two-point residual %.3f C plus 3 sigma %.3f C plus quantisation %.3f C is %.3f C at %s, over %g C" \
            $nominal $spread $quantisation $total [dict get $figures corner] [dict get $limits residual_c]]
    }
    return $found
}

# {total, residual, its 3 sigma, 2 LSB} of the typical corner after a
# two-point trim
proc mismatch::residual {spec results figures} {
    set item [dict get $results [dict get $figures corner] extracted]
    set nominal [expr {abs([lindex [dict get $item residual_two] 0])}]
    set spread [expr {3 * [dict get $figures total residual]}]
    set quantisation [expr {2.0 / [lindex [dict get $item gain] 0]}]
    return [list [expr {$nominal + $spread + $quantisation}] $nominal $spread $quantisation]
}

# {stopping listed}: the failed lines, split by the spec's listed misses
proc mismatch::split_listed {spec found} {
    set stopping {}
    set listed {}
    foreach {invariant line} $found {
        if {$invariant in [dict get $spec delay mismatch listed_misses]} {
            lappend listed $line
        } else {
            lappend stopping $line
        }
    }
    return [list $stopping $listed]
}
