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
    variable shared {VDD vdd VSS 0 vbn vbn g2 g2 h3 h3 c2 c2 phi1 phi1 phi2 phi2 st st outp outp outc outc}

    # the switches and the inverters that drive them
    variable switch_roles {pass_switch ground_switch precharge st_high st_low
        phase_high phase_low hold hold_high hold_low}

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

# .ic of the converter nodes from the prediction: node A of each path as
# it stands before phase 1, the mirror line d and the gate line x
proc switched::initial {predicted} {
    set p [dict get $predicted p]
    set c [dict get $predicted c]
    return [format ".ic v(a_p)=%.6g v(d_p)=%.6g v(s_p)=0 v(a_c)=%.6g v(x_c)=%.6g v(z_c)=%.6g v(s_c)=0" \
        [dict get $p high] [dict get $p drain] [dict get $c high] [dict get $c line] [dict get $c line]]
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

# Whole deck: title, circuit lines, then the control lines after the
# transient
proc switched::deck {spec title temp lines stop control} {
    variable step_clocks
    lassign [timing $spec] clock
    return [join [concat [list "* generated by tests/tool/switched.tcl: $title" ".lib [ngspice::library] tt"] $lines [list \
        ".control" "set num_threads=1" "set rndseed=1" "option temp=$temp" "option method=gear" \
        [format "tran %.6g %.6g 0 %.6g" [expr {$step_clocks * $clock}] $stop [expr {$step_clocks * $clock}]]] \
        $control [list ".endc" ".end"]] \n]\n
}

# One ngspice run in its own folder. An exit status other than 0 or a
# transient that stopped early raises.
proc switched::run {folder name text} {
    set place [file join $folder $name]
    ngspice::prepare $place $text
    set here [pwd]
    cd $place
    try {
        set output [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    set channel [open [file join $place output.log] w]
    puts -nonewline $channel $output
    close $channel
    if {[regexp -line {^.*(timestep too small|simulation interrupted|could not be simulated).*$} $output line]} {
        error "ngspice $name: $line"
    }
    return $output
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

# The conversion deck: the core, both delay cells with their meters, the
# phases, st high with the ramps held at hold until release (a hold of ""
# leaves them free), the precharge and the conversion from start. stop
# ends the transient; control lines follow it.
proc switched::conversion {spec sizes predicted temp vdd hold release start stop control} {
    lassign [meters $sizes] nets meter_lines
    set lines [concat [core $sizes] [cell $sizes p {} [dict get $nets p]] [cell $sizes c {} [dict get $nets c]] \
        [dict get $meter_lines p] [dict get $meter_lines c] [phases $spec $vdd] [list [st $vdd $release $start] "vdd vdd 0 $vdd"]]
    if {$hold ne ""} {
        lappend lines {*}[holds $hold $release]
    }
    lappend lines [initial $predicted]
    return [deck $spec "switched converters: one conversion at tt" $temp $lines $stop $control]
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

# The CTAT path with its phases held in phase 1, a resistor for the mean
# draw and the ramp held at the buffer's threshold, the core beside it, and
# a current step into node A at time
proc switched::step {spec sizes folder predicted temp vdd current time stop control} {
    variable edge
    set c [dict get $predicted c]
    set frequency [dict get $c frequency]
    set effective [dict get [phase_loop $folder tt $temp $predicted] effective]
    lassign [meters $sizes] nets meter_lines
    set lines [concat [core $sizes] [cell $sizes c {} [dict get $nets c]] [dict get $meter_lines c] \
        [phases $spec $vdd {1 0}] [list "vst st 0 $vdd" "vdd vdd 0 $vdd" \
        [format "vramp_c ramp_c 0 %.6g" [dict get $c threshold]] \
        [format "rdraw a_c 0 %.6g" [expr {1.0 / ($frequency * $effective)}]] \
        [format "istep 0 a_c pwl(0 0 %.6g 0 %.6g %.6g)" $time [expr {$time + $edge}] $current] \
        [format ".ic v(a_c)=%.6g v(x_c)=%.6g v(z_c)=%.6g v(s_c)=%.6g" [dict get $c node] \
            [dict get $c line] [dict get $c line] [dict get $c node]]]]
    return [deck $spec "switched converters: step of the flipped follower at tt" $temp $lines $stop $control]
}

# The same held phase 1 with the loop broken at the gate line: MD7 and MD8
# take their gates from xg, which follows x at DC through a large inductor
# and carries the AC drive, while copies of MD7 and MD8 with their drains
# on sources at the same voltages load x as the real gates do. The loop
# gain -v(x)/v(xg) goes to loop.txt as frequency, magnitude and phase.
proc switched::loop_break {spec sizes folder predicted temp vdd} {
    set c [dict get $predicted c]
    set frequency [dict get $c frequency]
    set effective [dict get [phase_loop $folder tt $temp $predicted] effective]
    set devices [dict get $sizes tsense_delay_c]
    set nets [dict create MD7 {a xg VDD VDD} MD8 {ramp xg VDD VDD}]
    set lines [concat [core $sizes] [cell $sizes c {} $nets] \
        [instances MD7D [dict get $devices MD7] {load7_c x_c vdd vdd} 0] \
        [instances MD8D [dict get $devices MD8] {load8_c x_c vdd vdd} 0] \
        [phases $spec $vdd {1 0}] [list "vst st 0 $vdd" "vdd vdd 0 $vdd" \
        [format "vramp_c ramp_c 0 %.6g" [dict get $c threshold]] \
        [format "vload7 load7_c 0 %.6g" [dict get $c node]] \
        [format "vload8 load8_c 0 %.6g" [dict get $c threshold]] \
        [format "rdraw a_c 0 %.6g" [expr {1.0 / ($frequency * $effective)}]] \
        "lbreak x_c xg_c 1e12" "cdrive xg_c drive 1" "vdrive drive 0 dc 0 ac 1"]]
    return [join [concat [list "* generated by tests/tool/switched.tcl: the flipped follower's loop broken at x, tt" \
        ".lib [ngspice::library] tt"] $lines [list ".control" "set num_threads=1" "set rndseed=1" \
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
