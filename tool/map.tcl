# multat map: the delay path's feasibility over a sweep of design points

package require Tcl 8.6
package provide multat::map 0.1

namespace eval map {
    # CPU time of one conversion at k = 32 and a largest step of one clock,
    # per microsecond of the later edge (make conversion-time, doc/solver.md)
    variable cpu_per_us 0.0221
    variable cpu_division 32

    # the transfer bench's conversions (3 corners and 40 samples at five
    # temperatures) on two cores
    variable conversions 215
    variable cores 2

    # limit of the sensor's area (um2); drawn cells whose density sets the
    # other cells' areas
    variable area_limit 60000
    variable drawn {tsense_bias tsense_ptat}
    variable sensor_cells {tsense_bias tsense_ptat tsense_ctat tsense_delay_p tsense_delay_c}

    # Tx band of each point: its corners' Tx widened to this step (C)
    variable band_step 0.1
}

proc map::fail {message} {
    return -code error -errorcode {MULTAT MAP} $message
}

# Points

# spec text of a dict, one key per line at the top
proc map::spec_text {spec} {
    set lines {}
    dict for {key value} $spec {
        lappend lines [list $key $value]
    }
    return "[join $lines \n]\n"
}

# {name edits} of every point: the base, each sweep value that differs
# from it, and the comparison converter
proc map::points {spec} {
    if {![dict exists $spec map]} {
        fail "the spec has no map block (key 'map')"
    }
    set block [dict get $spec map]
    foreach key {base sweep} {
        if {![dict exists $block $key]} {
            fail "key 'map $key': missing"
        }
    }
    set base [dict get $block base]
    if {[llength $base] % 2} {
        fail "key 'map base': not pairs of a key path and a value"
    }
    set points [list [list base $base]]
    set sweep [dict get $block sweep]
    if {[llength $sweep] % 2} {
        fail "key 'map sweep': not pairs of a key path and values"
    }
    foreach {path values} $sweep {
        if {![dict exists $spec {*}$path]} {
            fail "key 'map sweep': the spec has no key '$path'"
        }
        set current [dict get [apply_edits $spec $base] {*}$path]
        foreach value $values {
            if {$value eq $current} {
                continue
            }
            lappend points [list "[lindex $path end] [join $value]" [concat $base [list $path $value]]]
        }
    }
    lappend points [list "converter xhigh_po" [concat $base {{delay converter} xhigh_po}]]
    return $points
}

proc map::apply_edits {spec edits} {
    foreach {path value} $edits {
        if {![dict exists $spec {*}$path]} {
            fail "the spec has no key '$path' to set"
        }
        dict set spec {*}$path $value
    }
    return $spec
}

# Evaluation of one point, in its own process

# Every figure and failed invariant of a spec, the Tx band set from its own
# corners. Failures are collected, not stopped on.
proc map::evaluate {spec folder} {
    variable band_step
    set start [clock milliseconds]
    set started [clock clicks -milliseconds]
    solve::voltages $spec
    set result [dict create failures {} figures {}]
    try {
        lassign [size::design $spec $folder] sizes notes
        size::check_geometry $sizes
        set predictions [size::predict $spec $sizes $folder]
        size::check_points $spec $predictions
        lassign [delay::design $spec $folder $sizes] sizes
        size::check_geometry $sizes
        set results [delay::predict $spec $sizes $folder $predictions]
    } trap {MULTAT} {message} {
        dict lappend result failures "stop: $message"
        return $result
    }

    # the band the corners span, so that the code range sets it
    set txs {}
    dict for {corner sets} $results {
        set tx [dict get $sets extracted tx]
        if {$tx eq ""} {
            dict lappend result failures "Tx: the window keeps one sign at $corner"
            return $result
        }
        lappend txs $tx
    }
    set band [list [expr {floor([::tcl::mathfunc::min {*}$txs] / $band_step) * $band_step}] \
        [expr {ceil([::tcl::mathfunc::max {*}$txs] / $band_step) * $band_step}]]
    dict set spec delay tx_band_c $band
    dict set result band $band
    lassign [delay::split_listed $spec $results] stopping delay_listed
    dict set result failures $stopping

    set corners {}
    dict for {corner sets} $results {
        foreach set {extracted card} {
            set item [dict get $sets $set]
            dict set corners $corner $set [dict create tx [dict get $item tx] \
                gain [lindex [dict get $item gain] 0] residual [lindex [dict get $item residual_two] 0] \
                late [lindex [dict get $item late] 0] current [lindex [dict get $item current] 0] \
                startup [lindex [dict get $item startup] 0] codes [dict get $item codes] \
                margin [least_margin $item]]
        }
    }
    dict set result corners $corners
    dict set result areas [areas $sizes]
    dict set result sizes $sizes

    if {[dict get $spec delay converter] eq "switched"} {
        try {
            set figures [mismatch::predict $spec $sizes $folder $results]
            lassign [mismatch::split_listed $spec [mismatch::check $spec $results $figures]] stopping listed
            dict lappend result failures {*}$stopping
            dict set result listed [concat $delay_listed $listed]
            set sigma [dict get $figures total tx]
            set codes [mismatch::codes $spec $results $sigma]
            dict set result mismatch [dict create tx_3sigma [expr {3 * $sigma}] \
                runs [dict get $figures runs runs] sample [dict get $figures runs sample] \
                residual [mismatch::residual $spec $results $figures] codes $codes \
                groups [dict map {group item} [dict get $figures groups] {expr {3 * [dict get $item tx]}}] \
                vptat [dict get $figures total vptat] vctat [dict get $figures total vctat]]
        } trap {MULTAT} {message} {
            dict lappend result failures "stop: $message"
        }
    }
    dict set result cpu_s [expr {([clock clicks -milliseconds] - $started) / 1000.0}]
    return $result
}

# least phase margin of the flipped follower over the rows, "" without one
proc map::least_margin {item} {
    set least ""
    foreach temp [dict get $item temps] {
        set at [delay::point $item $temp]
        if {[dict exists $at c margin]} {
            set value [dict get $at c margin]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# Device area of each cell (um2): MOS gates and MIM plates by unit,
# xhigh_po by its drawn serpentine
proc map::areas {sizes} {
    set result {}
    dict for {cell devices} $sizes {
        set mos 0.0
        set mim 0.0
        dict for {name size} $devices {
            lassign $size type w l units
            switch -- $type {
                nfet - pfet - nvt {set mos [expr {$mos + $w * $l * $units}]}
                mim {set mim [expr {$mim + $w * $l * $units}]}
                xhigh_po {set mos [expr {$mos + $w * ($l * $units + ($units - 1) * $solve::bend_um)}]}
                default {fail "$cell $name: unknown device type '$type' for its area"}
            }
        }
        dict set result $cell [list $mos $mim]
    }
    return $result
}

# Choice

# The point to take: every invariant met, then the fewest bad runs, the
# least residual with mismatch, the least current and the name, so that
# the order of the candidates does not matter
proc map::choose {points} {
    set met {}
    foreach point $points {
        lassign $point name result
        if {![llength [dict get $result failures]] && [dict exists $result mismatch]} {
            lappend met [list [dict get $result mismatch runs] \
                [lindex [dict get $result mismatch residual] 0] \
                [worst_current $result] $name $point]
        }
    }
    if {![llength $met]} {
        return ""
    }
    set ordered [lsort -index 3 $met]
    set ordered [lsort -real -index 2 $ordered]
    set ordered [lsort -real -index 1 $ordered]
    set ordered [lsort -real -index 0 $ordered]
    return [lindex $ordered 0 4]
}

proc map::worst_current {result} {
    set worst 0.0
    dict for {corner sets} [dict get $result corners] {
        set worst [expr {max($worst, [dict get $sets extracted current])}]
    }
    return $worst
}

# kind of a failed invariant: the words before its colon
proc map::kind {failure} {
    set head [string range $failure 0 [expr {[string first : $failure] - 1}]]
    if {$head eq "mismatch"} {
        if {[string match "*runs of*" $failure]} {
            return "bad runs"
        }
        return "residual with mismatch"
    }
    return $head
}

# Run

# Every point in its own process, at most jobs at once
proc map::run_points {points spec root tables work jobs} {
    variable running 0
    variable ended {}
    set queue {}
    set index 0
    foreach point $points {
        lassign $point name edits
        set folder [file join $work [format %02d $index]]
        file delete -force $folder
        file mkdir $folder
        set path [file join $folder spec.tcl]
        set channel [open $path w]
        puts -nonewline $channel [spec_text [apply_edits $spec $edits]]
        close $channel
        lappend queue [list $index $name $folder]
        incr index
    }

    set results {}
    set total [llength $queue]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue job]
            lassign $job index name folder
            set command [list [info nameofexecutable] [file join $root bin multat] map -tables $tables \
                -evaluate [file join $folder result.tcl] [file join $folder spec.tcl]]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set log [open [file join $folder map.log] w]
            fileevent $channel readable [list [namespace current]::collect $channel $log $index]
            incr running
        }
        vwait [namespace current]::ended
        foreach {index status} $ended {
            lassign [lindex $points $index] name
            set folder [file join $work [format %02d $index]]
            set path [file join $folder result.tcl]
            if {$status != 0 || ![file exists $path]} {
                fail "map point $index ($name) did not finish; see [file join $folder map.log]"
            }
            set channel [open $path]
            lappend results [list $name [::read $channel]]
            close $channel
            puts "map: [llength $results] of $total points ($name)"
        }
        set ended {}
    }
    return [lsort -command [list [namespace current]::by_order $points] $results]
}

proc map::by_order {points a b} {
    set names [lmap point $points {lindex $point 0}]
    return [expr {[lsearch -exact $names [lindex $a 0]] - [lsearch -exact $names [lindex $b 0]]}]
}

proc map::collect {channel log index} {
    variable running
    variable ended
    puts -nonewline $log [::read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
        puts $log $message
    }
    close $log
    incr running -1
    lappend ended $index $status
}

# Device area over bounding box of each drawn cell
proc map::densities {root sizes} {
    variable drawn
    global env
    if {![info exists env(PYTHON_EXE)]} {
        fail "PYTHON_EXE is not set, so the drawn cells' bounding boxes cannot be read"
    }
    set areas [areas $sizes]
    set result {}
    foreach cell $drawn {
        set gds [file join $root build gds $cell.gds]
        if {![file exists $gds]} {
            fail "no layout $gds to take the drawn density from; run make layout"
        }
        set script "import klayout.db as db\nl = db.Layout()\nl.read('$gds')\nprint(l.top_cell().dbbox().area())"
        set box [string trim [exec $env(PYTHON_EXE) -c $script]]
        if {![string is double -strict $box] || $box <= 0} {
            fail "$gds: bounding box '$box' is not a positive area"
        }
        lassign [dict get $areas $cell] mos mim
        dict set result $cell [list [expr {$mos / $box}] $box]
    }
    return $result
}

# doc/feasibility.md

proc map::row {cells} {
    return "| [join $cells { | }] |"
}

proc map::header {cells} {
    return [join [list [row $cells] [row [lmap cell $cells {string repeat - 3}]]] \n]
}

proc map::extreme {result corner_field pick} {
    set values {}
    dict for {corner sets} [dict get $result corners] {
        set value [dict get $sets extracted $corner_field]
        if {$value ne ""} {
            lappend values [expr {$corner_field eq "residual" ? abs($value) : $value}]
        }
    }
    return [::tcl::mathfunc::$pick {*}$values]
}

proc map::failure_kinds {result} {
    set kinds {}
    foreach failure [dict get $result failures] {
        set kind [kind $failure]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    return $kinds
}

# listed misses of a point, as kinds
proc map::listed_kinds {result} {
    if {![dict exists $result listed]} {
        return {}
    }
    return [lsort -unique [lmap failure [dict get $result listed] {kind $failure}]]
}

proc map::cell_area {mos mim density} {
    return [list [expr {$mos / $density + $mim}] [expr {max($mos / $density, $mim)}]]
}

proc map::document {spec command revision results densities} {
    variable area_limit
    variable sensor_cells
    variable cpu_per_us
    variable cpu_division
    variable conversions
    variable cores
    set lines [list "Generated by `$command` at $revision; do not edit, change the map block of the spec and run it again." ""]
    lappend lines "# Feasibility map of the delay path" ""
    lappend lines "Each point is the base point of the spec's map block with one knob moved, sized by the whole solver (core, delay path and mismatch) on the extracted tables. Its Tx band is the span of its corners' Tx, so the code range with mismatch decides whether the band fits. A point stands when every invariant of doc/solver.md and the mismatch holds." ""

    lappend lines "## Sweep" ""
    lappend lines [header {Point "Tx band (C)" "least gain (codes/K)" "residual (C)" "3 sigma of Tx (K)" "bad runs (%)" "residual with mismatch (C)" "codes at the ends, 3 sigma" "current (nA)" "start-up (us)" "failed invariants"}]
    set counts {}
    set met {}
    foreach item $results {
        lassign $item name result
        set kinds [failure_kinds $result]
        foreach kind [concat $kinds [listed_kinds $result]] {
            dict incr counts $kind
        }
        if {![dict exists $result corners]} {
            lappend lines [row [list $name - - - - - - - - - [join $kinds {, }]]]
            continue
        }
        if {![llength $kinds]} {
            lappend met $name
        }
        set cells [list $name [join [lmap edge [dict get $result band] {format %.1f $edge}] " to "] \
            [format %.2f [extreme $result gain min]] [format %.3f [extreme $result residual max]]]
        if {[dict exists $result mismatch]} {
            set mismatch [dict get $result mismatch]
            set cold {}
            set hot {}
            dict for {corner pair} [dict get $mismatch codes] {
                lassign $pair high low
                if {$high ne ""} {lappend cold $high}
                if {$low ne ""} {lappend hot $low}
            }
            set ends [expr {[llength $cold] && [llength $hot] ? "[::tcl::mathfunc::max {*}$cold], [::tcl::mathfunc::min {*}$hot]" : "out of the table"}]
            lappend cells [format %.2f [dict get $mismatch tx_3sigma]] [format %.3g [expr {[dict get $mismatch runs] * 100}]] \
                [format %.3f [lindex [dict get $mismatch residual] 0]] $ends
        } else {
            lappend cells - - - -
        }
        lappend cells [format %.1f [expr {[extreme $result current max] * 1e9}]] \
            [format %.1f [expr {[extreme $result startup max] * 1e6}]] \
            [expr {[llength $kinds] || [llength [listed_kinds $result]] ? [join [concat $kinds [lmap kind [listed_kinds $result] {format "%s (listed miss)" $kind}]] {, }] : "none"}]
        lappend lines [row $cells]
    }
    lappend lines "" "The codes are the greatest at -10 C with Tx at the band's top plus 3 sigma and the least at 20 C with Tx at its bottom less 3 sigma, over the corners (limits [join [dict get $spec delay mismatch code_range] { and }]). Bad runs are runs of [dict get $spec delay mismatch samples] samples at tt that hold a closed or overflowing window (limit [dict get $spec delay mismatch bad_pct] percent). The residual with mismatch is the two-point residual at tt plus its 3 sigma plus 2 LSB (limit [dict get $spec delay mismatch residual_c] C)." ""

    lappend lines "## Binding invariants" ""
    lappend lines [header {"Invariant" "points where it fails"}]
    foreach {kind count} [lsort -stride 2 -index 1 -integer -decreasing $counts] {
        lappend lines [row [list $kind "$count of [llength $results]"]]
    }
    lappend lines "" [expr {[llength $met] ? "Every invariant but the listed misses holds at: [join $met {, }]." : "No point of the sweep holds every invariant but the listed misses."}] ""

    set chosen [choose $results]
    lappend lines "## Chosen point" ""
    if {$chosen eq ""} {
        lappend lines "None: no point holds every invariant." ""
        return [join $lines \n]\n
    }
    lassign $chosen name result
    lappend lines "The chosen point is '$name': every invariant holds but the spec's listed misses ([expr {[llength [listed_kinds $result]] ? [join [listed_kinds $result] {, }] : "none"}]), and of those points it has the fewest bad runs, then the least residual with mismatch, then the least current." ""
    foreach line [expr {[dict exists $result listed] ? [dict get $result listed] : {}}] {
        lappend lines "- listed miss: $line"
    }
    if {[dict exists $result listed] && [llength [dict get $result listed]]} {
        lappend lines ""
    }
    lappend lines [header [list Corner "Tx (C)" "least gain (codes/K, limit [dict get $spec delay gain_codes_k])" \
        "residual (C, limit [dict get $spec delay curvature_c])" "late edge (us)" \
        "current (nA, limit [dict get $spec current_budget_na])" "start-up (us, limit [dict get $spec delay startup_us])" \
        "phase margin (deg, limit [dict get $spec delay phase_margin_deg])" "codes -10 to 20 C"]]
    dict for {corner sets} [dict get $result corners] {
        set item [dict get $sets extracted]
        lappend lines [row [list $corner [format %.2f [dict get $item tx]] [format %.2f [dict get $item gain]] \
            [format %.3f [dict get $item residual]] [format %.1f [expr {[dict get $item late] * 1e6}]] \
            [format %.1f [expr {[dict get $item current] * 1e9}]] [format %.1f [expr {[dict get $item startup] * 1e6}]] \
            [expr {[dict get $item margin] eq "" ? "-" : [format %.1f [dict get $item margin]]}] [join [dict get $item codes]]]]
    }
    set mismatch [dict get $result mismatch]
    lassign [dict get $mismatch residual] total nominal spread quantisation
    lappend lines "" "Tx band [join [lmap edge [dict get $result band] {format %.1f $edge}] { to }] C. Over mismatch at tt the 3 sigma of Tx is [format %.2f [dict get $mismatch tx_3sigma]] K, a sample holds a closed or overflowing window with [format %.3g [expr {[dict get $mismatch sample] * 100}]] percent probability and a run of [dict get $spec delay mismatch samples] samples holds one with [format %.3g [expr {[dict get $mismatch runs] * 100}]] percent. The residual with mismatch is [format %.3f $nominal] C plus [format %.3f $spread] C of 3 sigma plus [format %.3f $quantisation] C of 2 LSB, [format %.3f $total] C. The predicted sigma of VPTAT and VCTAT at tt and 5 C is [format %.2f [expr {[dict get $mismatch vptat] * 1e3}]] and [format %.2f [expr {[dict get $mismatch vctat] * 1e3}]] mV." ""
    lappend lines [header {Group "3 sigma of Tx (K)"}]
    dict for {group value} [dict get $mismatch groups] {
        lappend lines [row [list $group [format %.2f $value]]]
    }
    lappend lines ""

    lappend lines "## Area" ""
    lappend lines "The drawn cells set the density, device area over bounding box. A MIM capacitor is placed beside the devices or over them, which bounds each cell's area from above and below." ""
    lappend lines [header {Cell "MOS and resistor area (um2)" "MIM area (um2)" "density" "area, MIM beside (um2)" "area, MIM over the devices (um2)"}]
    set density_sum 0.0
    dict for {cell figures} $densities {
        set density_sum [expr {$density_sum + [lindex $figures 0]}]
    }
    set density [expr {$density_sum / [dict size $densities]}]
    set beside 0.0
    set over 0.0
    set areas [dict get $result areas]
    foreach cell $sensor_cells {
        lassign [dict get $areas $cell] mos mim
        set cell_density [expr {[dict exists $densities $cell] ? [lindex [dict get $densities $cell] 0] : $density}]
        lassign [cell_area $mos $mim $cell_density] high low
        set beside [expr {$beside + $high}]
        set over [expr {$over + $low}]
        lappend lines [row [list $cell [format %.0f $mos] [format %.0f $mim] [format %.3f $cell_density] [format %.0f $high] [format %.0f $low]]]
    }
    lappend lines [row [list "sensor" - - - [format %.0f $beside] [format %.0f $over]]]
    lappend lines "" "The limit is $area_limit um2. Cells not drawn yet take the mean density of the drawn ones ([format %.3f $density]). tsense_2t is a proof block outside the sensor." ""

    lappend lines "## CPU time per conversion" ""
    set division [dict get [apply_edits $spec [lindex [lsearch -inline -index 0 [points $spec] $name] 1]] delay switched clock_division]
    set late 0.0
    dict for {corner sets} [dict get $result corners] {
        set late [expr {max($late, [dict get $sets extracted late])}]
    }
    set conversion [expr {$cpu_per_us * $cpu_division / $division * $late * 1e6}]
    lappend lines "Each phase edge forces the simulator down to nanosecond steps, so a conversion's CPU time follows its converter periods. From the measured [format %.4f $cpu_per_us] CPU s per microsecond at k = $cpu_division (make conversion-time, doc/solver.md), a conversion of the chosen point (k = $division, late edge [format %.1f [expr {$late * 1e6}]] us) takes about [format %.1f $conversion] CPU s, and the transfer bench's $conversions conversions about [format %.1f [expr {$conversion * $conversions / $cores / 60.0}]] minutes on $cores cores." ""

    set comparison [lsearch -inline -index 0 $results "converter xhigh_po"]
    lappend lines "## The xhigh_po converter" ""
    if {$comparison ne "" && [dict exists [lindex $comparison 1] corners]} {
        lassign $comparison - other
        lappend lines [header {Corner "Tx (C)" "least gain (codes/K)" "residual, extracted resistors (C)" "residual, the card's tc1 and tc2 (C)"}]
        dict for {corner sets} [dict get $other corners] {
            lappend lines [row [list $corner [format %.2f [dict get $sets extracted tx]] [format %.2f [dict get $sets extracted gain]] \
                [format %.3f [dict get $sets extracted residual]] [format %.3f [dict get $sets card residual]]]]
        }
        lappend lines "" "Failed invariants: [join [failure_kinds $other] {, }]." ""
    } else {
        lappend lines "The comparison point stopped: [join [dict get [lindex $comparison 1] failures] {; }]" ""
    }
    return [join $lines \n]\n
}
