# multat converters: the input voltage of a delay path to the current that
# moves its ramp

package require Tcl 8.6
package provide multat::converter 0.1

namespace eval converter {
    variable kinds {switched xhigh_po}

    # the card states tc1 and tc2 about this temperature (C)
    variable tnom 25.0

    variable tolerance 1e-6

    # source march of a copy device (V)
    variable march_step 0.001

    # ramp integration: Simpson intervals from VSS to the threshold
    variable ramp_steps 16

    # samples per converter period of the node A waveform
    variable wave_steps 400

    # cascode sources, diode gates and ramp points are solved to this (V),
    # over the tables' 0.1 mV grid of source-bulk voltage
    variable cascode_tolerance 5e-5

    # loaded switch tables and the switch sizes they hold, keyed by file
    variable switches {}

    # how far past its ends a switch table is read along its end segment
    # (V): none at the nominal supply; at the other supplies, where the
    # table's phases of 1.8 V are themselves a reach, the headroom checks
    # read it 0.1 V further
    variable reach 0.0
    variable off_supply_reach 0.1
    variable sizes_measured {}
}

proc converter::fail {message} {
    return -code error -errorcode {MULTAT CONVERTER} $message
}

# Device names of a path (p or c) for the xhigh_po converter: follower,
# replica diode, its feed from vbp, the sink on vbn that takes the feed back
# out of the input node, resistor, capacitor, buffer input and buffer starve
proc converter::names {path} {
    set tag [string toupper $path]
    return [dict create follower MF$tag replica MR$tag feed MG$tag sink MK$tag \
        resistor R$path capacitor C$path input MB$tag starve MS$tag]
}

# Device names of the switched converter of a path. PTAT: the copy MD1, the
# mirror MD2 (diode) and MD3, their cascodes MD4 and MD5 on the CTAT cell's
# line vcc. CTAT: the copy
# MD6, its bias MD9, the pass MD7, the mirror copy MD8 and the sink MD10
# that takes MD6's bias back out of the ramp; MD13 the cascode of MD8,
# MD14 and MD15 those of MD9 and MD10; the NMOS cascode line (feed MD17,
# diode MD16 over the resistor RKC) and the line that holds MD8's drain at
# node A (feed MD19, MD18 a copy of MD6 on h3, diode MD20, sink MD21). Both:
# the swap switches MX (1 to 4 of each mirror pair, MXC5 to MXC8 of MD9 and
# MD10) and the inverter that drives them from sw, the switches to node A and to
# VSS, the switched and the smoothing capacitor, the ramp capacitor, the
# precharge switch with the inverter that drives it from st, and the
# buffer's two stages.
proc converter::switched_names {path} {
    set tag [string toupper $path]
    set names [dict create \
        pass_switch MW${tag}1 ground_switch MW${tag}2 \
        switched CW$tag smoothing CA$tag capacitor C$path \
        precharge MQ$tag st_high MI${tag}1 st_low MI${tag}2 \
        input MB$tag starve MS$tag out_high MO${tag}1 out_low MO${tag}2]
    foreach index {1 2 3 4} {
        dict set names swap$index MX$tag$index
    }
    if {$path eq "p"} {
        dict set names swap_high MXP5
        dict set names swap_low MXP6
        dict set names copy MD1
        dict set names diode MD2
        dict set names mirror MD3
        dict set names diode_cascode MD4
        dict set names mirror_cascode MD5
    } else {
        dict set names copy MD6
        dict set names bias MD9
        dict set names pass MD7
        dict set names mirror MD8
        dict set names sink MD10
        dict set names mirror_cascode MD13
        dict set names bias_cascode MD14
        dict set names sink_cascode MD15
        dict set names line_diode MD16
        dict set names line_feed MD17
        dict set names line_resistor RKC
        dict set names replica MD18
        dict set names replica_feed MD19
        dict set names replica_diode MD20
        dict set names replica_sink MD21
        foreach index {5 6 7 8} {
            dict set names swap$index MXC$index
        }
        dict set names swap_high MXC9
        dict set names swap_low MXC10
        dict set names phase_high MI${tag}3
        dict set names phase_low MI${tag}4
        dict set names zero_resistor RZ$tag
        dict set names zero_capacitor CZ$tag
        dict set names hold MH$tag
        dict set names hold_high MH${tag}1
        dict set names hold_low MH${tag}2
    }
    return $names
}

# Gate-source voltage of units at a current. Above the table's top
# source-bulk voltage the body effect is carried on as a straight line from
# the last two rows, so that a source above the table still gets a gate to
# check against the rail.
proc converter::vgs {table temp vsb current units} {
    set vsbs [dict get $table vsbs]
    set top [lindex $vsbs end]
    if {$vsb <= $top} {
        return [solve::gate $table $temp $vsb $current $units]
    }
    set below [lindex $vsbs end-1]
    set high [solve::gate $table $temp $top $current $units]
    set low [solve::gate $table $temp $below $current $units]
    return [expr {$high + ($vsb - $top) * ($high - $low) / ($top - $below)}]
}

# Temperature factor of the resistor: 1 for the extracted set, which ngspice
# leaves flat; the card's tc1 and tc2 for the card set
proc converter::factor {table temp set} {
    variable tnom
    switch -- $set {
        extracted {return 1.0}
        card {
            set delta [expr {$temp - $tnom}]
            return [expr {1.0 + [dict get $table card_tc1] * $delta + [dict get $table card_tc2] * $delta * $delta}]
        }
    }
    fail "unknown resistor set '$set' (known: extracted card)"
}

proc converter::resistor_length {size} {
    lassign $size type w l segments
    return [expr {$segments * $l + ($segments - 1) * $solve::bend_um}]
}

# Source of the follower: its gate less its own gate-source voltage at the
# current the resistor then draws (resistance ""  holds the current at
# current instead). The gap rises with the source, so bisection finds it;
# the tables' source-bulk grid of 0.1 mV sets the resolution.
proc converter::follower_source {table temp gate units resistance {current ""}} {
    variable tolerance
    set low 0.0
    set high $gate
    if {$high <= 0} {
        fail "the follower's gate is at [format %.3f $gate] V at $temp C"
    }
    while {$high - $low > $tolerance} {
        set source [expr {0.5 * ($low + $high)}]
        set drawn [expr {$resistance eq "" ? $current : $source / $resistance}]
        if {$source + [vgs $table $temp $source $drawn $units] > $gate} {
            set high $source
        } else {
            set low $source
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# One conversion point: the path's current and the figures that go with it.
# context holds devices (the path cell's sizes), sizes (every cell), spec,
# folder, corner, temp, vdd, point (the core's predictions at the same
# corner, temperature and supply) and set (extracted or card).
proc converter::current {kind path context} {
    variable kinds
    if {$kind ni $kinds} {
        fail "unknown converter '$kind' (known: $kinds)"
    }
    if {$kind eq "xhigh_po"} {
        return [resistor_current $path $context]
    }
    if {$path eq "p"} {
        return [copy_path $context]
    }
    return [follower_path $context]
}

# The comparison case: NMOS follower and replica on an xhigh_po serpentine
proc converter::resistor_current {path context} {
    dict with context {}
    set kind [expr {$path eq "p" ? "ptat" : "ctat"}]
    set vin [dict get $point $kind output]
    set bias [dict get $point bias]
    set names [names $path]
    foreach role {follower replica feed sink resistor} {
        set name [dict get $names $role]
        if {![dict exists $devices $name]} {
            fail "the $path path has no $role $name"
        }
        set $role [dict get $devices $name]
    }
    set table [solve::table $folder nfet [lindex $follower 2] $corner]
    set replica_table [solve::table $folder nfet [lindex $replica 2] $corner]
    set resistors [solve::table $folder xhigh_po "" $corner]

    set feed_current [expr {[solve::effective $feed] * [dict get $bias punit]}]
    set sink_current [expr {[solve::effective $sink] * [dict get $bias nunit]}]
    set gate [expr {$vin + [vgs $replica_table $temp $vin $feed_current [solve::effective $replica]]}]

    set flat [solve::resistance $resistors $temp [lindex $resistor 1] [resistor_length $resistor]]
    set factor [factor $resistors $temp $set]
    set resistance [expr {$flat * $factor}]
    set units [solve::effective $follower]
    set source [follower_source $table $temp $gate $units $resistance]
    set current [expr {$source / $resistance}]
    set ic [lindex [solve::operating $table $temp [expr {min($source, [lindex [dict get $table vsbs] end])}] $current $units] 4]
    return [dict create current $current factor $factor resistance $resistance \
        source $source gate $gate replica_current $feed_current \
        injected [expr {$feed_current - $sink_current}] ic $ic vin $vin]
}

# Switched converter: pieces

proc converter::device {devices name role} {
    if {![dict exists $devices $name]} {
        fail "the switched converter has no $role $name"
    }
    return [dict get $devices $name]
}

# Source move of a device at fixed gate and bulk from carrying start to
# carrying target, positive away from the bulk (where the current falls).
# Each step changes ln I by dV / (m VT), m read from the table at that
# source-bulk voltage and current.
proc converter::move {table temp vsb start units target} {
    variable march_step
    if {$start <= 0 || $target <= 0} {
        fail "a copy device needs positive currents ([format %.3g $start] and [format %.3g $target] A) at $temp C"
    }
    set vt [solve::thermal_voltage $temp]
    set wanted [expr {log($start / $target)}]
    set sign [expr {$wanted >= 0 ? 1 : -1}]
    set wanted [expr {abs($wanted)}]
    set done 0.0
    set v $vsb
    set current $start
    set top [lindex [dict get $table vsbs] end]
    while {$done < $wanted} {
        set middle [expr {max(0.0, min($top, $v + 0.5 * $sign * $march_step))}]
        set m [lindex [solve::operating $table $temp $middle $current $units] 2]
        set change [expr {$march_step / ($m * $vt)}]
        if {$done + $change >= $wanted} {
            set v [expr {$v + $sign * $march_step * ($wanted - $done) / $change}]
            break
        }
        set done [expr {$done + $change}]
        set current [expr {$current * exp(-$sign * $change)}]
        set v [expr {$v + $sign * $march_step}]
        if {$v < -0.3} {
            fail "a copy device's source would pass 0.3 V beyond its bulk at $temp C"
        }
        if {abs($v - $vsb) > 1.5} {
            fail "a copy device's source would move more than 1.5 V at $temp C"
        }
    }
    return [expr {$v - $vsb}]
}

# Conductance figures of units at a current, source-bulk voltage and
# drain-source voltage: gate transconductance with the EKV factor for
# moderate inversion, source transconductance at fixed gate and bulk, and
# the output conductance from the drain shift of the gate voltage
proc converter::small_signal {folder type l corner temp vsb current units vds} {
    set table [solve::table $folder $type $l $corner]
    lassign [solve::operating $table $temp [expr {min($vsb, [lindex [dict get $table vsbs] end])}] $current $units] vgs eta m ispec ic
    set vt [solve::thermal_voltage $temp]
    set moderate [expr {2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}]
    set gm [expr {$current / ($eta * $vt) * $moderate}]
    set gs [expr {$current / ($m * $vt) * $moderate}]
    set shift [solve::drain_shift $folder $type $l $corner $temp $ic $vds]
    set slope [solve::drain_slope $folder $type $l $corner $temp $ic $vds]
    set gds [expr {-$slope * $gm}]
    return [dict create vgs [expr {$vgs + $shift}] eta $eta m $m ic $ic gm $gm gs $gs gds $gds shift $shift]
}

# Current of a mirror output against its reference device on the same gate:
# ratio of units, and the drain shift between their drain-source voltages
proc converter::mirrored {folder type l corner temp current units ratio vds vds_reference} {
    set figures [small_signal $folder $type $l $corner $temp 0.0 $current $units $vds_reference]
    set ic [dict get $figures ic]
    set shift [expr {[solve::drain_shift $folder $type $l $corner $temp $ic $vds] - [dict get $figures shift]}]
    return [expr {$current * $ratio * exp(-$shift * [dict get $figures gm] / $current)}]
}

# A weak-inversion sink on a bias line: the drain shift against the line's
# diode, and below a few VT of drain voltage the factor 1 - exp(-Vds / VT)
proc converter::sink_current {folder type l corner temp unit units vds vds_reference} {
    if {$units <= 0} {
        return 0.0
    }
    set vt [solve::thermal_voltage $temp]
    set full [mirrored $folder $type $l $corner $temp [expr {$unit * $units}] $units 1.0 $vds $vds_reference]
    return [expr {$full * (1.0 - exp(-max($vds, 0.0) / $vt)) / (1.0 - exp(-$vds_reference / $vt))}]
}

# Source of a cascode on its gate line at a current: a pfet's source sits
# its source-gate voltage above the gate, an nfet's its gate-source voltage
# below, each with the body effect at its own source and the drain shift
# at its own Vds
proc converter::cascode_source {folder type l corner temp gate current units bulk drain} {
    set sign [expr {$type eq "pfet" ? 1.0 : -1.0}]
    set vgs [fixed_point [list apply {{folder type l corner temp gate current units bulk drain sign vgs} {
        set source [expr {$gate + $sign * $vgs}]
        set vsb [expr {max(0.0, $sign * ($bulk - $source))}]
        set vds [expr {$sign * ($source - $drain)}]
        return [dict get [converter::small_signal $folder $type $l $corner $temp $vsb $current $units $vds] vgs]
    }} $folder $type $l $corner $temp $gate $current $units $bulk $drain $sign] "a $type cascode of L $l um at $corner $temp C"]
    return [expr {$gate + $sign * $vgs}]
}

# Gate of a diode-connected device whose source sits at source: a pfet's
# gate its source-gate voltage under the source, an nfet's above
proc converter::diode_gate {folder type l corner temp source current units bulk} {
    set vsb [expr {$type eq "pfet" ? max(0.0, $bulk - $source) : max(0.0, $source - $bulk)}]
    set vgs [fixed_point [list apply {{folder type l corner temp vsb current units vgs} {
        return [dict get [converter::small_signal $folder $type $l $corner $temp $vsb $current $units $vgs] vgs]
    }} $folder $type $l $corner $temp $vsb $current $units] "a $type diode of L $l um at $corner $temp C"]
    return [expr {$type eq "pfet" ? $source - $vgs : $source + $vgs}]
}

# x = F(x) by the secant method on F(x) - x from 0.8 V, for the
# gate-source voltages above; what names the device in a failure
proc converter::fixed_point {command what} {
    variable cascode_tolerance
    set x0 0.8
    set f0 [expr {[{*}$command $x0] - $x0}]
    set x1 [expr {$x0 + $f0}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set f1 [expr {[{*}$command $x1] - $x1}]
        if {abs($f1) < $cascode_tolerance} {
            return $x1
        }
        set x2 [expr {$f1 == $f0 ? $x1 + $f1 : $x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
        lassign [list $x1 $f1 $x2] x0 f0 x1
    }
    fail [format "%s: its gate-source voltage did not settle (%.4g V left)" $what $f1]
}

# Resistance of an xhigh_po size at a corner and temperature (ohm)
proc converter::resistor_value {folder corner temp size} {
    return [solve::resistance [solve::table $folder xhigh_po "" $corner] $temp [lindex $size 1] [resistor_length $size]]
}

# Cascode line of an NMOS pair: the feed on vbp drives the line current
# through the diode from the line to k and the resistor from k to VSS, so
# a cascode at the diode's current density has its source I R over VSS
proc converter::nmos_line {folder corner temp vdd bias feed diode resistor} {
    set resistance [resistor_value $folder $corner $temp $resistor]
    set gate 0.9
    for {set pass 0} {$pass < 30} {incr pass} {
        set current [sink_current $folder [lindex $feed 0] [lindex $feed 2] $corner $temp [dict get $bias punit] \
            [solve::effective $feed] [expr {$vdd - $gate}] [expr {$vdd - [dict get $bias vbp]}]]
        set top [expr {$current * $resistance}]
        set next [diode_gate $folder [lindex $diode 0] [lindex $diode 2] $corner $temp $top $current [solve::effective $diode] 0.0]
        set moved [expr {abs($next - $gate)}]
        set gate $next
        if {$moved < 1e-7} {
            break
        }
    }
    return [dict create gate $gate current $current top $top resistance $resistance]
}

# Drain capacitance that a swap carries from one node of a pair to the
# other: the device's own drain and the diffusion of its two switches,
# taken from the gate table's unit scaled to the switch's width (F)
proc converter::swap_capacitance {folder corner device switches} {
    lassign $device type w l
    set capacitance [expr {[solve::effective $device] * [delay::terminal_capacitance $folder $corner $type $l cdd_ff]}]
    foreach switch $switches {
        lassign $switch type w l
        set capacitance [expr {$capacitance + [solve::effective $switch] * [delay::terminal_capacitance $folder $corner $type $l cdd_ff]}]
    }
    return $capacitance
}

# Charge per cycle of the switched node from node A at v: the capacitor and
# what the switches take (their junction and overlap capacitance and the
# channel charge they inject), from the switch table of the pass switch type
proc converter::charge {folder corner device temp v capacitance} {
    variable switches
    variable reach
    set path [switch_table::path $folder $corner]
    if {![dict exists $switches $path]} {
        dict set switches $path [switch_table::load $path]
    }
    return [expr {$capacitance * $v + [switch_table::charge [dict get $switches $path] $device $temp $v $reach]}]
}

# The switch table must hold the pass switch at its drawn size
proc converter::switch_matches {folder corner name size} {
    variable sizes_measured
    set path [switch_table::path $folder $corner]
    if {![dict exists $sizes_measured $path]} {
        set table [table::read $path]
        set measured {}
        foreach device [table::column $table device] w [table::column $table w_um] l [table::column $table l_um] {
            dict set measured $device [list $w $l]
        }
        dict set sizes_measured $path $measured
    }
    lassign $size type w l
    set measured [dict get $sizes_measured $path]
    if {![dict exists $measured $type]} {
        fail "$name: $path holds no $type switch"
    }
    lassign [dict get $measured $type] table_w table_l
    if {abs($table_w - $w) > 1e-9 || abs($table_l - $l) > 1e-9} {
        fail "$name: a $type switch of [format %g $w]/[format %g $l] um, but $path holds it at [format %g $table_w]/[format %g $table_l] um; run multat extract with the spec's switch block"
    }
}

# Phases: each 1 clock period short of half the converter period, so that
# one clock period separates them
proc converter::phases {settings clock} {
    set division [dict get $settings clock_division]
    set period [expr {$division / $clock}]
    set phase [expr {($division / 2 - 1) / $clock}]
    return [list $period $phase]
}

# Copy converter over one converter period. The device feeding node A
# follows I(V) = i0 exp(-(V - v0) / a), so u = exp((V - v0) / a) rises
# linearly under a constant node capacitance: du/dt = i0 / (a C). Phase 1
# opens with the switched node (empty) sharing charge with node A.
# Returns {start v1 v2 mean}: before phase 1, after the sharing, at the end
# of phase 1 (what the switched node keeps), and the period's mean.
proc converter::orbit {i0 v0 a switched smoothing period phase} {
    set share [expr {$smoothing / ($smoothing + $switched)}]
    set low [expr {$v0 - 40 * $a}]
    set high [expr {$v0 + 40 * $a}]
    for {set step 0} {$step < 200 && $high - $low > 1e-9} {incr step} {
        set start [expr {0.5 * ($low + $high)}]
        lassign [orbit_pass $i0 $v0 $a $switched $smoothing $period $phase $share $start] v1 v2 v3
        if {$v3 > $start} {
            set low $start
        } else {
            set high $start
        }
    }
    set start [expr {0.5 * ($low + $high)}]
    lassign [orbit_pass $i0 $v0 $a $switched $smoothing $period $phase $share $start] v1 v2 v3
    set mean [expr {([rise_area $v1 $v0 $a [expr {$i0 / ($a * ($smoothing + $switched))}] $phase] + \
        [rise_area $v2 $v0 $a [expr {$i0 / ($a * $smoothing)}] [expr {$period - $phase}]]) / $period}]
    return [list $start $v1 $v2 $mean]
}

proc converter::orbit_pass {i0 v0 a switched smoothing period phase share start} {
    set v1 [expr {$start * $share}]
    set u [expr {exp(($v1 - $v0) / $a) + $i0 * $phase / ($a * ($smoothing + $switched))}]
    set v2 [expr {$v0 + $a * log($u)}]
    set u [expr {exp(($v2 - $v0) / $a) + $i0 * ($period - $phase) / ($a * $smoothing)}]
    return [list $v1 $v2 [expr {$v0 + $a * log($u)}]]
}

# Integral of V over time t while u = exp((V - v0) / a) rises at rate k
proc converter::rise_area {v v0 a k t} {
    set u0 [expr {exp(($v - $v0) / $a)}]
    set u1 [expr {$u0 + $k * $t}]
    return [expr {$v0 * $t + $a * (($u1 * log($u1) - $u1) - ($u0 * log($u0) - $u0)) / $k}]
}

# Flipped follower over one converter period: phase 1 pulls node A down by
# sharing and the loop brings it back with time constant tau. The loop
# holds MD6's mean current at its bias, so the plateau sits where the mean
# of exp((V - vreg) / a) over the period is 1.
# Returns {plateau v2 drop}.
proc converter::dip {vreg a switched smoothing period phase tau} {
    variable wave_steps
    set share [expr {$switched / ($smoothing + $switched)}]
    set plateau $vreg
    for {set pass 0} {$pass < 50} {incr pass} {
        set drop [expr {$plateau * $share}]
        set sum 0.0
        for {set index 0} {$index <= $wave_steps} {incr index} {
            set t [expr {$period * $index / double($wave_steps)}]
            set weight [expr {$index == 0 || $index == $wave_steps ? 0.5 : 1.0}]
            set sum [expr {$sum + $weight * exp(($plateau - $drop * exp(-$t / $tau) - $vreg) / $a)}]
        }
        set mean [expr {$sum / $wave_steps}]
        set next [expr {$plateau - $a * log($mean)}]
        if {abs($next - $plateau) < 1e-7} {
            set plateau $next
            break
        }
        set plateau $next
    }
    set drop [expr {$plateau * $share}]
    return [list $plateau [expr {$plateau - $drop * exp(-$phase / $tau)}] $drop]
}

# Flipped follower loop, broken at the gate line x of MD7 and MD8. With
# node A and x both free, MD6's drain sees its source degenerated by node A:
#   L(s) = gm7 (gs6 + gds6) / ((GA + s CA)(gx + s Cx + Yz) - gds6 (gs6 + gds6))
# with the lead network Yz = s Cz / (1 + s Rz Cz) from x to VDD. The last
# term is the cascode that MD6 makes of node A. Without it the DC gain comes
# out about 15 times low.
# Returns {margin crossing slowest}: phase margin in degrees, crossing in
# rad/s, and the slowest closed-loop decay rate in 1/s.
proc converter::loop {figures} {
    dict with figures {}
    set forward [expr {$gm7 * ($gs6 + $gds6)}]
    if {$gm7 <= $gds6 || $forward <= 0} {
        fail "the flipped follower's loop has no gain (gm7 [format %.3g $gm7] S)"
    }
    if {$ga * $gx - $gds6 * ($gs6 + $gds6) <= 0} {
        fail "the flipped follower's loop has no DC operating point (GA gx [format %.3g [expr {$ga * $gx}]] against gds6 gs6 [format %.3g [expr {$gds6 * ($gs6 + $gds6)}]])"
    }
    set low 1.0
    set high 1e9
    if {[magnitude $figures $forward $low] <= 1.0} {
        fail "the flipped follower's loop gain [format %.3g [magnitude $figures $forward $low]] is under 1 at DC"
    }
    for {set step 0} {$step < 200 && $high / $low > 1.0000001} {incr step} {
        set omega [expr {sqrt($low * $high)}]
        if {[magnitude $figures $forward $omega] > 1.0} {
            set low $omega
        } else {
            set high $omega
        }
    }
    set omega [expr {sqrt($low * $high)}]
    lassign [denominator $figures $omega] real imaginary
    set margin [expr {180.0 - atan2($imaginary, $real) * 180.0 / acos(-1)}]
    return [list $margin $omega [slowest $figures [expr {($gm7 - $gds6) * ($gs6 + $gds6)}]]]
}

# (GA + j w CA)(gx + j w Cx + Yz) - gds6 (gs6 + gds6)
proc converter::denominator {figures omega} {
    dict with figures {}
    lassign [node_x $figures $omega] real imaginary
    return [list [expr {$ga * $real - $omega * $ca * $imaginary - $gds6 * ($gs6 + $gds6)}] \
        [expr {$ga * $imaginary + $omega * $ca * $real}]]
}

proc converter::node_x {figures omega} {
    dict with figures {}
    # Yz = j w Cz / (1 + j w Rz Cz)
    set tau [expr {$rz * $cz}]
    set denominator [expr {1.0 + ($omega * $tau) ** 2}]
    set real [expr {$gx + $omega * $cz * $omega * $tau / $denominator}]
    set imaginary [expr {$omega * $cx + $omega * $cz / $denominator}]
    return [list $real $imaginary]
}

proc converter::magnitude {figures forward omega} {
    lassign [denominator $figures $omega] real imaginary
    return [expr {$forward / hypot($real, $imaginary)}]
}

# Closed-loop poles: (GA + s CA) ((gx + s Cx)(1 + s T) + s Cz) + K (1 + s T)
# = 0 with T = Rz Cz, a cubic (a quadratic without the lead network)
proc converter::slowest {figures forward} {
    dict with figures {}
    set t [expr {$rz * $cz}]
    # (gx + s Cx)(1 + s T) + s Cz = gx + s (Cx + gx T + Cz) + s^2 Cx T
    set b0 $gx
    set b1 [expr {$cx + $gx * $t + $cz}]
    set b2 [expr {$cx * $t}]
    set c0 [expr {$ga * $b0 + $forward}]
    set c1 [expr {$ga * $b1 + $ca * $b0 + $forward * $t}]
    set c2 [expr {$ga * $b2 + $ca * $b1}]
    set c3 [expr {$ca * $b2}]
    set roots [roots [list $c3 $c2 $c1 $c0]]
    set slowest ""
    foreach root $roots {
        set real [lindex $root 0]
        if {$real >= 0} {
            return 0.0
        }
        if {$slowest eq "" || -$real < $slowest} {
            set slowest [expr {-$real}]
        }
    }
    return $slowest
}

# Roots {re im} of a polynomial of degree 3 or less, highest power first,
# by Durand-Kerner iteration
proc converter::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients 0] == 0} {
        set coefficients [lrange $coefficients 1 end]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        fail "no closed-loop pole to find"
    }
    set lead [lindex $coefficients 0]
    set normal [lmap value $coefficients {expr {double($value) / $lead}}]
    set scale 0.0
    foreach value [lrange $normal 1 end] {
        set scale [expr {max($scale, abs($value))}]
    }
    set scale [expr {1.0 + $scale}]
    set roots {}
    for {set index 0} {$index < $degree} {incr index} {
        set angle [expr {0.4 + 2 * acos(-1) * $index / $degree}]
        lappend roots [list [expr {0.5 * $scale * cos($angle)}] [expr {0.5 * $scale * sin($angle)}]]
    }
    for {set pass 0} {$pass < 500} {incr pass} {
        set moved 0.0
        set next {}
        foreach root $roots index [lsearch -all $roots *] {
            lassign [evaluate $normal $root] value_re value_im
            set denominator {1.0 0.0}
            foreach other $roots other_index [lsearch -all $roots *] {
                if {$other_index == $index} {
                    continue
                }
                set denominator [multiply $denominator [list [expr {[lindex $root 0] - [lindex $other 0]}] [expr {[lindex $root 1] - [lindex $other 1]}]]]
            }
            lassign [divide [list $value_re $value_im] $denominator] step_re step_im
            lappend next [list [expr {[lindex $root 0] - $step_re}] [expr {[lindex $root 1] - $step_im}]]
            set moved [expr {max($moved, hypot($step_re, $step_im) / max(1e-300, hypot([lindex $root 0], [lindex $root 1])))}]
        }
        set roots $next
        if {$moved < 1e-12} {
            break
        }
    }
    return $roots
}

proc converter::evaluate {coefficients z} {
    set value {0.0 0.0}
    foreach coefficient $coefficients {
        set value [multiply $value $z]
        set value [list [expr {[lindex $value 0] + $coefficient}] [lindex $value 1]]
    }
    return $value
}

proc converter::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc converter::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        return {0.0 0.0}
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Overshoot of MD7's current after a current step into node A, as a
# fraction of its final change. The closed loop is K (1 + s T) / D(s) with
# D the cubic of converter::slowest, so the lead network's zero is in the
# response as well as its poles. The step response is summed from the
# residues and its peaks found where its slope changes sign; 0 when it
# rises without passing its final value.
proc converter::overshoot {figures} {
    dict with figures {}
    set forward [expr {($gm7 - $gds6) * ($gs6 + $gds6)}]
    set t [expr {$rz * $cz}]
    set b0 $gx
    set b1 [expr {$cx + $gx * $t + $cz}]
    set b2 [expr {$cx * $t}]
    set den [list [expr {$ca * $b2}] [expr {$ga * $b2 + $ca * $b1}] \
        [expr {$ga * $b1 + $ca * $b0 + $forward * $t}] [expr {$ga * $b0 + $forward}]]
    while {[lindex $den 0] == 0} {
        set den [lrange $den 1 end]
    }
    set power [expr {[llength $den] - 1}]
    set derivative {}
    foreach coefficient [lrange $den 0 end-1] {
        lappend derivative [expr {$coefficient * $power}]
        incr power -1
    }
    set final [expr {1.0 / [lindex $den end]}]

    # residues of (1 + s T) / (s D(s)) at the poles
    set terms {}
    set slowest ""
    foreach pole [roots $den] {
        lassign $pole real imaginary
        if {$real >= 0} {
            fail "the flipped follower's loop is unstable (a closed-loop pole in the right half plane)"
        }
        set slope [evaluate $derivative $pole]
        if {hypot(0.0 + [lindex $slope 0], 0.0 + [lindex $slope 1]) == 0} {
            fail "the flipped follower's loop has a repeated closed-loop pole"
        }
        set numerator [list [expr {1.0 + $t * $real}] [expr {$t * $imaginary}]]
        lappend terms [list $pole [divide $numerator [multiply $pole $slope]]]
        if {$slowest eq "" || -$real < $slowest} {
            set slowest [expr {-$real}]
        }
    }

    # peaks over twelve of the slowest time constants
    set span [expr {12.0 / $slowest}]
    set samples 4000
    set worst 0.0
    set previous [step_slope $terms 0.0]
    for {set index 1} {$index <= $samples} {incr index} {
        set time [expr {$span * $index / $samples}]
        set slope [step_slope $terms $time]
        if {$previous > 0 && $slope <= 0} {
            set low [expr {$span * ($index - 1) / $samples}]
            set high $time
            for {set pass 0} {$pass < 60} {incr pass} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[step_slope $terms $middle] > 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set peak [step_value $terms $final [expr {0.5 * ($low + $high)}]]
            set worst [expr {max($worst, $peak / $final - 1.0)}]
        }
        set previous $slope
    }
    return $worst
}

# Step response and its slope from {pole residue} terms
proc converter::step_value {terms final time} {
    set value $final
    foreach term $terms {
        lassign $term pole residue
        set value [expr {$value + [lindex [multiply $residue [exponential $pole $time]] 0]}]
    }
    return $value
}

proc converter::step_slope {terms time} {
    set value 0.0
    foreach term $terms {
        lassign $term pole residue
        set value [expr {$value + [lindex [multiply [multiply $residue $pole] [exponential $pole $time]] 0]}]
    }
    return $value
}

proc converter::exponential {pole time} {
    lassign $pole real imaginary
    set magnitude [expr {exp($real * $time)}]
    return [list [expr {$magnitude * cos($imaginary * $time)}] [expr {$magnitude * sin($imaginary * $time)}]]
}

# Switched converter: the paths

# Copy converter of the PTAT path. MD1 is MP4's unit on g2, bulk on VSS:
# at MP4's source and drain voltage it would carry MP4's current in the
# ratio of their units; its source moves from there until it carries what
# the switched capacitor draws at that source. MD2 takes the current as a
# diode and MD3 mirrors it onto the ramp.
proc converter::copy_path {context} {
    dict with context {}
    set names [switched_names p]
    set chain [dict get $point ptat]
    set bias [dict get $point bias]
    set stages [solve::stage_count $sizes tsense_ptat]
    lassign [lindex [solve::chain_names ptat $stages] end] - follower
    set mp4 [dict get $sizes tsense_ptat $follower]
    set copy [device $devices [dict get $names copy] copy]
    set diode [device $devices [dict get $names diode] "mirror diode"]
    set mirror [device $devices [dict get $names mirror] mirror]
    set pass [device $devices [dict get $names pass_switch] "pass switch"]
    switch_matches $folder $corner [dict get $names pass_switch] $pass
    set switched [delay::capacitance $folder $corner [device $devices [dict get $names switched] "switched capacitor"]]
    set smoothing [delay::capacitance $folder $corner [device $devices [dict get $names smoothing] "smoothing capacitor"]]
    # node A also holds MD1's sources
    set node_capacitance [expr {$smoothing + [solve::effective $copy] * \
        [delay::terminal_capacitance $folder $corner nfet [lindex $copy 2] css_ff]}]
    if {[lindex $copy 2] != [lindex $mp4 2] || [lindex $copy 0] ne [lindex $mp4 0]} {
        fail "[dict get $names copy]: [lindex $copy 0] of L [lindex $copy 2] um is not a copy of $follower ([lindex $mp4 0] of L [lindex $mp4 2] um)"
    }

    set vptat [dict get $chain output]
    set gate [lindex [dict get $chain nodes] end 0]
    set reference [lindex [dict get $chain currents] end 1]
    set reference_units [solve::effective $mp4]
    set units [solve::effective $copy]
    set l [lindex $copy 2]
    set table [solve::table $folder nfet $l $corner]
    lassign [phases $settings [expr {[dict get $spec clock_mhz] * 1e6}]] period phase
    set frequency [expr {1.0 / $period}]
    set pass_type [lindex $pass 0]
    set vt [solve::thermal_voltage $temp]

    # MP4's drain is on VDD; MD1's on the mirror diode
    set reference_ic [expr {$reference / ($reference_units * [lindex [solve::points $table $temp $vptat] 0 5])}]
    set reference_shift [solve::drain_shift $folder nfet $l $corner $temp $reference_ic [expr {$vdd - $vptat}]]
    set reference_eta [lindex [solve::operating $table $temp $vptat $reference $reference_units] 1]
    # MD2 works through its cascode MD4 and MD3 through MD5, both on the
    # CTAT cell's line vcc, so both drains sit near the CTAT node A; MD1
    # sinks from MD2's gate line d
    set diode_cascode [device $devices [dict get $names diode_cascode] "diode cascode"]
    set mirror_cascode [device $devices [dict get $names mirror_cascode] "mirror cascode"]
    if {![dict exists $sizes tsense_delay_c]} {
        fail "the PTAT path's cascodes sit on the line vcc of tsense_delay_c, which the sizes lack"
    }
    set hold [hold_line $context]
    set held [dict get $hold held]
    set upper [expr {$vdd - 0.2}]
    set node $vptat
    set current [expr {$frequency * [charge $folder $corner $pass_type $temp $node $switched]}]
    for {set pass_count 0} {$pass_count < 40} {incr pass_count} {
        set diode_vgs [dict get [small_signal $folder [lindex $diode 0] [lindex $diode 2] $corner $temp 0.0 \
            $current [solve::effective $diode] [expr {$vdd - $upper}]] vgs]
        set drain [expr {$vdd - $diode_vgs}]
        set next_upper [cascode_source $folder [lindex $diode_cascode 0] [lindex $diode_cascode 2] $corner $temp \
            $held $current [solve::effective $diode_cascode] $vdd $drain]
        set shift [expr {[solve::drain_shift $folder nfet $l $corner $temp $reference_ic [expr {$drain - $node}]] - $reference_shift}]
        set start [expr {$reference * $units / $reference_units * exp(-$shift / ($reference_eta * $vt))}]
        set next_node [expr {$vptat + [move $table $temp $vptat $start $units $current]}]
        set next [expr {$frequency * [charge $folder $corner $pass_type $temp $next_node $switched]}]
        set converged [expr {abs($next - $current) < 1e-7 * $current && abs($next_node - $node) < 1e-7 && abs($next_upper - $upper) < 1e-7}]
        set current $next
        set node $next_node
        set upper $next_upper
        if {$converged} {
            break
        }
    }

    # the ripple of node A over a converter period
    set m [lindex [solve::operating $table $temp $node $current $units] 2]
    set effective [expr {[charge $folder $corner $pass_type $temp $node $switched] / $node}]
    lassign [orbit $current $node [expr {$m * $vt}] $effective $node_capacitance $period $phase] start low sampled mean
    set current [expr {$frequency * [charge $folder $corner $pass_type $temp $sampled $switched]}]

    set figures [small_signal $folder nfet $l $corner $temp $mean $current $units [expr {$drain - $mean}]]

    # the trim sink: a stack of vbn units in series from e3, whose current
    # goes with the bias as MD1's node A does
    set trim [trim_current $folder $corner $temp $devices $bias $upper]
    set swap {}
    if {[dict get $settings mirror_swap]} {
        set swap [dict create frequency $frequency position $upper capacitance [swap_capacitance $folder $corner $diode \
            [list [device $devices [dict get $names swap1] "swap switch"] [device $devices [dict get $names swap3] "swap switch"]]]]
    }
    return [dict create kind switched vin $vptat gate $gate current $current node $mean \
        sampled $sampled ripple [expr {$start - $low}] high $start drain $drain \
        frequency $frequency switched $switched smoothing $smoothing node_capacitance $node_capacitance ic [dict get $figures ic] \
        transconductance [dict get $figures gs] upper $upper held $held lines 0.0 \
        vds [dict create [dict get $names copy] [expr {$drain - $start}] [dict get $names diode] [expr {$vdd - $upper}] \
            [dict get $names diode_cascode] [expr {$upper - $drain}]] \
        ramp [dict create type [lindex $mirror 0] l [lindex $mirror 2] current $current \
            units [solve::effective $diode] ratio [expr {double([lindex $mirror 3]) / [lindex $diode 3]}] \
            reference [expr {$vdd - $upper}] \
            cascode [dict create type [lindex $mirror_cascode 0] l [lindex $mirror_cascode 2] \
                units [solve::effective $mirror_cascode] gate $held bulk $vdd] \
            swap $swap sink {} trim $trim]]
}

# Current of the PTAT path's trim stack MDT1 to MDTn, vbn units in series
# from e3 to VSS: in weak inversion a series stack carries a unit's current
# over the sum of its devices' inverse units, its top at e3 taking the
# drain shift. 0 without a stack.
proc converter::trim_current {folder corner temp devices bias top} {
    set inverse 0.0
    set l ""
    foreach name [lsort -dictionary [dict keys $devices MDT*]] {
        set size [dict get $devices $name]
        if {[lindex $size 0] ne "nfet"} {
            fail "$name: the trim stack is of nfet units, not [lindex $size 0]"
        }
        if {$l ne "" && [lindex $size 2] != $l} {
            fail "$name: L [lindex $size 2] um in a trim stack of L $l um units"
        }
        set l [lindex $size 2]
        set inverse [expr {$inverse + 1.0 / [solve::effective $size]}]
    }
    if {$inverse == 0} {
        return 0.0
    }
    return [sink_current $folder nfet $l $corner $temp [dict get $bias nunit] [expr {1.0 / $inverse}] $top [dict get $bias vbn]]
}

# The CTAT generator's last B device (MC6) and its name
proc converter::last_follower {sizes} {
    set stages [solve::stage_count $sizes tsense_ctat]
    lassign [lindex [solve::chain_names ctat $stages] end] - follower
    return [list $follower [dict get $sizes tsense_ctat $follower]]
}

# The line vcc that holds MD8's drain at node A: MD18, a copy of MD6 on h3
# in a well on c2 with its drain on VSS, is fed by MD19 less what MD21 sinks
# through the diode MD20, so its source r sits where node A does; a cascode
# at MD20's density on vcc has its source there too. MD18's units are set so
# that it meets node A at tt and design_c, which takes up MD6's drain shift.
proc converter::hold_line {context} {
    variable cascode_tolerance
    dict with context {}
    set names [switched_names c]
    set devices [dict get $sizes tsense_delay_c]
    set chain [dict get $point ctat]
    set bias [dict get $point bias]
    lassign [last_follower $sizes] follower mc6
    set vctat [dict get $chain output]
    set well [expr {$vdd - [lindex [dict get $chain nodes] end-1 1]}]
    set reference [lindex [dict get $chain currents] end 1]
    set reference_units [solve::effective $mc6]
    set l [lindex $mc6 2]
    set table [solve::table $folder pfet $l $corner]
    set vsb [expr {$well - $vctat}]
    set vt [solve::thermal_voltage $temp]
    set nunit [dict get $bias nunit]
    set vbn [dict get $bias vbn]
    set reference_ic [expr {$reference / ($reference_units * [lindex [solve::points $table $temp $vsb] 0 5])}]
    set reference_shift [solve::drain_shift $folder pfet $l $corner $temp $reference_ic $vctat]
    set eta [lindex [solve::operating $table $temp $vsb $reference $reference_units] 1]

    set replica [device $devices [dict get $names replica] "node A replica"]
    set replica_feed [device $devices [dict get $names replica_feed] "replica feed"]
    set replica_diode [device $devices [dict get $names replica_diode] "replica diode"]
    set replica_sink [device $devices [dict get $names replica_sink] "replica sink"]
    if {[lindex $replica 2] != [lindex $mc6 2] || [lindex $replica 0] ne [lindex $mc6 0]} {
        fail "[dict get $names replica]: [lindex $replica 0] of L [lindex $replica 2] um is not a copy of $follower ([lindex $mc6 0] of L [lindex $mc6 2] um)"
    }
    set replica_units [solve::effective $replica]
    set copy_of_a [expr {$vctat + 0.1}]
    set held [expr {$copy_of_a - 0.9}]
    for {set pass_count 0} {$pass_count < 40} {incr pass_count} {
        set feed_current [sink_current $folder pfet [lindex $replica_feed 2] $corner $temp [dict get $bias punit] \
            [solve::effective $replica_feed] [expr {$vdd - $copy_of_a}] [expr {$vdd - [dict get $bias vbp]}]]
        set held_current [sink_current $folder nfet [lindex $replica_sink 2] $corner $temp $nunit \
            [solve::effective $replica_sink] $held $vbn]
        set replica_current [expr {$feed_current - $held_current}]
        if {$replica_current <= 0} {
            fail [format "%s: its feed %s (%.3g A) does not cover the sink %s (%.3g A) at %s %g C" [dict get $names replica] \
                [dict get $names replica_feed] $feed_current [dict get $names replica_sink] $held_current $corner $temp]
        }
        set shift [expr {[solve::drain_shift $folder pfet $l $corner $temp $reference_ic $copy_of_a] - $reference_shift}]
        set replica_start [expr {$reference * $replica_units / $reference_units * exp(-$shift / ($eta * $vt))}]
        set next_copy [expr {$vctat - [move $table $temp $vsb $replica_start $replica_units $replica_current]}]
        if {$well - $next_copy < 1e-4} {
            fail [format "%s: its source at %.4f V would sit at or above its well c2 (%.4f V) at %s %g C" \
                [dict get $names replica] $next_copy $well $corner $temp]
        }
        set next_held [diode_gate $folder [lindex $replica_diode 0] [lindex $replica_diode 2] $corner $temp \
            $next_copy $held_current [solve::effective $replica_diode] $vdd]
        set converged [expr {abs($next_copy - $copy_of_a) < $cascode_tolerance && abs($next_held - $held) < $cascode_tolerance}]
        set copy_of_a $next_copy
        set held $next_held
        if {$converged} {
            break
        }
    }
    return [dict create copy_of_a $copy_of_a held $held replica_current $replica_current \
        feed_current $feed_current held_current $held_current]
}

# Flipped follower of the CTAT path. MD6 is MC6's unit on h3 in a well on
# MC6's well net c2, biased by MD9 from vbn: at MC6's source and drain
# voltage it would carry MC6's current in the ratio of their units; its
# source falls from there until it carries the bias. MD7 feeds node A with
# the switched capacitor's current and the bias, MD8 copies MD7 onto the
# ramp and MD10 takes the bias's copy back out of it.
proc converter::follower_path {context} {
    variable cascode_tolerance
    dict with context {}
    set names [switched_names c]
    set chain [dict get $point ctat]
    set bias [dict get $point bias]
    lassign [last_follower $sizes] follower mc6
    set copy [device $devices [dict get $names copy] copy]
    set bias_device [device $devices [dict get $names bias] bias]
    set feed [device $devices [dict get $names pass] "pass device"]
    set mirror [device $devices [dict get $names mirror] mirror]
    set sink [device $devices [dict get $names sink] sink]
    set pass [device $devices [dict get $names pass_switch] "pass switch"]
    switch_matches $folder $corner [dict get $names pass_switch] $pass
    set switched [delay::capacitance $folder $corner [device $devices [dict get $names switched] "switched capacitor"]]
    set smoothing [delay::capacitance $folder $corner [device $devices [dict get $names smoothing] "smoothing capacitor"]]
    # the lead network is left out where the loop needs none
    set zero_c 0.0
    set zero_r 0.0
    if {[dict exists $devices [dict get $names zero_capacitor]]} {
        set zero_c [delay::capacitance $folder $corner [dict get $devices [dict get $names zero_capacitor]]]
        set zero_size [device $devices [dict get $names zero_resistor] "compensation resistor"]
        set zero_r [solve::resistance [solve::table $folder xhigh_po "" $corner] $temp [lindex $zero_size 1] [resistor_length $zero_size]]
    }
    if {[lindex $copy 2] != [lindex $mc6 2] || [lindex $copy 0] ne [lindex $mc6 0]} {
        fail "[dict get $names copy]: [lindex $copy 0] of L [lindex $copy 2] um is not a copy of $follower ([lindex $mc6 0] of L [lindex $mc6 2] um)"
    }

    set vctat [dict get $chain output]
    set nodes [dict get $chain nodes]
    set gate [expr {$vdd - [lindex $nodes end 0]}]
    set well [expr {$vdd - [lindex $nodes end-1 1]}]
    set reference [lindex [dict get $chain currents] end 1]
    set reference_units [solve::effective $mc6]
    set units [solve::effective $copy]
    set l [lindex $copy 2]
    set table [solve::table $folder pfet $l $corner]
    set vsb [expr {$well - $vctat}]
    lassign [phases $settings [expr {[dict get $spec clock_mhz] * 1e6}]] period phase
    set frequency [expr {1.0 / $period}]
    set pass_type [lindex $pass 0]
    set vt [solve::thermal_voltage $temp]
    set nunit [dict get $bias nunit]
    set nl [dict get $bias nl]
    set vbn [dict get $bias vbn]
    set reference_ic [expr {$reference / ($reference_units * [lindex [solve::points $table $temp $vsb] 0 5])}]
    set reference_shift [solve::drain_shift $folder pfet $l $corner $temp $reference_ic $vctat]
    set eta [lindex [solve::operating $table $temp $vsb $reference $reference_units] 1]
    set feed_units [solve::effective $feed]
    set gate_lines [expr {[delay::gate_capacitance $folder $corner [lindex $feed 0] [lindex $feed 2]] * $feed_units + \
        [delay::gate_capacitance $folder $corner [lindex $mirror 0] [lindex $mirror 2]] * [solve::effective $mirror]}]
    # the line also holds the drains of MD6 and MD9, and node A the sources
    # of MD6 and the drain of MD7 for the loop. Phase 1 pulls node A down
    # far enough to cut MD6 off, so the sharing sees the capacitors alone.
    # MD9 reaches x through its cascode MD14, MD10 reaches y through MD15,
    # both on vcn; MD8 reaches the ramp through MD13 on vcc
    set bias_cascode [device $devices [dict get $names bias_cascode] "bias cascode"]
    set sink_cascode [device $devices [dict get $names sink_cascode] "sink cascode"]
    set mirror_cascode [device $devices [dict get $names mirror_cascode] "mirror cascode"]
    set guard_line [nmos_line $folder $corner $temp $vdd $bias \
        [device $devices [dict get $names line_feed] "cascode line feed"] \
        [device $devices [dict get $names line_diode] "cascode line diode"] \
        [device $devices [dict get $names line_resistor] "cascode line resistor"]]
    set vcn [dict get $guard_line gate]
    set cascode_units [solve::effective $bias_cascode]
    set cascode_l [lindex $bias_cascode 2]
    set gate_lines [expr {$gate_lines + $units * [delay::terminal_capacitance $folder $corner pfet $l cdd_ff] + \
        $cascode_units * [delay::terminal_capacitance $folder $corner nfet $cascode_l cdd_ff]}]
    set node_capacitance [expr {$smoothing + $units * [delay::terminal_capacitance $folder $corner pfet $l css_ff] + \
        $feed_units * [delay::terminal_capacitance $folder $corner [lindex $feed 0] [lindex $feed 2] cdd_ff]}]

    set node $vctat
    set line [expr {$vdd - 0.9}]
    set lower 0.25
    set current [expr {$frequency * [charge $folder $corner $pass_type $temp $node $switched]}]
    set tau 0.0
    set loop {}
    for {set pass_count 0} {$pass_count < 40} {incr pass_count} {
        set bias_current [sink_current $folder nfet [lindex $bias_device 2] $corner $temp $nunit \
            [solve::effective $bias_device] $lower $vbn]
        set next_lower [cascode_source $folder nfet $cascode_l $corner $temp $vcn $bias_current $cascode_units 0.0 $line]
        set shift [expr {[solve::drain_shift $folder pfet $l $corner $temp $reference_ic [expr {$node - $line}]] - $reference_shift}]
        set start [expr {$reference * $units / $reference_units * exp(-$shift / ($eta * $vt))}]
        set regulated [expr {$vctat - [move $table $temp $vsb $start $units $bias_current]}]
        if {$well - $regulated < 1e-4} {
            fail [format "%s: node A at %.4f V would sit at or above MD6's well c2 (%.4f V) at %s %g C; raise delay switched ctat_density or lower bias_units" \
                [dict get $names copy] $regulated $well $corner $temp]
        }
        set m [lindex [solve::operating $table $temp [expr {$well - $regulated}] $bias_current $units] 2]

        # the loop at this point, with the switched capacitor on node A in
        # phase 1, which is the slower case
        set effective [expr {[charge $folder $corner $pass_type $temp $node $switched] / $node}]
        set total [expr {$current + $bias_current}]
        set pass_figures [small_signal $folder [lindex $feed 0] [lindex $feed 2] $corner $temp 0.0 $total $feed_units [expr {$vdd - $node}]]
        set copy_figures [small_signal $folder pfet $l $corner $temp [expr {$well - $regulated}] $bias_current $units [expr {$node - $line}]]
        set bias_figures [small_signal $folder nfet [lindex $bias_device 2] $corner $temp 0.0 $bias_current [solve::effective $bias_device] $next_lower]
        set cascode_figures [small_signal $folder nfet $cascode_l $corner $temp $next_lower $bias_current $cascode_units [expr {$line - $next_lower}]]
        # the cascode divides MD9's output conductance by its own gain
        set gds9 [dict get $bias_figures gds]
        set gds14 [dict get $cascode_figures gds]
        set cascoded [expr {$gds9 * $gds14 / ([dict get $cascode_figures gs] + $gds14 + $gds9)}]
        set loop [dict create gm7 [dict get $pass_figures gm] gds7 [dict get $pass_figures gds] \
            gs6 [dict get $copy_figures gs] gds6 [dict get $copy_figures gds] \
            ga [expr {$frequency * $effective + [dict get $pass_figures gds] + [dict get $copy_figures gs] + [dict get $copy_figures gds]}] \
            ca $node_capacitance gx [expr {[dict get $copy_figures gds] + $cascoded}] \
            cx $gate_lines cz $zero_c rz $zero_r]
        set phase_loop [dict replace $loop ca [expr {$node_capacitance + $effective}]]
        set tau [expr {1.0 / [slowest_decay $phase_loop]}]

        lassign [dip $regulated [expr {$m * $vt}] $effective $smoothing $period $phase $tau] plateau sampled drop
        set next [expr {$frequency * [charge $folder $corner $pass_type $temp $sampled $switched]}]
        set vsd [dict get [small_signal $folder [lindex $feed 0] [lindex $feed 2] $corner $temp 0.0 $total $feed_units [expr {$vdd - $plateau}]] vgs]
        set next_line [expr {$vdd - $vsd}]
        set converged [expr {abs($next - $current) < 1e-7 * $current && abs($plateau - $node) < 1e-7 && \
            abs($next_line - $line) < 1e-7 && abs($next_lower - $lower) < 1e-7}]
        set current $next
        set node $plateau
        set line $next_line
        set lower $next_lower
        if {$converged} {
            break
        }
    }
    set total [expr {$current + $bias_current}]

    set hold [hold_line $context]
    dict with hold {}

    # node A where the swap comes, in the gap before phase 2
    set swap_time [expr {$phase + 0.5 * $period / [dict get $settings clock_division]}]
    set swap_node [expr {$node - $drop * exp(-$swap_time / $tau)}]
    set swap {}
    set swap_sink {}
    if {[dict get $settings mirror_swap]} {
        set swap [dict create frequency $frequency position $swap_node capacitance [swap_capacitance $folder $corner $feed \
            [list [device $devices [dict get $names swap1] "swap switch"] [device $devices [dict get $names swap3] "swap switch"]]]]
        set swap_sink [dict create frequency $frequency position $lower capacitance [swap_capacitance $folder $corner $bias_device \
            [list [device $devices [dict get $names swap5] "swap switch"] [device $devices [dict get $names swap7] "swap switch"]]]]
    }
    lassign [loop $loop] margin crossing slowest
    lassign [loop $phase_loop] phase_margin phase_crossing phase_slowest
    set sink_units [solve::effective $sink]
    return [dict create kind switched vin $vctat gate $gate well $well current $current \
        node $node sampled $sampled ripple $drop high $node line $line bias $bias_current \
        total $total frequency $frequency switched $switched smoothing $smoothing node_capacitance $node_capacitance \
        regulated $regulated density [expr {$start / $bias_current}] \
        margin [expr {min($margin, $phase_margin)}] crossing $crossing \
        settle [expr {1.0 / min($slowest, $phase_slowest)}] \
        overshoot [expr {max([overshoot $loop], [overshoot $phase_loop])}] loop $loop \
        transconductance [dict get $copy_figures gs] line_capacitance [expr {$gate_lines + $zero_c}] \
        guard_line $guard_line lower $lower copy_of_a $copy_of_a held $held swap_node $swap_node \
        replica [dict create current $replica_current sink $held_current feed $feed_current] \
        lines [expr {[dict get $guard_line current] + $feed_current}] \
        vds [dict create [dict get $names copy] [expr {$node - $drop - $line}] \
            [dict get $names pass] [expr {$vdd - $node}] [dict get $names bias] $lower \
            [dict get $names bias_cascode] [expr {$line - $lower}] \
            [dict get $names line_feed] [expr {$vdd - $vcn}] \
            [dict get $names replica_feed] [expr {$vdd - $copy_of_a}] [dict get $names replica_sink] $held] \
        ramp [dict create type [lindex $mirror 0] l [lindex $mirror 2] current $total \
            units $feed_units ratio [expr {double([lindex $mirror 3]) / [lindex $feed 3]}] \
            reference [expr {$vdd - $node}] \
            cascode [dict create type [lindex $mirror_cascode 0] l [lindex $mirror_cascode 2] \
                units [solve::effective $mirror_cascode] gate $held bulk $vdd] \
            swap $swap \
            sink [dict create l [lindex $sink 2] unit $nunit units $sink_units reference $vbn \
                cascode [dict create type nfet l [lindex $sink_cascode 2] units [solve::effective $sink_cascode] gate $vcn] \
                swap $swap_sink]]]
}

proc converter::slowest_decay {figures} {
    set forward [expr {([dict get $figures gm7] - [dict get $figures gds6]) * ([dict get $figures gs6] + [dict get $figures gds6])}]
    set rate [slowest $figures $forward]
    if {$rate <= 0} {
        fail "the flipped follower's loop is unstable (a closed-loop pole in the right half plane)"
    }
    return $rate
}

# The ramp node at ramp voltage v: the mirror output at its drain, the
# cascode's source, less the sink that takes the bias's copy back out
# (through its own cascode), with each swap's charge. A swap lifts a
# device's drain from the diode side to the output side: the output side
# gets C (position - source) per swap, and the diode side gives as much,
# which its device's copy hands on, so the ramp gets twice that at the swap
# rate. Returns {current source sink_source}.
proc converter::ramp_point {law folder corner temp vdd v} {
    variable cascode_tolerance
    dict with law {}
    set source [expr {[dict get $cascode gate] + ([dict get $cascode type] eq "pfet" ? 0.9 : -0.9)}]
    set lower ""
    set net 0.0
    for {set pass 0} {$pass < 40} {incr pass} {
        set out [mirrored $folder $type $l $corner $temp $current $units $ratio [expr {$vdd - $source}] $reference]
        if {[llength $swap]} {
            set out [expr {$out + 2.0 * [dict get $swap capacitance] * [dict get $swap frequency] * ([dict get $swap position] - $source)}]
        }
        if {[dict exists $law trim]} {
            set out [expr {$out - [dict get $law trim]}]
        }
        if {[llength $sink]} {
            set guard [dict get $sink cascode]
            set taken 0.0
            set lower [expr {[dict get $guard gate] - 0.6}]
            for {set inner 0} {$inner < 30} {incr inner} {
                set taken [sink_current $folder nfet [dict get $sink l] $corner $temp \
                    [dict get $sink unit] [dict get $sink units] $lower [dict get $sink reference]]
                set next [cascode_source $folder nfet [dict get $guard l] $corner $temp [dict get $guard gate] $taken \
                    [dict get $guard units] 0.0 $source]
                set moved [expr {abs($next - $lower)}]
                set lower $next
                if {$moved < $cascode_tolerance} {
                    break
                }
            }
            set out [expr {$out - $taken}]
            set pair [dict get $sink swap]
            if {[llength $pair]} {
                set out [expr {$out + 2.0 * [dict get $pair capacitance] * [dict get $pair frequency] * ([dict get $pair position] - $lower)}]
            }
        }
        if {$out <= 0} {
            return [list $out $source $lower]
        }
        set next [cascode_source $folder [dict get $cascode type] [dict get $cascode l] $corner $temp [dict get $cascode gate] \
            $out [dict get $cascode units] [dict get $cascode bulk] $v]
        set moved [expr {abs($next - $source) + abs($out - $net) / $out}]
        set source $next
        set net $out
        if {$moved < $cascode_tolerance} {
            break
        }
    }
    return [list $net $source $lower]
}

proc converter::ramp_current {law folder corner temp vdd v} {
    return [lindex [ramp_point $law $folder $corner $temp $vdd $v] 0]
}
