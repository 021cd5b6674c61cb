#!/usr/bin/env tclsh
# Ramp flatness and swap charge in ngspice on the delay path of commit
# 6066796, which has no cascodes, with swap switches added

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {spec table ngspice device_table switch extract solve converter delay size} {
    source [file join $root tool $part.tcl]
}
source [file join $root tests tool switched.tcl]

set options [dict create -work [file join $root build uncascoded]]
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "usage: tclsh tests/tool/uncascoded.tcl ?-work DIR?"
        exit 2
    }
    dict set options $option $value
}

set commit 6066796
set full [file join $root build extract]
set spec [spec::read [file join $root spec tsense.spec]]
set committed [dict get [size::read_sizes [file join $root spice sizes.tcl]] sizes]
set work [dict get $options -work]
file delete -force $work
file mkdir $work
set temp 5.0
set vdd 1.8
lassign [switched::timing $spec] clock period phase

set channel [open [file join $work sizes.tcl] w]
puts -nonewline $channel [exec git -C $root show $commit:spice/sizes.tcl]
close $channel
set sizes [dict get [size::read_sizes [file join $work sizes.tcl]] sizes]

# Swap switches of the spec's size between each pair device and its two
# nodes, the diode side and the ramp; with sw low the pair's first device
# is on the diode side, as in the cascoded cells. Each switch is a
# transmission gate: the ramp side spans 0 V to the threshold, where a
# lone pfet switch is off or drops half a volt, as a cascode on its gate
# at VSS would. The gate's second half is MXT and the path's tag.
proc with_swaps {spec sizes} {
    set switch [dict create pfet [delay::switch_size $spec pfet] nfet [delay::switch_size $spec nfet]]
    set bulks {pfet VDD nfet VSS}
    foreach {cell tag pairs} {
        tsense_delay_p P {pfet MD2 MD3 d 1}
        tsense_delay_c C {pfet MD7 MD8 a 1 nfet MD9 MD10 x 5}
    } {
        set devices [dict get $sizes $cell]
        foreach {type first second node index} $pairs {
            lassign [list p[string range $first 2 end] p[string range $second 2 end]] one two
            foreach name [list $first $second] net [list $one $two] {
                dict set devices $name [lreplace [dict get $devices $name] 4 4 \
                    [lreplace [lindex [dict get $devices $name] 4] 0 0 $net]]
            }
            set other [expr {$type eq "pfet" ? "nfet" : "pfet"}]
            foreach offset {0 1 2 3} ends [list [list $one $node] [list $two ramp] [list $one ramp] [list $two $node]] {
                lassign $ends drain source
                set low [expr {$offset < 2}]
                foreach kind [list $type $other] name [list MX$tag MXT$tag] {
                    set gate [expr {($kind eq "pfet") == $low ? "sw" : "swb"}]
                    dict set devices $name[expr {$index + $offset}] [list $kind {*}[dict get $switch $kind] 1 \
                        [list $drain $gate $source [dict get $bulks $kind]]]
                }
            }
        }
        set inverter [expr {$tag eq "P" ? 5 : 9}]
        dict set devices MX$tag$inverter [list pfet {*}[dict get $switch pfet] 1 {swb sw VDD VDD}]
        dict set devices MX$tag[expr {$inverter + 1}] [list nfet {*}[dict get $switch nfet] 1 {swb sw VSS VSS}]
        dict set sizes $cell $devices
    }
    return $sizes
}

# A delay cell laid flat, the gates' second halves as switches too
proc flat_cell {sizes path} {
    set halves [lsearch -all -inline [dict keys [dict get $sizes tsense_delay_$path]] MXT*]
    set lines [switched::cell $sizes $path $halves]
    foreach name $halves {
        set size [dict get $sizes tsense_delay_$path $name]
        lappend lines {*}[switched::instances $name $size [lmap net [lindex $size 4] {switched::net $net $path}] 1]
    }
    return $lines
}

set sizes [with_swaps $spec $sizes]
set circuit [concat [switched::core $sizes] [flat_cell $sizes p] [flat_cell $sizes c]]

# The buffer, its starving and the core are the committed ones, so the
# committed point's thresholds hold here
set top 0.0
foreach corner [dict keys [dict get $spec corners]] {
    set figures [switched::predict $spec $full $committed $corner $temp $vdd]
    foreach path {p c} {
        set top [expr {max($top, [dict get $figures $path threshold])}]
    }
}
set threshold [dict get [switched::predict $spec $full $committed tt $temp $vdd] p threshold]
set half [expr {0.5 * $threshold}]

# Operating point for the .ic: the phases held off and each switched
# capacitor's mean draw as a resistor on node A, the ramps at half the
# threshold
set draw {}
foreach path {p c} {
    set names [converter::switched_names $path]
    set capacitance [delay::capacitance $full tt [dict get $sizes tsense_delay_$path [dict get $names switched]]]
    lappend draw [format "rdraw_%s a_%s 0 %.6g" $path $path [expr {$period / $capacitance}]]
}
set nodes {a_p d_p a_c x_c z_c}
set lines [concat [list "* generated by tests/tool/uncascoded.tcl: operating point of commit $commit with swaps"] \
    [switched::models $spec tt] $circuit \
    [switched::phases $spec $vdd {0 0}] [list [switched::swap $spec $vdd 0] "vst st 0 $vdd" "vdd vdd 0 $vdd" \
    "vramp_p ramp_p 0 $half" "vramp_c ramp_c 0 $half"] $draw \
    [list ".control" "set num_threads=1" "set numdgt=12" "option temp=$temp" "op"] \
    [lmap node $nodes {string cat "let start_$node = v($node)"}] \
    [list "print [join [lmap node $nodes {string cat start_$node}]]" ".endc" ".end"]]
set output [switched::run $work op "[join $lines \n]\n"]
set start {s_p 0 s_c 0}
foreach node $nodes {
    dict set start $node [switched::value $output start_$node]
}
set ic [switched::ic $start]

# Flatness: the staircase of delay_ngspice.test, its first level settled
# for ten periods from the operating point
set levels {}
for {set index 0} {$index < 6} {incr index} {
    lappend levels [expr {$top * $index / 5.0}]
}
set steps {0.0}
set times {}
set periods 0
foreach level $levels {
    if {[llength $times]} {
        lappend steps [expr {$periods * $period + 0.25 * $clock}]
    }
    incr periods [expr {![llength $times] ? 10 : ($level > $threshold ? 5 : 1)}]
    lappend times [expr {$periods * $period}]
    incr periods 2
    lappend times [expr {$periods * $period}]
}
set stair [switched::staircase $levels $steps]
set jobs [dict create flat [switched::held_ramps $spec $circuit tt $temp $vdd [dict create p $stair c $stair] \
    [switched::swap $spec $vdd] $ic [expr {[lindex $times end] + 0.1 * $clock}] [switched::reads $times]]]

# Swap charge at half the threshold: ten periods to settle from the
# operating point, then two swap cycles counted and the one before them
# read for the drift. The running deck reads each pair's diode side a
# clock period before the last swap counted.
set swap_times [list [expr {8 * $period}] [expr {10 * $period}] [expr {14 * $period}]]
set before [format %.8g [expr {13.5 * $period - $clock}]]
foreach {name held} {running "" low 0 high 1} {
    set control [switched::reads $swap_times]
    if {$name eq "running"} {
        foreach node {d_p a_c x_c} {
            lappend control "meas tran gap_$node find v($node) at=$before"
        }
    }
    dict set jobs swap_$name [switched::held_ramps $spec $circuit tt $temp $vdd [dict create p $half c $half] \
        [switched::swap $spec $vdd $held] $ic [expr {[lindex $swap_times end] + 0.1 * $clock}] $control]
}

set results [switched::run_jobs $work $jobs 3]
set outputs {}
dict for {name result} $results {
    lassign $result failed text
    if {$failed} {
        puts stderr "uncascoded: $text"
        exit 1
    }
    dict set outputs $name $text
}

set figures [list flat_top_mv [expr {$top * 1e3}]]
foreach path {p c} {
    set currents {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend currents [switched::metered [dict get $outputs flat] $path $times [expr {2 * $index}] [expr {2 * $index + 1}]]
    }
    set mean [expr {[::tcl::mathop::+ {*}$currents] / [llength $currents]}]
    set worst 0.0
    set index 0
    foreach current $currents {
        lappend figures flat_${path}_na_$index [expr {$current * 1e9}]
        set worst [expr {max($worst, abs($current / $mean - 1))}]
        incr index
    }
    lappend figures flat_${path}_mean_na [expr {$mean * 1e9}] flat_${path}_worst_pct [expr {100 * $worst}]
}

set frequency [expr {1.0 / $period}]
foreach path {p c} {
    set means {}
    foreach name {running low high} {
        dict set means $name [switched::metered [dict get $outputs swap_$name] $path $swap_times 1 2]
    }
    set drift [expr {[switched::metered [dict get $outputs swap_running] $path $swap_times 0 1] - [dict get $means running]}]

    # 2 C_drain (diode side - ramp) f for each pair, C_drain the device's
    # drain and its two transmission gates' from the gate table
    set devices [dict get $sizes tsense_delay_$path]
    set pairs [expr {$path eq "p" ? {MD2 {MXP1 MXP3 MXTP1 MXTP3} d_p} :
        {MD7 {MXC1 MXC3 MXTC1 MXTC3} a_c MD9 {MXC5 MXC7 MXTC5 MXTC7} x_c}}]
    set estimate 0.0
    set least ""
    foreach {device switches node} $pairs {
        set capacitance 0.0
        foreach name [concat $device $switches] {
            lassign [dict get $devices $name] type w l
            set capacitance [expr {$capacitance + [solve::effective [dict get $devices $name]] * \
                [delay::terminal_capacitance $full tt $type $l cdd_ff]}]
        }
        set gap [expr {[switched::value [dict get $outputs swap_running] gap_$node] - $half}]
        set estimate [expr {$estimate + 2 * $capacitance * $gap * $frequency}]
        set fault [expr {2 * $capacitance * 0.020 * $frequency}]
        set least [expr {$least eq "" ? $fault : min($least, $fault)}]
    }
    lappend figures swap_${path}_running_na [expr {[dict get $means running] * 1e9}] \
        swap_${path}_low_na [expr {[dict get $means low] * 1e9}] \
        swap_${path}_moved_pa [expr {([dict get $means running] - [dict get $means low]) * 1e12}] \
        swap_${path}_mirrored_pa [expr {([dict get $means low] - [dict get $means high]) * 1e12}] \
        swap_${path}_drift_pa [expr {$drift * 1e12}] \
        swap_${path}_gap_estimate_pa [expr {$estimate * 1e12}] \
        swap_${path}_resolution_pa [expr {0.5 * $least * 1e12}]
}
foreach node {d_p a_c x_c} {
    lappend figures swap_gap_${node}_mv [expr {([switched::value [dict get $outputs swap_running] gap_$node] - $half) * 1e3}]
}

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
