#!/usr/bin/env tclsh
# CPU time of one conversion of both switched paths in ngspice

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {spec table ngspice device_table switch extract solve converter delay size} {
    source [file join $root tool $part.tcl]
}
source [file join $root tests tool switched.tcl]

set options [dict create -spec [file join $root spec tsense.spec] \
    -sizes [file join $root spice sizes.tcl] -work [file join $root build conversion] -step 0.25]
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "usage: tclsh tests/tool/conversion_time.tcl ?-spec SPEC? ?-sizes FILE? ?-work DIR? ?-step CLOCKS?"
        exit 2
    }
    dict set options $option $value
}

set full [file join $root build extract]
set spec [spec::read [dict get $options -spec]]
set sizes [dict get [size::read_sizes [dict get $options -sizes]] sizes]
set work [dict get $options -work]
set switched::step_clocks [dict get $options -step]
if {![string is double -strict $switched::step_clocks] || $switched::step_clocks <= 0} {
    puts stderr "conversion_time: -step must be a positive number of clock periods"
    exit 2
}
file mkdir $work
set temp 5.0
set vdd 1.8

# transfer bench: corners and mismatch samples, each at the bench
# temperatures, on two cores
set conversions [expr {(3 + 40) * 5}]
set cores 2
set bench_temps {-10 -2.5 5 12.5 20}

set predicted [switched::predict $spec $full $sizes tt $temp $vdd]
lassign [switched::timing $spec] clock period phase
set precharge [expr {[dict get $spec delay precharge_periods] * $clock}]

# st stays low through the settling stretch, which holds the precharge,
# and rises on a converter period's boundary
set stretch 12
set start [expr {$stretch * $period}]
set late [expr {max([dict get $predicted p delay], [dict get $predicted c delay])}]
set before [expr {0.5 * ($clock - $switched::edge)}]
set nodes {p v(a_p) c v(a_c) x v(x_c)}

set control {}
for {set index 0} {$index < $stretch} {incr index} {
    dict for {name vector} $nodes {
        lappend control [format "meas tran %s_%d find %s at=%.8g" $name $index $vector [expr {$index * $period + $before}]]
    }
}
dict for {name vector} $nodes {
    lappend control [format "meas tran ripple_%s pp %s from=%.8g to=%.8g" $name $vector \
        [expr {$start - 2 * $period + $before}] [expr {$start - $period + $before}]]
}
foreach path {p c} {
    lappend control [format "meas tran edge_%s when v(out%s)=%g rise=1 td=%.8g" $path $path [expr {$vdd / 2}] $start] \
        [format "meas tran first_%s when v(first_%s)=%g fall=1 td=%.8g" $path $path [expr {$vdd / 2}] $start]
}

# Process CPU seconds (user and system) of one ngspice run, from the shell's
# account of its children
proc timed {folder name text} {
    set place [file join $folder $name]
    ngspice::prepare $place $text
    set here [pwd]
    cd $place
    try {
        set account [exec bash -c {ngspice -b deck.sp > output.log 2>&1; status=$?; times; exit $status}]
    } finally {
        cd $here
    }
    set children [lindex [split [string trim $account] \n] end]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} $children - um us sm ss]} {
        error "no CPU account of $name: $account"
    }
    set output [read_log $place]
    if {[regexp -line {^.*(timestep too small|simulation interrupted|could not be simulated).*$} $output line]} {
        error "ngspice $name: $line"
    }
    return [list [expr {60 * $um + $us + 60 * $sm + $ss}] $output]
}

proc read_log {place} {
    set channel [open [file join $place output.log]]
    set text [read $channel]
    close $channel
    return $text
}

# The stretch alone, then the stretch and the conversion: the difference
# is the conversion's CPU time
set stop [expr {$start + 1.15 * $late}]
lassign [timed $work stretch [switched::conversion $spec $sizes $predicted tt $temp $vdd "" 0 $start $start {}]] cpu_stretch
lassign [timed $work conversion [switched::conversion $spec $sizes $predicted tt $temp $vdd "" 0 $start $stop $control]] cpu_whole output

foreach path {p c} {
    set delay($path) [expr {[switched::value $output edge_$path] - $start}]
    set first($path) [expr {[switched::value $output first_$path] - $start}]
}
set rate [expr {($cpu_whole - $cpu_stretch) / (($stop - $start) * 1e6)}]

# settling: the first sample before phase 1 from which every later one
# stays within the ripple (and a tenth of it) of the last
dict for {name vector} $nodes {
    set ripple($name) [switched::value $output ripple_$name]
    set samples {}
    for {set index 0} {$index < $stretch} {incr index} {
        lappend samples [switched::value $output ${name}_$index]
    }
    set last [lindex $samples end]
    foreach fraction {1.0 0.1} key {ripple tenth} {
        set settled 0
        for {set index [expr {$stretch - 1}]} {$index >= 0} {incr index -1} {
            if {abs([lindex $samples $index] - $last) > $fraction * $ripple($name)} {
                set settled [expr {$index + 1}]
                break
            }
        }
        set settle($key,$name) [expr {$settled * $period}]
    }
}

# conversion length over the bench temperatures at tt, scaled by what
# ngspice gives against the prediction at 5 C
set simulated_late [expr {max($delay(p), $delay(c))}]
set lengths {}
foreach bench_temp $bench_temps {
    set point [size::point $sizes $full tt $bench_temp $vdd]
    set edges [lmap path {p c} {dict get [delay::path $spec [dict get $spec delay] $sizes $full tt $bench_temp $vdd $point $path extracted] delay}]
    lappend lengths [expr {[::tcl::mathfunc::max {*}$edges] * $simulated_late / $late}]
}
set mean_late [expr {[::tcl::mathop::+ {*}$lengths] / [llength $lengths]}]
set settle_time [expr {max($period, $settle(ripple,p), $settle(ripple,c), $settle(ripple,x))}]
set conversion [expr {max($settle_time, $precharge) + $mean_late}]
set per_conversion [expr {$rate * $conversion * 1e6}]

foreach {name value} [list \
    clock_division [dict get $spec delay switched clock_division] \
    cpu_s_stretch $cpu_stretch cpu_s_whole $cpu_whole cpu_s_per_us $rate \
    settle_us_p [expr {$settle(ripple,p) * 1e6}] settle_us_c [expr {$settle(ripple,c) * 1e6}] \
    settle_us_x [expr {$settle(ripple,x) * 1e6}] settle_tenth_us_p [expr {$settle(tenth,p) * 1e6}] \
    settle_tenth_us_c [expr {$settle(tenth,c) * 1e6}] settle_tenth_us_x [expr {$settle(tenth,x) * 1e6}] \
    ripple_mv_p [expr {$ripple(p) * 1e3}] ripple_mv_c [expr {$ripple(c) * 1e3}] ripple_mv_x [expr {$ripple(x) * 1e3}] \
    delay_us_p [expr {$delay(p) * 1e6}] predicted_us_p [expr {[dict get $predicted p delay] * 1e6}] \
    first_stage_us_p [expr {$first(p) * 1e6}] \
    delay_us_c [expr {$delay(c) * 1e6}] predicted_us_c [expr {[dict get $predicted c delay] * 1e6}] \
    first_stage_us_c [expr {$first(c) * 1e6}] \
    mean_late_us [expr {$mean_late * 1e6}] conversion_us [expr {$conversion * 1e6}] \
    cpu_s_per_conversion $per_conversion \
    projected_ci_min [expr {$conversions * $per_conversion / $cores / 60.0}]] {
    puts [format "%s = %.4g" $name $value]
}
