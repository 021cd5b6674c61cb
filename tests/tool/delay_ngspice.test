# Switched converters of the committed sizes against ngspice at tt and 5 C

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] switched.tcl]
configure {*}$argv

set full [file join $root build extract]
set spec [spec::read [file join $root spec tsense.spec]]
set sizes [dict get [size::read_sizes [file join $root spice sizes.tcl]] sizes]
set folder [scratch delay_ngspice]
set temp 5.0
set vdd 1.8

set predicted [switched::predict $spec $full $sizes tt $temp $vdd]
lassign [switched::timing $spec] clock period phase

# Both converters run from the prediction's .ic with the ramps held at the
# buffer's threshold for six converter periods, the sixth averaged. The
# ramps are then let go at a clock edge past the average, precharged for
# the spec's periods and released by st.
set held 6
set average_end [expr {$held * $period + 0.5 * ($clock - $switched::edge)}]
set release [expr {$held * $period + $clock}]
set start [expr {$release + [dict get $spec delay precharge_periods] * $clock}]
set late [expr {max([dict get $predicted p delay], [dict get $predicted c delay])}]
set running [catch {
    set control [switched::means $period $average_end held 1]
    foreach path {p c} {
        lappend control "meas tran edge_$path when v(out$path)=[expr {$vdd / 2}] rise=1 td=[format %.8g $start]"
    }
    set output [switched::run $folder conversion [switched::conversion $spec $sizes $predicted $temp $vdd \
        [dict get $predicted p threshold] $release $start [expr {$start + 1.15 * $late}] $control]]
    set simulated {}
    foreach name {a_p a_c ip i7 i9 rp rc} {
        dict set simulated $name [switched::value $output ${name}_held]
    }
    foreach path {p c} {
        dict set simulated delay_$path [expr {[switched::value $output edge_$path] - $start}]
    }
    set simulated
} simulated]

proc within {simulated expected tolerance unit scale} {
    list [expr {abs($simulated - $expected) <= $tolerance}] \
        [format "solver %.5g ngspice %.5g %s" [expr {$expected * $scale}] [expr {$simulated * $scale}] $unit]
}

proc share {simulated expected tolerance unit scale} {
    within $simulated $expected [expr {$tolerance * abs($expected)}] $unit $scale
}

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
    within [dict get $simulated a_p] [dict get $predicted p node] 0.003 mV 1e3
} -match glob -result {1 *}

test delay-ngspice-current-p {mean current of MD1 within 2 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated ip] [dict get $predicted p current] 0.02 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-node-c {mean of the CTAT node A over a converter period within 5 mV} -body {
    if {$running} {
        error $simulated
    }
    within [dict get $simulated a_c] [switched::mean_c $full tt $temp $predicted $period] 0.005 mV 1e3
} -match glob -result {1 *}

test delay-ngspice-current-c {mean current of MD7 less MD9 within 2.5 percent} -body {
    if {$running} {
        error $simulated
    }
    share [expr {[dict get $simulated i7] - [dict get $simulated i9]}] [dict get $predicted c current] 0.025 nA 1e9
} -match glob -result {1 *}

# Charge balance of each switched node: node A held by a source at the
# predicted end of phase 1, the switches and Csc running for six periods,
# the last four counted on a meter capacitor. A mean of the source's
# current would miss the 10 ns spikes of each phase edge by several
# percent at the transient's steps. The table's switch charge is 1.5 percent of
# Csc V on the CTAT path and 0.2 percent on the PTAT path, so the CTAT
# figure is held to 0.7 percent and would show a missing switch charge;
# on the PTAT path it is under the tolerance and the test holds the MIM
# and the phase timing.
proc balance {path} {
    global spec sizes predicted full folder temp vdd period
    set names [converter::switched_names $path]
    set keep [list [dict get $names pass_switch] [dict get $names ground_switch] [dict get $names switched]]
    if {[dict exists $names phase_high]} {
        lappend keep [dict get $names phase_high] [dict get $names phase_low]
    }
    set skip [lmap name [dict keys [dict get $sizes tsense_delay_$path]] {
        expr {$name in $keep ? [continue] : $name}
    }]
    set v [dict get $predicted $path sampled]
    set lines [concat [switched::cell $sizes $path $skip] [switched::phases $spec $vdd] \
        [list "vnode a_$path 0 [format %.6g $v]" "vdd vdd 0 $vdd" "fmeter 0 meter vnode 1" "cmeter meter 0 1p" "rmeter meter 0 1e15"]]
    set control {}
    foreach {name cycles} {first 2 last 6} {
        lappend control [format "meas tran %s find v(meter) at=%.8g" $name [expr {$cycles * $period}]]
    }
    set output [switched::run $folder balance_$path [switched::deck $spec "switched node of path $path at a fixed node A" \
        $temp $lines [expr {6.2 * $period}] $control]]
    set type [lindex [dict get $sizes tsense_delay_$path [dict get $names pass_switch]] 0]
    set expected [expr {[converter::charge $full tt $type $temp $v [dict get $predicted $path switched]] / $period}]
    set charge [expr {abs([switched::value $output last] - [switched::value $output first]) * 1e-12}]
    list [expr {$charge / (4 * $period)}] $expected
}

foreach path {p c} {
    set balancing($path) [catch {balance $path} balanced($path)]
}

test delay-ngspice-charge-p {PTAT switched node: f (Csc V + q) at the end of phase 1 within 0.7 percent} -body {
    if {$balancing(p)} {
        error $balanced(p)
    }
    share {*}$balanced(p) 0.007 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-charge-c {CTAT switched node: f (Csc V + q) at the end of phase 1 within 0.7 percent} -body {
    if {$balancing(c)} {
        error $balanced(c)
    }
    share {*}$balanced(c) 0.007 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-ramp-p {PTAT ramp current at the threshold within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated rp] [dict get $predicted p ramp_end] 0.03 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-ramp-c {CTAT ramp current at the threshold within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated rc] [dict get $predicted c ramp_end] 0.03 nA 1e9
} -match glob -result {1 *}

test delay-ngspice-delay-p {Cp delay from the st rise to the buffer's edge within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated delay_p] [dict get $predicted p delay] 0.03 us 1e6
} -match glob -result {1 *}

test delay-ngspice-delay-c {Cc delay from the st rise to the buffer's edge within 3 percent} -body {
    if {$running} {
        error $simulated
    }
    share [dict get $simulated delay_c] [dict get $predicted c delay] 0.03 us 1e6
} -match glob -result {1 *}

# A step of 5 percent of MD7's current into node A of the CTAT path, in
# phase 1, answered by MD7. The overshoot must stay under what a pair of
# poles with the predicted phase margin gives, and the tool's own step
# response is printed beside it.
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

set stepping [catch {
    set step [expr {0.05 * [dict get $predicted c total]}]
    set control [list "meas tran before avg i(vmd7) from=18u to=20u" \
        "meas tran after avg i(vmd7) from=55u to=60u" "meas tran least min i(vmd7) from=20u to=60u"]
    set text [switched::step $spec $sizes $full $predicted $temp $vdd $step 20e-6 60e-6 $control]
    set text [string map {"option method=gear" "option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9"} $text]
    set output [switched::run $folder step $text]
    lassign [lmap name {before after least} {switched::value $output $name}] before after least
    if {$after >= $before} {
        error "MD7's current did not fall after the step: [format %.4g $before] to [format %.4g $after] A"
    }
    expr {($after - $least) / ($before - $after)}
} overshoot]

test delay-ngspice-step-1 {the flipped follower's overshoot within what its predicted phase margin implies} -body {
    if {$stepping} {
        error $overshoot
    }
    set loop [dict get [switched::phase_loop $full tt $temp $predicted] loop]
    set margin [dict get $predicted c margin]
    set bound [implied_overshoot $margin]
    list [expr {$overshoot <= $bound}] [format "ngspice %.2f percent, %.2f percent for %.1f degrees, solver's step response %.2f percent in phase 1 (%.2f reported)" \
        [expr {100 * $overshoot}] [expr {100 * $bound}] $margin [expr {100 * [converter::overshoot $loop]}] \
        [expr {100 * [dict get $predicted c overshoot]}]]
} -match glob -result {1 *}

# The loop broken at x in held phase 1: ngspice's margin must meet the
# spec's, and the tool's must lie within 3 degrees of it
set breaking [catch {
    switched::run $folder loop [switched::loop_break $spec $sizes $full $predicted $temp $vdd]
    switched::margin $folder loop
} broken]

test delay-ngspice-margin-1 {the flipped follower's phase margin in ngspice at or over the spec's} -body {
    if {$breaking} {
        error $broken
    }
    lassign $broken margin crossing
    list [expr {$margin >= [dict get $spec delay phase_margin_deg]}] \
        [format "ngspice %.1f degrees at %.1f kHz, limit %g" $margin [expr {$crossing / 1e3}] [dict get $spec delay phase_margin_deg]]
} -match glob -result {1 *}

test delay-ngspice-margin-2 {the tool's phase margin in held phase 1 within 3 degrees of ngspice's} -body {
    if {$breaking} {
        error $broken
    }
    lassign $broken margin crossing
    lassign [converter::loop [dict get [switched::phase_loop $full tt $temp $predicted] loop]] tool tool_crossing
    list [expr {abs($tool - $margin) <= 3.0}] \
        [format "solver %.1f degrees at %.1f kHz, ngspice %.1f degrees at %.1f kHz" $tool \
            [expr {$tool_crossing / (2 * acos(-1)) / 1e3}] $margin [expr {$crossing / 1e3}]]
} -match glob -result {1 *}

# start-up of the committed current source and PTAT generator after a 10 us
# rail ramp, against the model's PTAT chain on the same sizes
set startup [catch {
    set nodes {vbn vbp xbias.vc xbias.vr xptat.g1 xptat.v1 xptat.g2 vptat}
    set lines [list "* generated by tests/tool/delay_ngspice.test: start-up of the current source and PTAT generator at tt" \
        ".lib [ngspice::library] tt" \
        [render_cell $sizes tsense_bias {VDD VSS vbp vbn}] \
        [render_cell $sizes tsense_ptat {VDD VSS vbp vbn vptat}] \
        "xbias vdd 0 vbp vbn tsense_bias" "xptat vdd 0 vbp vbn vptat tsense_ptat" \
        "vdd vdd 0 pwl(0 0 [dict get $spec delay ramp_us]u $vdd)" \
        ".control" "set num_threads=1" "set rndseed=1" "option temp=$temp" "option method=gear" \
        "tran 0.01u 120u 0 0.01u" "let last = length(time) - 1" "let latest = 0"]
    foreach node $nodes {
        lappend lines "let w = v($node)" "let outside = abs(w - w\[last\]) gt 0.01 * abs(w\[last\])" \
            "let settle = maximum(time * outside)" "if settle gt latest" "let latest = settle" "end"
    }
    lappend lines "print latest" ".endc" ".end"
    switched::value [switched::run $folder startup "[join $lines \n]\n"] latest
} settled]

test delay-ngspice-startup-1 {the PTAT chain's start-up sum bounds the simulated settling from above, within a factor of 2} -body {
    if {$startup} {
        error $settled
    }
    set paths [dict create p [dict get $predicted p] c [dict get $predicted c]]
    set sums [lindex [delay::startup $spec $sizes $full tt $temp $vdd [dict get $predicted point] $paths] 1]
    set sum [lindex [lsearch -index 1 -inline $sums ptat] 0]
    list [expr {$sum >= $settled && $sum <= 2 * $settled}] \
        [format "sum %.1f us, ngspice %.1f us" [expr {$sum * 1e6}] [expr {$settled * 1e6}]]
} -match glob -result {1 *}

cleanupTests
