# Decks of the switched converters beside the committed core

namespace eval switched {
    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
        xhigh_po sky130_fd_pr__res_xhigh_po
        mim sky130_fd_pr__cap_mim_m3_1
    }

    # nets the delay cells share with the core and the sources; every other
    # net of a cell takes the path as a suffix
    variable shared {VDD vdd VSS 0 vbp vbp vbn vbn g2 g2 h3 h3 c2 c2 vcc vcc phi1 phi1 phi2 phi2 st st sw sw outp outp outc outc}

    # the switches and the inverters that drive them
    variable switch_roles {pass_switch ground_switch precharge st_high st_low
        phase_high phase_low hold hold_high hold_low
        swap1 swap2 swap3 swap4 swap5 swap6 swap7 swap8 swap_high swap_low}

    # the library's file names of each res and cap level: the parameter
    # file's and the rescap file's
    variable level_files {nominal {nom typical} high {high high} low {low low}}

    # phase and st edges (s)
    variable edge 10e-9

    # longest transient step, in clock periods
    variable step_clocks 0.25
}

# Core predictions and both paths at one corner, temperature and supply,
# on the sizes as given (the committed ones hold the delay cells)
proc switched::predict {spec folder sizes corner temp vdd} {
    set point [size::point $sizes $folder $corner $temp $vdd]
    set result [dict create point $point]
    foreach path {p c} {
        dict set result $path [delay::path $spec [dict get $spec delay] $sizes $folder $corner $temp $vdd $point $path extracted]
    }
    return $result
}

# Model lines of a spec corner. The library's sections pair the fet
# corners with nominal resistors and capacitors only, so a corner at
# other levels takes its process's section line by line with the
# parameter and rescap files of its own res and cap levels.
proc switched::models {spec corner} {
    variable level_files
    if {![dict exists $spec corners $corner]} {
        error "the spec has no corner $corner"
    }
    set library [ngspice::library]
    set setting [dict get $spec corners $corner]
    set process [dict get $setting process]
    set res [dict get $setting res]
    set cap [dict get $setting cap]
    foreach {kind level} [list res $res cap $cap] {
        if {![dict exists $level_files $level]} {
            error "corner $corner: $kind $level is none of the library's levels [join [dict keys $level_files] {, }]"
        }
    }
    if {$res eq "nominal" && $cap eq "nominal"} {
        if {$process ni [ngspice::sections $library]} {
            error "corner $corner: the model library $library has no section $process"
        }
        return [list ".lib $library $process"]
    }

    set folder [file dirname $library]
    set channel [open $library]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.lib\\s+$process\\s*\$\\n((?:.*\\n)*?)^\\.endl\\s+$process\\s*\$" $text - body]} {
        error "corner $corner: the model library $library has no section $process"
    }
    lassign [dict get $level_files $res] res_file res_rescap
    lassign [dict get $level_files $cap] cap_file cap_rescap
    set rescap rescap/res_${res_rescap}__cap_$cap_rescap
    set swaps [list continuous/parameters_res_nom.spice continuous/parameters_res_$res_file.spice \
        continuous/parameters_cap_nom.spice continuous/parameters_cap_$cap_file.spice \
        rescap/res_typical__cap_typical.spice $rescap.spice \
        rescap/res_typical__cap_typical__lin.spice ${rescap}__lin.spice]
    set found {}
    set lines {}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.param\s} $line]} {
            lappend lines $line
            continue
        }
        if {![regexp {^\.include\s+"?([^"\s]+)"?$} $line - name]} {
            error "corner $corner: unparsed line '$line' in the library's section $process"
        }
        if {[dict exists $swaps $name]} {
            lappend found $name
            set name [dict get $swaps $name]
        }
        set path [file join $folder $name]
        if {![file readable $path]} {
            if {[string match rescap/* $name]} {
                error "corner $corner: res $res with cap $cap has no rescap file $path"
            }
            error "corner $corner: no model file $path"
        }
        lappend lines ".include $path"
    }
    foreach name [dict keys $swaps] {
        if {[llength [lsearch -all -exact $found $name]] != 1} {
            error "corner $corner: the library's section $process does not include $name once"
        }
    }
    return $lines
}

proc switched::net {net path} {
    variable shared
    if {[dict exists $shared $net]} {
        return [dict get $shared $net]
    }
    return ${net}_$path
}

# Instances of one size, n units as n instances. Switches get the drain and
# source diffusion of the extractor's switch deck.
proc switched::instances {name size nets switch} {
    variable models
    lassign $size type w l units
    set model [dict get $models $type]
    if {$type eq "xhigh_po"} {
        return [list "X$name $nets $model w=$w l=[converter::resistor_length $size]"]
    }
    set extra ""
    if {$switch} {
        set area [format %.6g [expr {$w * $extract::switch_diffusion}]]
        set perimeter [format %.6g [expr {2 * ($w + $extract::switch_diffusion)}]]
        set extra " ad=$area as=$area pd=$perimeter ps=$perimeter"
    }
    set lines {}
    for {set index 1} {$index <= $units} {incr index} {
        lappend lines "X${name}_$index $nets $model w=$w l=$l$extra"
    }
    return $lines
}

# A core cell as a subcircuit with the given ports
proc switched::subcircuit {sizes cell ports} {
    set lines [list ".subckt $cell $ports"]
    dict for {name size} [dict get $sizes $cell] {
        lappend lines {*}[instances $name $size [lindex $size 4] 0]
    }
    lappend lines ".ends"
    return $lines
}

# A delay cell laid flat. skip names devices left out; nets gives a device
# other nets, in the cell's own names.
proc switched::cell {sizes path {skip {}} {nets {}}} {
    variable switch_roles
    set names [converter::switched_names $path]
    set switches {}
    foreach role $switch_roles {
        if {[dict exists $names $role]} {
            lappend switches [dict get $names $role]
        }
    }
    set lines {}
    dict for {name size} [dict get $sizes tsense_delay_$path] {
        if {$name in $skip} {
            continue
        }
        set own [expr {[dict exists $nets $name] ? [dict get $nets $name] : [lindex $size 4]}]
        set mapped [lmap item $own {net $item $path}]
        lappend lines {*}[instances $name $size $mapped [expr {$name in $switches}]]
    }
    return $lines
}

# The committed current source, PTAT and CTAT cells, with the inner lines
# the delay cells take as ports
proc switched::core {sizes} {
    return [concat \
        [subcircuit $sizes tsense_bias {VDD VSS vbp vbn}] \
        [subcircuit $sizes tsense_ptat {VDD VSS vbp vbn vptat g2}] \
        [subcircuit $sizes tsense_ctat {VDD VSS vbp vbn vctat h3 c2}] \
        [list "xbias vdd 0 vbp vbn tsense_bias" "xptat vdd 0 vbp vbn vptat g2 tsense_ptat" \
            "xctat vdd 0 vbp vbn vctat h3 c2 tsense_ctat"]]
}

# Clock, converter period and phase length (s)
proc switched::timing {spec} {
    set clock [expr {1e-6 / [dict get $spec clock_mhz]}]
    lassign [converter::phases [dict get $spec delay switched] [expr {1.0 / $clock}]] period phase
    return [list $clock $period $phase]
}

# Phase sources: phi1 high from half a clock period into each converter
# period for the phase, phi2 as long from half a clock period past the
# middle. Times are at the middle of each edge. held gives {phi1 phi2}
# levels to hold instead of running.
proc switched::phases {spec vdd {held {}}} {
    variable edge
    if {[llength $held]} {
        lassign $held one two
        return [list "vphi1 phi1 0 [expr {$one * $vdd}]" "vphi2 phi2 0 [expr {$two * $vdd}]"]
    }
    lassign [timing $spec] clock period phase
    set lines {}
    foreach name {phi1 phi2} start [list [expr {0.5 * $clock}] [expr {0.5 * $period + 0.5 * $clock}]] {
        lappend lines [format "v%s %s 0 pulse(0 %g %.6g %.6g %.6g %.6g %.6g)" $name $name $vdd \
            [expr {$start - 0.5 * $edge}] $edge $edge [expr {$phase - $edge}] $period]
    }
    return $lines
}

# st high until release, low for the precharge, then high again at start.
# A release of 0 holds st low from the beginning.
proc switched::st {vdd release start} {
    variable edge
    if {$release > 0} {
        set points [list 0 $vdd [expr {$release - 0.5 * $edge}] $vdd [expr {$release + 0.5 * $edge}] 0]
    } else {
        set points {0 0}
    }
    lappend points [expr {$start - 0.5 * $edge}] 0 [expr {$start + 0.5 * $edge}] $vdd
    return "vst st 0 pwl([join [lmap value $points {format %.6g $value}]])"
}

# sw rises in the gap at the middle of the first converter period and
# toggles there every period, a square wave of two periods. A held level
# of 0 or 1 freezes it low or high.
proc switched::swap {spec vdd {held ""}} {
    variable edge
    if {$held ne ""} {
        return "vsw sw 0 [expr {$held * $vdd}]"
    }
    lassign [timing $spec] clock period
    return [format "vsw sw 0 pulse(0 %g %.6g %.6g %.6g %.6g %.6g)" $vdd [expr {0.5 * $period - 0.5 * $edge}] \
        $edge $edge [expr {$period - $edge}] [expr {2 * $period}]]
}

# Source of a path's ramp-side cascode with the ramp at level (V), between
# the prediction's figures at 0 V and at the threshold
proc switched::source_at {figures level} {
    set start [dict get $figures source_start]
    set end [dict get $figures source_end]
    return [expr {$start + ($end - $start) * $level / [dict get $figures threshold]}]
}

# Starting voltages of a path's converter nodes from the prediction, with
# the ramp at level: node A as it stands before phase 1, the mirror line d
# or the gate line x, the NMOS cascode line and its resistor's top k, the
# cascodes' sources and the line vcc that holds the mirror drains
proc switched::start_values {predicted path {level 0.0}} {
    set figures [dict get $predicted $path]
    if {$path eq "p"} {
        return [dict create a_p [dict get $figures high] d_p [dict get $figures drain] s_p 0 \
            e2_p [dict get $figures upper] e3_p [source_at $figures $level]]
    }
    set guard [dict get $figures guard_line]
    return [dict create a_c [dict get $figures high] x_c [dict get $figures line] z_c [dict get $figures line] s_c 0 \
        y_c [source_at $figures $level] n9_c [dict get $figures lower] n10_c [dict get $figures lower] \
        vcn_c [dict get $guard gate] k_c [dict get $guard top] \
        r_c [dict get $figures copy_of_a] vcc [dict get $figures held]]
}

# .ic line of start values
proc switched::ic {values} {
    set items {}
    dict for {node value} $values {
        lappend items [format "v(%s)=%.6g" $node $value]
    }
    return ".ic [join $items]"
}

# .ic of both paths' converter nodes, the ramps at level
proc switched::initial {predicted {level 0.0}} {
    return [ic [dict merge [start_values $predicted p $level] [start_values $predicted c $level]]]
}

# Meters in series with MD1's source, MD7's source and MD9's source
proc switched::meters {sizes} {
    set p [dict get $sizes tsense_delay_p]
    set c [dict get $sizes tsense_delay_c]
    set nets [dict create \
        p [dict create MD1 [lreplace [lindex [dict get $p MD1] 4] 2 2 meter1]] \
        c [dict create MD7 [lreplace [lindex [dict get $c MD7] 4] 2 2 meter7] \
            MD9 [lreplace [lindex [dict get $c MD9] 4] 2 2 meter9]]]
    set lines [dict create p [list "vmd1 meter1_p a_p 0"] c [list "vmd7 vdd meter7_c 0" "vmd9 meter9_c 0 0"]]
    return [list $nets $lines]
}

# Ramps held at v through ideal switches that open at release
proc switched::holds {v release} {
    variable edge
    set lines [list ".model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15" \
        [format "vholding holding 0 pwl(0 1 %.6g 1 %.6g 0)" [expr {$release - 0.5 * $edge}] [expr {$release + 0.5 * $edge}]]]
    foreach path {p c} {
        lappend lines "vramp_$path held_$path 0 [format %.6g $v]" \
            "shold_$path ramp_$path held_$path holding 0 hold"
    }
    return $lines
}

# Whole deck: title, the corner's models, circuit lines, then the control
# lines after the transient
proc switched::deck {spec corner title temp lines stop control} {
    variable step_clocks
    lassign [timing $spec] clock
    return [join [concat [list "* generated by tests/tool/switched.tcl: $title"] [models $spec $corner] $lines [list \
        ".control" "set num_threads=1" "set rndseed=1" "option temp=$temp" "option method=gear" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$step_clocks * $clock}] $stop [expr {$step_clocks * $clock}]]] \
        $control [list ".endc" ".end"]] \n]\n
}

# An exit status other than 0 or a transient that stopped early raises
proc switched::checked {name status output} {
    if {$status ne "0"} {
        error "ngspice $name exited with status $status"
    }
    if {[regexp -line {^.*(timestep too small|simulation interrupted|could not be simulated).*$} $output line]} {
        error "ngspice $name: $line"
    }
    return $output
}

# One ngspice run in its own folder
proc switched::run {folder name text} {
    set place [file join $folder $name]
    ngspice::prepare $place $text
    set here [pwd]
    cd $place
    set status 0
    try {
        set output [exec ngspice -b deck.sp 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set channel [open [file join $place output.log] w]
    puts -nonewline $channel $output
    close $channel
    return [checked $name $status $output]
}

# ngspice runs of jobs (name -> deck text), each in its own folder under
# folder, at most limit at once. Returns name -> {0 output} or {1 message},
# so that a failed run fails only the checks that read it.
proc switched::run_jobs {folder jobs limit} {
    variable results {}
    set queue {}
    dict for {name text} $jobs {
        set place [file join $folder $name]
        ngspice::prepare $place $text
        lappend queue [list $name $place]
    }
    ngspice::run_all $queue $limit [list apply {{folder name status} {
        set code [catch {switched::checked $name $status [ngspice::read_log [file join $folder $name]]} text]
        dict set switched::results $name [list $code $text]
    }} $folder]
    return $results
}

# A printed scalar; anything else raises
proc switched::value {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output - value] || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# Control lines that print the means of the converter figures over the
# converter period ending at time, with names suffixed by tag, and the
# ramps' meters if they are held
proc switched::means {period time tag {held 0}} {
    set from [format %.8g [expr {$time - $period}]]
    set to [format %.8g $time]
    set lines {}
    set vectors {a_p v(a_p) a_c v(a_c) x_c v(x_c) ip i(vmd1) i7 i(vmd7) i9 i(vmd9)}
    if {$held} {
        lappend vectors rp i(vramp_p) rc i(vramp_c)
    }
    foreach {name vector} $vectors {
        lappend lines "meas tran ${name}_$tag avg $vector from=$from to=$to"
    }
    foreach {name vector} {a_p v(a_p) a_c v(a_c) x_c v(x_c)} {
        lappend lines "meas tran ${name}_start_$tag find $vector at=$from"
    }
    return $lines
}

# The conversion deck at a corner: the core, both delay cells with their
# meters, the phases and the swap, st high with the ramps held at hold
# until release (a hold of "" leaves them free), the precharge and the
# conversion from start. stop ends the transient; control lines follow it.
proc switched::conversion {spec sizes predicted corner temp vdd hold release start stop control} {
    lassign [meters $sizes] nets meter_lines
    set lines [concat [core $sizes] [cell $sizes p {} [dict get $nets p]] [cell $sizes c {} [dict get $nets c]] \
        [dict get $meter_lines p] [dict get $meter_lines c] [phases $spec $vdd] [list [swap $spec $vdd] \
        [st $vdd $release $start] "vdd vdd 0 $vdd"]]
    set level 0.0
    if {$hold ne ""} {
        lappend lines {*}[holds $hold $release]
        set level $hold
    }
    lappend lines [initial $predicted $level]
    return [deck $spec $corner "switched converters: one conversion at $corner" $temp $lines $stop $control]
}

# The core and both delay cells laid flat
proc switched::paths {sizes} {
    return [concat [core $sizes] [cell $sizes p] [cell $sizes c]]
}

# The lines of a circuit, the core and both delay cells, with the ramps
# held by sources, st high, the phases running, sw from swap_line and the
# given .ic line. ramps gives
# each path's source value (a level or a pwl). Each ramp source's current
# charges a 1 pF meter, so that the charge between two instants holds
# every spike of the phase and swap edges. The meter's source is off at
# the operating point, where it would charge the meter to I 1e15 ohm and
# leave too few of meas's seven digits for the charge.
proc switched::held_ramps {spec circuit corner temp vdd ramps swap_line ic stop control} {
    set lines [concat $circuit [phases $spec $vdd] [list $swap_line "vst st 0 $vdd" "vdd vdd 0 $vdd"]]
    foreach path {p c} {
        lappend lines "vramp_$path ramp_$path 0 [dict get $ramps $path]" \
            "bmeter_$path 0 meter_$path i = time > 0 ? i(vramp_$path) : 0" \
            "cmeter_$path meter_$path 0 1p" "rmeter_$path meter_$path 0 1e15"
    }
    lappend lines $ic
    return [deck $spec $corner "switched converters: ramps held at $corner" $temp $lines $stop $control]
}

# Control lines that read both ramp meters at each of times. meas prints
# six digits, too few for a meter that has gathered a whole run, so the
# readings are printed again at twelve.
proc switched::reads {times} {
    set lines {"set numdgt=12"}
    set names {}
    foreach path {p c} {
        set index 0
        foreach time $times {
            lappend lines [format "meas tran read_%s_%d find v(meter_%s) at=%.8g" $path $index $path $time] \
                "let meter_${path}_$index = read_${path}_$index"
            lappend names meter_${path}_$index
            incr index
        }
    }
    lappend lines "print [join $names]"
    return $lines
}

# Mean current into a held ramp between the reads from and to (indices
# into times), from its meter (A)
proc switched::metered {output path times from to} {
    set charge [expr {([value $output meter_${path}_$to] - [value $output meter_${path}_$from]) * 1e-12}]
    return [expr {$charge / ([lindex $times $to] - [lindex $times $from])}]
}

# A staircase pwl: each level held from its time to the next one's, the
# steps edge long and centred on their times
proc switched::staircase {levels times} {
    variable edge
    set points [list 0 [lindex $levels 0]]
    foreach level [lrange $levels 1 end] time [lrange $times 1 end] previous [lrange $levels 0 end-1] {
        lappend points [expr {$time - 0.5 * $edge}] $previous [expr {$time + 0.5 * $edge}] $level
    }
    return "pwl([join [lmap value $points {format %.8g $value}]])"
}

# The flipped follower's loop as the tool draws it for phase 1: the
# switched capacitor held on node A and its mean draw as a resistor
# (effective capacitance at the converter frequency)
proc switched::phase_loop {folder corner temp predicted} {
    set c [dict get $predicted c]
    set node [dict get $c node]
    set effective [expr {[converter::charge $folder $corner pfet $temp $node [dict get $c switched]] / $node}]
    set loop [dict get $c loop]
    return [dict create effective $effective loop [dict replace $loop ca [expr {[dict get $loop ca] + $effective}]]]
}

# Node A's mean over a converter period from the tool's dip: the plateau,
# less the drop at phase 1 decaying with the phase loop's slowest pole
proc switched::mean_c {folder corner temp predicted period} {
    set c [dict get $predicted c]
    set loop [dict get [phase_loop $folder $corner $temp $predicted] loop]
    set tau [expr {1.0 / [converter::slowest_decay $loop]}]
    return [expr {[dict get $c node] - [dict get $c ripple] * $tau / $period * (1.0 - exp(-$period / $tau))}]
}

# The CTAT path with its phases held in phase 1 and sw low, a resistor for
# the mean draw and the ramp held at the buffer's threshold, the core
# beside it, and a current step into node A at time
proc switched::step {spec sizes folder predicted temp vdd current time stop control} {
    variable edge
    set c [dict get $predicted c]
    set frequency [dict get $c frequency]
    set effective [dict get [phase_loop $folder tt $temp $predicted] effective]
    set threshold [dict get $c threshold]
    lassign [meters $sizes] nets meter_lines
    set lines [concat [core $sizes] [cell $sizes c {} [dict get $nets c]] [dict get $meter_lines c] \
        [phases $spec $vdd {1 0}] [list [swap $spec $vdd 0] "vst st 0 $vdd" "vdd vdd 0 $vdd" \
        [format "vramp_c ramp_c 0 %.6g" $threshold] \
        [format "rdraw a_c 0 %.6g" [expr {1.0 / ($frequency * $effective)}]] \
        [format "istep 0 a_c pwl(0 0 %.6g 0 %.6g %.6g)" $time [expr {$time + $edge}] $current] \
        [ic [dict replace [start_values $predicted c $threshold] s_c [dict get $c node]]]]]
    return [deck $spec tt "switched converters: step of the flipped follower at tt" $temp $lines $stop $control]
}

# The same held phase 1 with the loop broken at the gate line: MD7 and MD8
# take their gates from xg, which follows x at DC through a large inductor
# and carries the AC drive, while copies of MD7 and MD8 with their drains
# on sources at the same voltages load x as the real gates do. With sw low
# MD7's drain is on node A and MD8's on y, MD13's source, which sits at the
# ramp's end of the prediction. The loop gain -v(x)/v(xg) goes to loop.txt
# as frequency, magnitude and phase.
proc switched::loop_break {spec sizes folder predicted temp vdd} {
    set c [dict get $predicted c]
    set frequency [dict get $c frequency]
    set effective [dict get [phase_loop $folder tt $temp $predicted] effective]
    set devices [dict get $sizes tsense_delay_c]
    set nets [dict create MD7 {p7 xg VDD VDD} MD8 {p8 xg VDD VDD}]
    set lines [concat [core $sizes] [cell $sizes c {} $nets] \
        [instances MD7D [dict get $devices MD7] {load7_c x_c vdd vdd} 0] \
        [instances MD8D [dict get $devices MD8] {load8_c x_c vdd vdd} 0] \
        [phases $spec $vdd {1 0}] [list [swap $spec $vdd 0] "vst st 0 $vdd" "vdd vdd 0 $vdd" \
        [format "vramp_c ramp_c 0 %.6g" [dict get $c threshold]] \
        [format "vload7 load7_c 0 %.6g" [dict get $c node]] \
        [format "vload8 load8_c 0 %.6g" [dict get $c source_end]] \
        [format "rdraw a_c 0 %.6g" [expr {1.0 / ($frequency * $effective)}]] \
        "lbreak x_c xg_c 1e12" "cdrive xg_c drive 1" "vdrive drive 0 dc 0 ac 1"]]
    return [join [concat [list "* generated by tests/tool/switched.tcl: the flipped follower's loop broken at x, tt"] \
        [models $spec tt] $lines [list ".control" "set num_threads=1" "set rndseed=1" \
        "option temp=$temp" "op" "ac dec 100 100 1e8" "let gain = -v(x_c) / v(xg_c)" \
        "let magnitude = abs(gain)" "let phase = 180 / pi * cph(gain)" "set wr_singlescale" \
        "wrdata loop.txt magnitude phase" "echo loop written" ".endc" ".end"]] \n]\n
}

# Phase margin and crossing (Hz) from loop.txt: where the magnitude first
# falls through 1, interpolated in log frequency
proc switched::margin {folder name} {
    set path [file join $folder $name loop.txt]
    if {![file exists $path]} {
        error "ngspice $name wrote no loop.txt"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]} {
            if {[lindex $words 0] eq "frequency"} {
                continue
            }
            close $channel
            error "$path: unparsed line '$line'"
        }
        lappend rows $words
    }
    close $channel
    set previous ""
    foreach row $rows {
        lassign $row frequency magnitude phase
        if {$previous ne "" && [lindex $previous 1] > 1.0 && $magnitude <= 1.0} {
            lassign $previous f0 m0 p0
            set share [expr {log([lindex $previous 1]) / (log($m0) - log($magnitude))}]
            set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            set at [expr {$p0 + $share * ($phase - $p0)}]
            return [list [expr {180.0 + $at}] $crossing]
        }
        set previous $row
    }
    error "$path: the loop gain never falls through 1"
}
