# Switched converters of the committed sizes against ngspice at tt and 5 C,
# with their delays at sf and fs and their window over the range

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] switched.tcl]
configure {*}$argv

set full [file join $root build extract]
set spec [spec::read [file join $root spec tsense.spec]]
set sizes [dict get [size::read_sizes [file join $root spice sizes.tcl]] sizes]
set folder [scratch delay_ngspice]
set temp 5.0
set vdd 1.8
lassign [switched::timing $spec] clock period phase
lassign [dict get $spec range_c] cold hot

# Predictions, decks and runs

# predictions by corner and temperature; a failed one fails the checks
# that read it
set predictions {}
proc predicted {corner temp} {
    global spec full sizes vdd predictions
    set key [list $corner $temp]
    if {![dict exists $predictions $key]} {
        dict set predictions $key [list [catch {switched::predict $spec $full $sizes $corner $temp $vdd} value] $value]
    }
    lassign [dict get $predictions $key] failed value
    if {$failed} {
        error "no prediction at $corner [format %g $temp] C: $value"
    }
    return $value
}

# decks by run name; one that cannot be built fails the checks that read it
set jobs {}
set unbuilt {}
proc job {name script} {
    if {[catch {uplevel 1 $script} text]} {
        dict set ::unbuilt $name $text
    } else {
        dict set ::jobs $name $text
    }
}

proc output {name} {
    global unbuilt results
    if {[dict exists $unbuilt $name]} {
        error [dict get $unbuilt $name]
    }
    if {![dict exists $results $name]} {
        error "ngspice $name did not run"
    }
    lassign [dict get $results $name] failed text
    if {$failed} {
        error $text
    }
    return $text
}

# Conversions: both converters run from the prediction's .ic with the
# ramps held at the buffer's threshold for six converter periods, the
# sixth averaged. The ramps are then let go at a clock edge past the
# average, precharged for the spec's periods and released by st.
set held 6
set average_end [expr {$held * $period + 0.5 * ($clock - $switched::edge)}]
set release [expr {$held * $period + $clock}]
set start [expr {$release + [dict get $spec delay precharge_periods] * $clock}]

proc conversion {corner temp {control {}}} {
    global spec sizes vdd start release
    set figures [predicted $corner $temp]
    set late [expr {max([dict get $figures p delay], [dict get $figures c delay])}]
    foreach path {p c} {
        lappend control "meas tran edge_$path when v(out$path)=[expr {$vdd / 2}] rise=1 td=[format %.8g $start]"
    }
    switched::conversion $spec $sizes $figures $corner $temp $vdd [dict get $figures p threshold] \
        $release $start [expr {$start + 1.15 * $late}] $control
}

proc delays {name} {
    global start
    set output [output $name]
    return [dict create p [expr {[switched::value $output edge_p] - $start}] c [expr {[switched::value $output edge_c] - $start}]]
}

job conversion {conversion tt $temp [switched::means $period $average_end held 1]}
foreach corner {sf fs} {
    job conversion_$corner {conversion $corner $temp}
}
foreach at [list $cold $hot] {
    job conversion_[string map {- m} $at] {conversion tt $at}
}

# Ramp flatness: both ramps held on a staircase from 0 V to the highest
# buffer threshold of the spec's corners at 5 C, six levels, each averaged
# over the swap cycle at its end. The first level settles from the .ic for
# three periods; each later one steps a quarter clock period after the
# cycle before it ends and settles to the end of the next period, or for
# five periods over the threshold at tt: there the buffer's first stage
# falls and pulls on the ramp through the input device's gate.
set stair_levels 6
proc flat_levels {} {
    global spec temp stair_levels
    set top 0.0
    foreach corner [dict keys [dict get $spec corners]] {
        foreach path {p c} {
            set top [expr {max($top, [dict get [predicted $corner $temp] $path threshold])}]
        }
    }
    set levels {}
    for {set index 0} {$index < $stair_levels} {incr index} {
        lappend levels [expr {$top * $index / ($stair_levels - 1)}]
    }
    return $levels
}

# {levels, step times, meter times}: each level's swap cycle runs between
# two meter reads at period boundaries; each step comes a quarter clock
# period after the cycle before it ends
proc flat_plan {} {
    global temp period clock
    set levels [flat_levels]
    set threshold [dict get [predicted tt $temp] p threshold]
    set steps {0.0}
    set times {}
    set periods 0
    foreach level $levels {
        if {[llength $times]} {
            lappend steps [expr {$periods * $period + 0.25 * $clock}]
        }
        incr periods [expr {![llength $times] ? 3 : ($level > $threshold ? 5 : 1)}]
        lappend times [expr {$periods * $period}]
        incr periods 2
        lappend times [expr {$periods * $period}]
    }
    return [list $levels $steps $times]
}

proc flat_deck {} {
    global spec sizes temp vdd clock
    lassign [flat_plan] levels steps times
    set stair [switched::staircase $levels $steps]
    switched::held_ramps $spec [switched::paths $sizes] tt $temp $vdd [dict create p $stair c $stair] [switched::swap $spec $vdd] \
        [switched::initial [predicted tt $temp] 0.0] [expr {[lindex $times end] + 0.1 * $clock}] [switched::reads $times]
}

job flat flat_deck

# Swap charge: both ramps held at half their threshold, with sw running,
# held low and held high, four periods to settle and two swap cycles
# counted
set swap_times [list [expr {4 * $period}] [expr {8 * $period}]]
proc swap_deck {held} {
    global spec sizes temp vdd clock swap_times
    set figures [predicted tt $temp]
    set ramps [dict create p [expr {0.5 * [dict get $figures p threshold]}] c [expr {0.5 * [dict get $figures c threshold]}]]
    switched::held_ramps $spec [switched::paths $sizes] tt $temp $vdd $ramps [switched::swap $spec $vdd $held] \
        [switched::initial $figures [dict get $ramps p]] [expr {[lindex $swap_times end] + 0.1 * $clock}] [switched::reads $swap_times]
}

foreach {name held} {running "" low 0 high 1} {
    job swap_$name [list swap_deck $held]
}

# Charge balance of each switched node: node A held by a source at the
# predicted end of phase 1, the switches and Csc running for six periods,
# the last four counted on a meter capacitor
proc balance_deck {path} {
    global spec sizes full temp vdd period
    set names [converter::switched_names $path]
    set keep [list [dict get $names pass_switch] [dict get $names ground_switch] [dict get $names switched]]
    if {[dict exists $names phase_high]} {
        lappend keep [dict get $names phase_high] [dict get $names phase_low]
    }
    set skip [lmap name [dict keys [dict get $sizes tsense_delay_$path]] {
        expr {$name in $keep ? [continue] : $name}
    }]
    set v [dict get [predicted tt $temp] $path sampled]
    set lines [concat [switched::cell $sizes $path $skip] [switched::phases $spec $vdd] \
        [list "vnode a_$path 0 [format %.6g $v]" "vdd vdd 0 $vdd" "fmeter 0 meter vnode 1" "cmeter meter 0 1p" "rmeter meter 0 1e15"]]
    set control {}
    foreach {name cycles} {first 2 last 6} {
        lappend control [format "meas tran %s find v(meter) at=%.8g" $name [expr {$cycles * $period}]]
    }
    switched::deck $spec tt "switched node of path $path at a fixed node A" $temp $lines [expr {6.2 * $period}] $control
}

foreach path {p c} {
    job balance_$path {balance_deck $path}
}

# A step of 5 percent of MD7's current into node A of the CTAT path, in
# phase 1 with sw low
proc step_deck {} {
    global spec sizes full temp vdd
    set figures [predicted tt $temp]
    set control [list "meas tran before avg i(vmd7) from=18u to=20u" \
        "meas tran after avg i(vmd7) from=55u to=60u" "meas tran least min i(vmd7) from=20u to=60u"]
    set text [switched::step $spec $sizes $full $figures $temp $vdd [expr {0.05 * [dict get $figures c total]}] 20e-6 60e-6 $control]
    string map {"option method=gear" "option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9"} $text
}

job step step_deck

job loop {switched::loop_break $spec $sizes $full [predicted tt $temp] $temp $vdd}

# start-up of the committed current source and PTAT generator after a 10 us
# rail ramp
proc startup_deck {} {
    global spec sizes temp vdd
    set nodes {vbn vbp xbias.vc xbias.vr xptat.g1 xptat.v1 xptat.g2 vptat}
    set lines [concat [list "* generated by tests/tool/delay_ngspice.test: start-up of the current source and PTAT generator at tt"] \
        [switched::models $spec tt] [list \
        [render_cell $sizes tsense_bias {VDD VSS vbp vbn}] \
        [render_cell $sizes tsense_ptat {VDD VSS vbp vbn vptat}] \
        "xbias vdd 0 vbp vbn tsense_bias" "xptat vdd 0 vbp vbn vptat tsense_ptat" \
        "vdd vdd 0 pwl(0 0 [dict get $spec delay ramp_us]u $vdd)" \
        ".control" "set num_threads=1" "set rndseed=1" "option temp=$temp" "option method=gear" \
        "tran 0.01u 120u 0 0.01u" "let last = length(time) - 1" "let latest = 0"]]
    foreach node $nodes {
        lappend lines "let w = v($node)" "let outside = abs(w - w\[last\]) gt 0.01 * abs(w\[last\])" \
            "let settle = maximum(time * outside)" "if settle gt latest" "let latest = settle" "end"
    }
    lappend lines "print latest" ".endc" ".end"
    string cat [join $lines \n] \n
}

job startup startup_deck

# Corner models: a unit nfet and pfet at a fixed bias, an xhigh_po resistor
# across 1 V and a MIM square read at 1 kHz, on the lines a corner's decks
# take and on the library's own sections of the same fet corner and of the
# same res and cap levels
proc probe {title models} {
    join [concat [list "* generated by tests/tool/delay_ngspice.test: $title"] $models [list \
        "xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2" "vdn dn 0 1" "vgn gn 0 0.6" \
        "xp dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4" "vdp dp 0 0.8" "vgp gp 0 1.2" "vdd vdd 0 1.8" \
        "xr rt 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100" "vr rt 0 1" \
        "xc ct 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10" "vc ct 0 dc 0 ac 1" \
        ".control" "set num_threads=1" "set numdgt=12" "option temp=5" "op" \
        "let nfet = i(vdn)" "let pfet = i(vdp)" "let resistor = i(vr)" "print nfet pfet resistor" \
        "ac lin 1 1e3 1e3" "let mim = imag(i(vc))" "print mim" ".endc" ".end"]] \n
}

set composed {}
dict for {corner setting} [dict get $spec corners] {
    if {[dict get $setting res] ne "nominal" || [dict get $setting cap] ne "nominal"} {
        lappend composed $corner
        job models_$corner {probe "corner $corner" [switched::models $spec $corner]}
        job fets_$corner {probe "library section [dict get $setting process]" [list ".lib [ngspice::library] [dict get $setting process]"]}
        job rescap_$corner {
            probe "library section of res [dict get $setting res] and cap [dict get $setting cap]" \
                [list ".lib [ngspice::library] [extract::rescap_section [dict get $setting res] [dict get $setting cap]]"]
        }
    }
}

# the jobs stand longest first, so that the short ones fill the gaps at
# the end
set results [switched::run_jobs $folder $jobs 3]

# Figures

proc within {simulated expected tolerance unit scale} {
    list [expr {abs($simulated - $expected) <= $tolerance}] \
        [format "solver %.5g ngspice %.5g %s" [expr {$expected * $scale}] [expr {$simulated * $scale}] $unit]
}

proc share {simulated expected tolerance unit scale} {
    within $simulated $expected [expr {$tolerance * abs($expected)}] $unit $scale
}

set running [catch {
    set output [output conversion]
    set simulated {}
    foreach name {a_p a_c ip i7 i9 rp rc} {
        dict set simulated $name [switched::value $output ${name}_held]
    }
    set edges [delays conversion]
    dict set simulated delay_p [dict get $edges p]
    dict set simulated delay_c [dict get $edges c]
    set simulated
} simulated]

# Tolerances sit under the smallest fault each figure should show, as
# measured on the first switched point (commit f43c743). Node A of the PTAT
# path moves 18 mV for twice CWP and 21 mV for half, and its current
# differs by 25 percent from the CTAT path's. The CTAT node A's mean moves
# 10 mV for twice CWC and 19 mV for twice MD9. The ramp currents move
# 8 percent without the mirror's drain shift and 2.3 times without MD10.
# The switches' own charge is checked by the charge balance below.
test delay-ngspice-node-p {mean of the PTAT node A over a converter period within 3 mV} -body {
    if {$running} {
        error $simulated
    }
    within [dict get $simulated a_p] [dict get [predicted tt $temp] p node] 0.003 mV 1e3
} -match glob -result {1 *}

test delay-ngspice-current-p {mean current of MD1 within 2 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated ip] [dict get [predicted tt $temp] p current] 0.02 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-node-c {mean of the CTAT node A over a converter period within 5 mV} -body {
    if {$running} {
        error $simulated
    }
    within [dict get $simulated a_c] [switched::mean_c $full tt $temp [predicted tt $temp] $period] 0.005 mV 1e3
} -match glob -result {1 *}

# MD7 and MD8 swap sides every period, but they share x and the supply, so
# MD7's source carries the pass device's current on either side
test delay-ngspice-current-c {mean current of MD7 less MD9 within 2.5 percent} -body {
    if {$running} {
        error $simulated
    }
    share [expr {[dict get $simulated i7] - [dict get $simulated i9]}] [dict get [predicted tt $temp] c current] 0.025 nA 1e9
} -match glob -result {1 *}

# A mean of the source's current would miss the 10 ns spikes of each phase
# edge by several percent at the transient's steps. The table's switch
# charge is 1.5 percent of Csc V on the CTAT path and 0.2 percent on the
# PTAT path, so the CTAT figure is held to 0.7 percent and would show a
# missing switch charge; on the PTAT path it is under the tolerance and
# the test holds the MIM and the phase timing.
proc balanced {path} {
    global full temp period sizes
    set output [output balance_$path]
    set figures [predicted tt $temp]
    set names [converter::switched_names $path]
    set type [lindex [dict get $sizes tsense_delay_$path [dict get $names pass_switch]] 0]
    set v [dict get $figures $path sampled]
    set expected [expr {[converter::charge $full tt $type $temp $v [dict get $figures $path switched]] / $period}]
    set charge [expr {abs([switched::value $output last] - [switched::value $output first]) * 1e-12}]
    list [expr {$charge / (4 * $period)}] $expected
}

test delay-ngspice-charge-p {PTAT switched node: f (Csc V + q) at the end of phase 1 within 0.7 percent} -body {
    share {*}[balanced p] 0.007 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-charge-c {CTAT switched node: f (Csc V + q) at the end of phase 1 within 0.7 percent} -body {
    share {*}[balanced c] 0.007 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-ramp-p {PTAT ramp current at the threshold within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated rp] [dict get [predicted tt $temp] p ramp_end] 0.03 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-ramp-c {CTAT ramp current at the threshold within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated rc] [dict get [predicted tt $temp] c ramp_end] 0.03 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-delay-p {Cp delay from the st rise to the buffer's edge within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated delay_p] [dict get [predicted tt $temp] p delay] 0.03 us 1e6
} -match glob -result {1 *}

test delay-ngspice-delay-c {Cc delay from the st rise to the buffer's edge within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated delay_c] [dict get [predicted tt $temp] c delay] 0.03 us 1e6
} -match glob -result {1 *}

# The same 3 percent at sf and fs, where the buffer threshold sits lowest
# and highest of the corners at 5 C
foreach corner {sf fs} {
    foreach path {p c} capacitor {Cp Cc} {
        test delay-ngspice-delay-$path-$corner "$capacitor delay at $corner within 3 percent" -body {
            share [dict get [delays conversion_$corner] $path] [dict get [predicted $corner $temp] $path delay] 0.03 us 1e6
        } -match glob -result {1 *}
    }
}

# Window tp - tc at tt at the range's ends and its slope. Each window is
# held to 2 percent of the predicted span W(cold) - W(hot), about 0.6 K of
# Tx; the delays are some nine times the span, so a quarter percent error
# in either ramp current exceeds it. The slope is held to 2 percent, which
# an error of either ramp current that changes by a quarter percent from
# one end of the range to the other exceeds.
proc windows {} {
    global cold hot
    set figures {}
    foreach at [list $cold $hot] {
        set delays [delays conversion_[string map {- m} $at]]
        set predicted [predicted tt $at]
        dict set figures $at [list [expr {[dict get $delays p] - [dict get $delays c]}] \
            [expr {[dict get $predicted p delay] - [dict get $predicted c delay]}]]
    }
    return $figures
}

proc span {figures} {
    global cold hot
    expr {[lindex [dict get $figures $cold] 1] - [lindex [dict get $figures $hot] 1]}
}

foreach at [list $cold $hot] index {1 2} {
    test delay-ngspice-window-$index "window tp - tc at tt and [format %g $at] C within 2 percent of the predicted span" -body {
        set figures [windows]
        lassign [dict get $figures $at] simulated expected
        set span [span $figures]
        list [expr {abs($simulated - $expected) <= 0.02 * abs($span)}] \
            [format "solver %.2f ngspice %.2f us, %.2f percent of the %.2f us span" [expr {$expected * 1e6}] \
                [expr {$simulated * 1e6}] [expr {100 * ($simulated - $expected) / $span}] [expr {$span * 1e6}]]
    } -match glob -result {1 *}
}

test delay-ngspice-slope-1 "window slope at tt over [format %g $cold] to [format %g $hot] C within 2 percent" -body {
    set figures [windows]
    set kelvin [expr {$hot - $cold}]
    set expected [expr {[span $figures] / $kelvin}]
    set simulated [expr {([lindex [dict get $figures $cold] 0] - [lindex [dict get $figures $hot] 0]) / $kelvin}]
    list [expr {abs($simulated - $expected) <= 0.02 * abs($expected)}] \
        [format "solver %.4f ngspice %.4f us/K, %.2f percent" [expr {$expected * 1e6}] [expr {$simulated * 1e6}] \
            [expr {100 * ($simulated / $expected - 1)}]]
} -match glob -result {1 *}

# Each ramp's current on the staircase at tt and 5 C, level by level
# against the mean over the levels. 1 percent catches a ramp-side cascode
# that has lost its headroom at the top of the ramp, or a mirror output
# without one: the PTAT mirror of commit 6066796 moves 7 percent over the
# staircase (make delay-uncascoded).
proc flat {path} {
    global temp
    lassign [flat_plan] levels steps times
    set output [output flat]
    set currents {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend currents [switched::metered $output $path $times [expr {2 * $index}] [expr {2 * $index + 1}]]
    }
    set mean [expr {[::tcl::mathop::+ {*}$currents] / [llength $currents]}]
    set worst 0.0
    set shown {}
    foreach level $levels current $currents {
        set off [expr {$current / $mean - 1}]
        set worst [expr {max($worst, abs($off))}]
        lappend shown [format "%.0f mV %.4f nA" [expr {$level * 1e3}] [expr {$current * 1e9}]]
    }
    set figures [predicted tt $temp]
    list [expr {$worst <= 0.01}] [format "ngspice %s; mean %.4f nA, worst %.3f percent; solver %.4f nA at 0 V and %.4f nA at the threshold" \
        [join $shown ", "] [expr {$mean * 1e9}] [expr {100 * $worst}] [expr {[dict get $figures $path ramp_start] * 1e9}] \
        [expr {[dict get $figures $path ramp_end] * 1e9}]]
}

test delay-ngspice-flat-p {PTAT ramp current from 0 V to the highest threshold within 1 percent of its mean} -body {
    flat p
} -match glob -result {1 *}

test delay-ngspice-flat-c {CTAT ramp current from 0 V to the highest threshold within 1 percent of its mean} -body {
    flat c
} -match glob -result {1 *}

# The swaps' charge at half the threshold: the ramp's mean with sw running
# less its mean with sw held low, against the tool's swap_current. A pair
# whose drains sit 20 mV apart when it swaps moves the ramp by
# 2 C_drain 20 mV f, C_drain the device's drain and its two switches'
# from the gate table: 6.4 pA for a 5/8 um pfet with 0.42/0.5 um switches
# at 78 kHz. The resolution is half the smallest such fault of the path's
# pairs, and sw held low and held high, which are the same circuit
# mirrored, must agree within it too.
proc pair_fault {path} {
    global full sizes spec
    set devices [dict get $sizes tsense_delay_$path]
    set names [converter::switched_names $path]
    set pairs [list [dict get $names [expr {$path eq "p" ? "diode" : "pass"}]] [list swap1 swap3]]
    if {$path eq "c"} {
        lappend pairs [dict get $names bias] [list swap5 swap7]
    }
    set frequency [expr {1.0 / [lindex [switched::timing $spec] 1]}]
    set least ""
    foreach {device switches} $pairs {
        set capacitance 0.0
        foreach name [concat $device [lmap role $switches {dict get $names $role}]] {
            lassign [dict get $devices $name] type w l
            set capacitance [expr {$capacitance + [solve::effective [dict get $devices $name]] * \
                [delay::terminal_capacitance $full tt $type $l cdd_ff]}]
        }
        set fault [expr {2 * $capacitance * 0.020 * $frequency}]
        set least [expr {$least eq "" ? $fault : min($least, $fault)}]
    }
    return $least
}

proc swapped {path} {
    global swap_times temp
    set means {}
    foreach name {running low high} {
        dict set means $name [switched::metered [output swap_$name] $path $swap_times 0 1]
    }
    set moved [expr {[dict get $means running] - [dict get $means low]}]
    set mirrored [expr {[dict get $means low] - [dict get $means high]}]
    set expected [dict get [predicted tt $temp] $path swap_current]
    set resolution [expr {0.5 * [pair_fault $path]}]
    list [expr {abs($moved - $expected) <= $resolution && abs($mirrored) <= $resolution}] \
        [format "solver %.3f pA ngspice %.3f pA (running %.5f nA, held low %.5f nA), held low less held high %.3f pA, resolution %.2f pA" \
            [expr {$expected * 1e12}] [expr {$moved * 1e12}] [expr {[dict get $means running] * 1e9}] \
            [expr {[dict get $means low] * 1e9}] [expr {$mirrored * 1e12}] [expr {$resolution * 1e12}]]
}

test delay-ngspice-swap-p {PTAT swap charge at half the threshold within the resolution of the tool's} -body {
    swapped p
} -match glob -result {1 *}

test delay-ngspice-swap-c {CTAT swap charge at half the threshold within the resolution of the tool's} -body {
    swapped c
} -match glob -result {1 *}

# The step into node A is answered by MD7. The overshoot must stay under
# what a pair of poles with the predicted phase margin gives, and the
# tool's own step response is printed beside it.
proc implied_overshoot {margin} {
    set low 0.01
    set high 0.99
    for {set step 0} {$step < 60} {incr step} {
        set zeta [expr {0.5 * ($low + $high)}]
        set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
        if {atan(2 * $zeta / $root) * 180 / acos(-1) < $margin} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    return [expr {exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}]
}

test delay-ngspice-step-1 {the flipped follower's overshoot within what its predicted phase margin implies} -body {
    set output [output step]
    lassign [lmap name {before after least} {switched::value $output $name}] before after least
    if {$after >= $before} {
        error "MD7's current did not fall after the step: [format %.4g $before] to [format %.4g $after] A"
    }
    set overshoot [expr {($after - $least) / ($before - $after)}]
    set figures [predicted tt $temp]
    set loop [dict get [switched::phase_loop $full tt $temp $figures] loop]
    set margin [dict get $figures c margin]
    set bound [implied_overshoot $margin]
    list [expr {$overshoot <= $bound}] [format "ngspice %.2f percent, %.2f percent for %.1f degrees, solver's step response %.2f percent in phase 1 (%.2f reported)" \
        [expr {100 * $overshoot}] [expr {100 * $bound}] $margin [expr {100 * [converter::overshoot $loop]}] \
        [expr {100 * [dict get $figures c overshoot]}]]
} -match glob -result {1 *}

# The loop broken at x in held phase 1: ngspice's margin must meet the
# spec's, and the tool's must lie within 3 degrees of it
proc broken {} {
    global folder
    output loop
    switched::margin $folder loop
}

test delay-ngspice-margin-1 {the flipped follower's phase margin in ngspice at or over the spec's} -body {
    lassign [broken] margin crossing
    list [expr {$margin >= [dict get $spec delay phase_margin_deg]}] \
        [format "ngspice %.1f degrees at %.1f kHz, limit %g" $margin [expr {$crossing / 1e3}] [dict get $spec delay phase_margin_deg]]
} -match glob -result {1 *}

test delay-ngspice-margin-2 {the tool's phase margin in held phase 1 within 3 degrees of ngspice's} -body {
    lassign [broken] margin crossing
    lassign [converter::loop [dict get [switched::phase_loop $full tt $temp [predicted tt $temp]] loop]] tool tool_crossing
    list [expr {abs($tool - $margin) <= 3.0}] \
        [format "solver %.1f degrees at %.1f kHz, ngspice %.1f degrees at %.1f kHz" $tool \
            [expr {$tool_crossing / (2 * acos(-1)) / 1e3}] $margin [expr {$crossing / 1e3}]]
} -match glob -result {1 *}

# the start-up against the model's PTAT chain on the same sizes
test delay-ngspice-startup-1 {the PTAT chain's start-up sum bounds the simulated settling from above, within a factor of 2} -body {
    set settled [switched::value [output startup] latest]
    set figures [predicted tt $temp]
    set paths [dict create p [dict get $figures p] c [dict get $figures c]]
    set sums [lindex [delay::startup $spec $sizes $full tt $temp $vdd [dict get $figures point] $paths] 1]
    set sum [lindex [lsearch -index 1 -inline $sums ptat] 0]
    list [expr {$sum >= $settled && $sum <= 2 * $settled}] \
        [format "sum %.1f us, ngspice %.1f us" [expr {$sum * 1e6}] [expr {$settled * 1e6}]]
} -match glob -result {1 *}

# The composed corners read as the library's own sections: the fets as
# the section of their process, the resistor and MIM as the section of
# their res and cap levels. The same model cards agree within a part in a
# million (the resistor reads a few parts in 1e8 apart), and a parameter
# file of the wrong level moves a figure by percent.
test delay-ngspice-models-1 {corners of other res and cap levels: fets, resistor and MIM as the library's sections} -body {
    if {![llength $composed]} {
        error "the spec has no corner of other res or cap levels to compose"
    }
    set good 1
    set shown {}
    foreach corner $composed {
        foreach {reference names} {fets {nfet pfet} rescap {resistor mim}} {
            foreach name $names {
                set value [switched::value [output models_$corner] $name]
                set expected [switched::value [output ${reference}_$corner] $name]
                set off [expr {abs($value - $expected) / abs($expected)}]
                if {$off > 1e-6} {
                    set good 0
                }
                lappend shown [format "%s %s %.6g against %.6g" $corner $name $value $expected]
            }
        }
    }
    list $good [join $shown ", "]
} -match glob -result {1 *}

test delay-ngspice-models-2 {a corner whose res and cap levels have no rescap file fails with the corner named} -body {
    set edited [dict replace $spec corners [dict create hc {process ss res nominal cap high}]]
    failure {switched::models $edited hc}
} -match glob -result {corner hc: res nominal with cap high has no rescap file *}

cleanupTests
