# Solver and invariants of multat size and check, on the committed small tables

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set spec [spec::read [file join $root spec tsense.spec]]
set small [file join $root tests cases size small.spec]
set tables [file join $root tests cases extract]

proc vt4 {temp} {
    expr {4 * [solve::thermal_voltage $temp]}
}

# predictions of one device figure set: corner -> {{vdd temp point}}
proc points {args} {
    set result {}
    foreach {corner temp vdd part devices} $args {
        dict lappend result $corner [list $vdd $temp [dict create $part [dict create devices $devices]]]
    }
    return $result
}

proc warnings_of {predictions} {
    size::check_points $::spec $predictions
}

# A PTAT and bias of known ratios: units of MP1 to MP4, MPS1, MPS2, MN5
proc ptat_sizes {{l 4} {mp2 7} {mp2_w 5} {mp3_l ""}} {
    if {$mp3_l eq ""} {
        set mp3_l $l
    }
    dict create \
        tsense_bias [dict create \
            MbP1 {pfet 5 2 4 {vc vbp VDD VDD}} \
            MbP2 {pfet 5 2 4 {vbp vbp VDD VDD}} \
            MbN1 {nfet 5 2 4 {vbn vbn VSS VSS}} \
            MbN3 {nfet 5 2 1 {vc vc vbn VSS}} \
            MbN2 {nfet 5 2 16 {vbp vbn vr VSS}} \
            MS2 {pfet 5 4 1 {x vs VDD VDD}} \
            MS3 {nfet 5 2 1 {x vbn VSS VSS}} \
            MS5 {pfet 5 4 1 {s1 vbp VDD VDD}} \
            MS6 {pfet 5 4 1 {vs vbp s1 VDD}} \
            MS7 {nfet 5 4 1 {vs vs VSS VSS}} \
            Rb {xhigh_po 0.35 113.11 10 {vr VSS VSS}}] \
        tsense_ptat [dict create \
            MP1 [list nfet 5 $l 1 {v1 g1 VSS VSS}] \
            MP2 [list nfet $mp2_w $l $mp2 {g1 g1 v1 VSS}] \
            MPS1 {pfet 5 2 1 {g1 vbp VDD VDD}} \
            MP3 [list nfet 5 $mp3_l 1 {g2 g2 v1 VSS}] \
            MP4 [list nfet 5 $l 7 {VDD g2 vptat VSS}] \
            MPS2 {pfet 5 2 17 {g2 vbp VDD VDD}} \
            MN5 {nfet 5 2 1 {vptat vbn VSS VSS}}]
}

# Vds against 4 VT, and the 50 mV design margin

test size-vds-1 {Vds just above 4 VT passes, with a warning} -body {
    set floor [vt4 -10]
    warnings_of [points tt -10 1.8 bias [list MbN1 [list [expr {$floor + 1e-4}] 0.01]]]
} -match glob -result {{MbN1: Vds 91 mV against 4 VT 91 mV at tt -10 C, less than 50 mV above it}}

test size-vds-2 {Vds just below 4 VT stops with device, figure, corner and temperature} -body {
    set floor [vt4 -10]
    failure {warnings_of [points ss -10 1.8 bias [list MbN1 [list [expr {$floor - 1e-4}] 0.01]]]}
} -result {MbN1: Vds 91 mV below 4 VT 91 mV at ss -10 C}

test size-vds-3 {the warning ends just past 50 mV over 4 VT} -body {
    set floor [vt4 20]
    list [warnings_of [points tt 20 1.8 ptat [list MP1 [list [expr {$floor + 0.0499}] 0.01]]]] \
         [warnings_of [points tt 20 1.8 ptat [list MP1 [list [expr {$floor + 0.0501}] 0.01]]]]
} -match glob -result {{{MP1: Vds 151 mV against 4 VT 101 mV at tt 20 C*}} {}}

test size-vds-4 {the message of the plan's example} -body {
    set floor [vt4 -10]
    failure {warnings_of [points ss -10 1.8 ctat [list MC4 [list 0.071 0.01]]]}
} -result {MC4: Vds 71 mV below 4 VT 91 mV at ss -10 C}

test size-vds-5 {bench temperatures only: a point at 30 C is not judged} -body {
    warnings_of [points tt 30 1.8 ptat [list MP1 [list 0.01 0.01]]]
} -result {}

# Inversion coefficient

test size-ic-1 {IC just under 0.1 passes} -body {
    warnings_of [points tt 5 1.8 ptat [list MP1 [list 0.5 0.0999]]]
} -result {}

test size-ic-2 {IC just over 0.1 stops} -body {
    failure {warnings_of [points ff 20 1.8 ptat [list MP1 [list 0.5 0.1001]]]}
} -result {MP1: inversion coefficient 0.1 not below 0.1 at ff 20 C}

# The supply's low end

test size-low-1 {the current source is judged at the low supply} -body {
    failure {warnings_of [points ss -10 1.62 bias [list MbP1 [list 0.05 0.01]]]}
} -result {MbP1: Vds 50 mV below 4 VT 91 mV at ss -10 C and 1.62 V}

test size-low-2 {the PTAT is judged at the nominal supply only} -body {
    warnings_of [points ss -10 1.62 ptat [list MP4 [list 0.05 0.01]]]
} -result {}

# Least margin: unequal values in both orders

test size-worst-1 {the least margin of a device wins, ss first} -body {
    warnings_of [points ss -10 1.8 ptat [list MP1 {0.110 0.01}] ff -10 1.8 ptat [list MP1 {0.120 0.01}]]
} -match glob -result {{MP1: Vds 110 mV * at ss -10 C, *}}

test size-worst-2 {the least margin of a device wins, ss last} -body {
    warnings_of [points ff -10 1.8 ptat [list MP1 {0.120 0.01}] ss -10 1.8 ptat [list MP1 {0.110 0.01}]]
} -match glob -result {{MP1: Vds 110 mV * at ss -10 C, *}}

test size-worst-3 {the least margin over temperature, coldest and hottest in both orders} -body {
    # 4 VT is 91 mV at -10 C and 101 mV at 20 C: 130 mV at 20 C has the
    # smaller excess (29 mV) than 125 mV at -10 C (34 mV)
    list [warnings_of [points tt -10 1.8 ptat [list MP1 {0.125 0.01}] tt 20 1.8 ptat [list MP1 {0.130 0.01}]]] \
         [warnings_of [points tt 20 1.8 ptat [list MP1 {0.130 0.01}] tt -10 1.8 ptat [list MP1 {0.125 0.01}]]]
} -match glob -result {{{MP1: Vds 130 mV * at tt 20 C, *}} {{MP1: Vds 130 mV * at tt 20 C, *}}}

test size-extremes-1 {least margin and greatest IC, in both orders} -body {
    set first [points tt -10 1.8 ptat [list MP1 {0.200 0.02} MP2 {0.150 0.04}]]
    set second [points tt -10 1.8 ptat [list MP2 {0.150 0.04} MP1 {0.200 0.02}]]
    set result {}
    foreach predictions [list $first $second] {
        lassign [size::extremes $spec [dict get $predictions tt] 1.8 {.}] least greatest
        lappend result [lindex $least 1] [lindex $greatest 1]
    }
    set result
} -result {MP2 MP2 MP2 MP2}

test size-extremes-2 {greatest IC on one device, least margin on the other, both orders} -body {
    set first [points tt 5 1.8 ptat [list MP1 {0.200 0.06} MP2 {0.150 0.04}]]
    set second [points tt 5 1.8 ptat [list MP2 {0.150 0.04} MP1 {0.200 0.06}]]
    set result {}
    foreach predictions [list $first $second] {
        lassign [size::extremes $spec [dict get $predictions tt] 1.8 {.}] least greatest
        lappend result [lindex $least 1] [lindex $greatest 1]
    }
    set result
} -result {MP2 MP1 MP2 MP1}

# Start-up release: MS2 passes at most a tenth of MS3's current

proc release_point {corner temp vdd share} {
    dict create $corner [list [list $vdd $temp [dict create bias [dict create release $share devices {}]]]]
}

test size-release-1 {just under a tenth passes, just over stops at the nominal supply} -body {
    list [warnings_of [release_point tt 20 1.8 0.0999]] [failure {warnings_of [release_point ff 20 1.8 0.1001]}]
} -result {{} {MS2: passes 0.1 of MS3's current at ff 20 C, more than the 0.1 that lets x fall}}

test size-release-2 {at the supply's high end it stops too, just over a tenth} -body {
    list [warnings_of [release_point ff 20 1.98 0.0999]] [failure {warnings_of [release_point ff 20 1.98 0.1001]}]
} -result {{} {MS2: passes 0.1 of MS3's current at ff 20 C and 1.98 V, more than the 0.1 that lets x fall}}

test size-release-3 {a share over the limit stops whichever point comes first, in both orders} -body {
    set first [dict create ff [list [list 1.98 20 {bias {release 0.25 devices {}}}] [list 1.98 -10 {bias {release 0.05 devices {}}}]]]
    set second [dict create ff [list [list 1.98 -10 {bias {release 0.05 devices {}}}] [list 1.98 20 {bias {release 0.25 devices {}}}]]]
    list [failure {warnings_of $first}] [failure {warnings_of $second}]
} -match glob -result {{MS2: passes 0.25 of MS3's current at ff 20 C and 1.98 V*} {MS2: passes 0.25 of MS3's current at ff 20 C and 1.98 V*}}

# Devices outside the invariants

test size-startup-1 {start-up switches are not judged} -body {
    warnings_of [points tt -10 1.8 bias [list MS3 {0.0 0.5}]]
} -result {}

# a 2-T point: its devices, current and the model's floor
proc sense_point {corner temp vdd devices current floor} {
    dict create $corner [list [list $vdd $temp [dict create sense2t \
        [dict create devices $devices current $current floor $floor]]]]
}

test size-2t-1 {the 2-T element warns, it does not stop} -body {
    warnings_of [sense_point tt 5 1.8 [list M2 {0.070 0.0}] 1e-9 5e-13]
} -match glob -result {{M2 (2-T element, outside the core): Vds 70 mV against 4 VT 96 mV at tt 5 C}}

test size-2t-2 {the 2-T current just above 100 times the floor passes} -body {
    warnings_of [sense_point ss -10 1.8 [list M1 {1.7 0.001}] 5.01e-11 5e-13]
} -result {}

test size-2t-3 {just under 100 times the floor stops with the corner, temperature and both currents} -body {
    failure {warnings_of [sense_point ss -10 1.8 [list M1 {1.7 0.001}] 4.99e-11 5e-13]}
} -result {M2: the 2-T element carries 4.99e-11 A at ss -10 C, under 100 times the model's floor of 5e-13 A}

test size-2t-4 {the floor is judged at the low supply too} -body {
    failure {warnings_of [sense_point tt 20 1.62 [list M1 {1.5 0.001}] 1e-12 5e-13]}
} -result {M2: the 2-T element carries 1e-12 A at tt 20 C and 1.62 V, under 100 times the model's floor of 5e-13 A}

# The model's floor and the native unit's current

proc floor_table {folder body} {
    write_file [file join $folder floor_tt.tsv] "# generated by hand\ndevice\tl_um\ttemp_c\tvds_v\tfloor_a\n$body"
}

test size-floor-1 {the floor between two temperatures, log-linear, against a hand value} -body {
    set folder [scratch size-floor-1]
    floor_table $folder "nvt\t4\t-10\t0.5\t1e-13\nnvt\t4\t10\t0.5\t4e-13\nnfet\t4\t-10\t0.5\t9e-13\nnfet\t4\t10\t0.5\t9e-13\n"
    solve::forget
    format %.4g [solve::floor $folder nvt 4 tt 0]
} -result 2e-13

test size-floor-2 {the floor at the table's ends, given in either order} -body {
    set folder [scratch size-floor-2]
    floor_table $folder "nvt\t4\t10\t0.5\t4e-13\nnvt\t4\t-10\t0.5\t1e-13\n"
    solve::forget
    list [format %.4g [solve::floor $folder nvt 4 tt -10]] [format %.4g [solve::floor $folder nvt 4 tt 10]]
} -result {1e-13 4e-13}

test size-floor-3 {a temperature outside the floor table fails} -body {
    set folder [scratch size-floor-3]
    floor_table $folder "nvt\t4\t-10\t0.5\t1e-13\nnvt\t4\t10\t0.5\t4e-13\n"
    solve::forget
    failure {solve::floor $folder nvt 4 tt 10.5}
} -match glob -result {*floor_tt.tsv: 10.5 C is outside the floor's temperatures -10 to 10 C}

test size-floor-4 {a garbled floor fails with its line, a zero one with its device and temperature} -body {
    set folder [scratch size-floor-4]
    floor_table $folder "nvt\t4\t-10\t0.5\t1x-13\nnvt\t4\t10\t0.5\t4e-13\n"
    solve::forget
    set garbled [failure {solve::floor $folder nvt 4 tt 0}]
    floor_table $folder "nvt\t4\t-10\t0.5\t0\nnvt\t4\t10\t0.5\t4e-13\n"
    solve::forget
    list $garbled [failure {solve::floor $folder nvt 4 tt 0}]
} -match glob -result {{*floor_tt.tsv line 3: '1x-13' is not a number} {*floor '0' of nvt L 4 um at -10 C is not a positive current}}

test size-floor-5 {no floor of the device, and no table, fail} -body {
    set folder [scratch size-floor-5]
    floor_table $folder "nfet\t4\t-10\t0.5\t1e-13\nnfet\t4\t10\t0.5\t4e-13\n"
    solve::forget
    list [failure {solve::floor $folder nvt 4 tt 0}] [failure {solve::floor $folder nvt 4 ss 0}]
} -match glob -result {{*floor_tt.tsv: no floor of nvt L 4 um} {no floor table for corner ss (*floor_ss.tsv); run multat extract}}

test size-current-at-1 {current_at inverts operating, below and inside the IC grid} -body {
    solve::forget
    set table [solve::table $tables nvt 4 tt]
    set result {}
    foreach current {2e-10 5e-9 3e-8} {
        set gate [solve::gate $table 7 0.2 $current 3]
        lappend result [expr {abs([solve::current_at $table 7 0.2 $gate 3] / $current - 1) < 1e-6}]
    }
    set result
} -result {1 1 1}

test size-2t-5 {the 2-T output on the committed native tables, and its weak-inversion hand value} -body {
    solve::forget
    set sizes [dict create tsense_2t [dict create M1 {nvt 5 4 26 {VDD VSS vout VSS}} M2 {nvt 5 4 1 {vout vout VSS VSS}}]]
    set result [solve::sense2t $sizes $tables tt 7 1.8]
    set vout [dict get $result output]

    # M1 at Vgs -vout on a source raised by vout, M2 at Vgs vout with
    # 1 - exp(-vout / VT): ln(26) = vout (1 / (eta VT) + m / (eta VT) ... ),
    # taken from the table's lowest point
    set table [solve::table $tables nvt 4 tt]
    lassign [lindex [solve::points $table 7 0.0] 0] - - - eta m
    set vt [solve::thermal_voltage 7]
    set low 0.0
    set high 0.2
    for {set k 0} {$k < 60} {incr k} {
        set v [expr {0.5 * ($low + $high)}]
        set f [expr {log(26) - $v * (1 + $m) / ($eta * $vt) - log(1 - exp(-$v / $vt))}]
        if {$f > 0} {set low $v} else {set high $v}
    }
    list [expr {$vout > 0.04 && $vout < 0.06}] [expr {abs($vout - $v) < 0.003}] [expr {[dict get $result floor] > 0}]
} -result {1 1 1}

# Ratio conditions of eq. 4 and eq. 5

test size-ratio-1 {the drawn ratios pass} -body {
    size::check_geometry [ptat_sizes]
    lmap ratio [size::stage_ratios [ptat_sizes] ptat] {format %.4g [lindex $ratio 2]}
} -result {126 119}

test size-ratio-2 {stage 1 just above and just below 1} -body {
    # stage 1 is 18 (W/L)MP2 / (W/L)MP1 with MP2 of one unit: MP1 of W 90 um is the limit
    set result {}
    foreach factor {1.001 0.999} {
        set sizes [ptat_sizes 4 1]
        dict set sizes tsense_ptat MP1 [list nfet [expr {90.0 / $factor}] 4 1 {v1 g1 VSS VSS}]
        lappend result [failure {size::check_geometry $sizes}]
    }
    set result
} -result {{no error} {MP2: eq. 4 ratio condition fails in stage 1, I_MP1 (W/L)MP2 / (I_MP2 (W/L)MP1) = 0.999 is not above 1}}

test size-ratio-3 {MP2 at the limit of eq. 4's condition} -body {
    # stage 2 is 17 x 7 = 119 and stage 1 is 18 x 7 = 126: the product is
    # 1 when MP2's W shrinks by 126 x 119
    set limit [expr {5.0 / (126.0 * 119.0)}]
    failure {size::check_geometry [ptat_sizes 4 7 $limit]}
} -match glob -result {MP2: eq. 4 ratio condition fails in stage 1, *}

test size-ratio-4 {a CTAT stage under 1 names its B device and eq. 5} -body {
    set sizes [ptat_sizes]
    dict set sizes tsense_ctat [size::chain_devices ctat 3 4 1 8 8 {nfet 2 pfet 2}]
    size::check_geometry $sizes
    # stage 2: MC3 of two units on one unit of feed, MC4 of one unit on one of load
    dict set sizes tsense_ctat MC3 {pfet 5 4 2 {h2 h2 c1 c1}}
    dict set sizes tsense_ctat MC4 {pfet 5 4 1 {VSS h2 c2 c1}}
    dict set sizes tsense_ctat MCS2 {nfet 5 2 1 {h2 vbn VSS VSS}}
    failure {size::check_geometry $sizes}
} -result {MC4: eq. 5 ratio condition fails in stage 2, I_MC3 (W/L)MC4 / (I_MC4 (W/L)MC3) = 0.5 is not above 1}

test size-ratio-5 {a follower whose load only feeds the next stage fails the condition} -body {
    set sizes [ptat_sizes]
    dict set sizes tsense_ctat [size::chain_devices ctat 3 4 1 8 8 {nfet 2 pfet 2}]
    dict set sizes tsense_ctat MCL2 {pfet 5 2 8 {c2 vbp VDD VDD}}
    failure {size::check_geometry $sizes}
} -result {MC4: eq. 5 ratio condition fails in stage 2, I_MC3 (W/L)MC4 / (I_MC4 (W/L)MC3) = 0 is not above 1}

# One unit length per ratio, unit width

test size-length-1 {an MP3 of another length is named} -body {
    failure {size::check_geometry [ptat_sizes 4 7 5 16]}
} -result {MP3: L 16 um in the PTAT core ratio of L 4 um units (MP1); every ratio is built from one unit length}

test size-length-2 {a mirror of another length than its reference is named} -body {
    set sizes [ptat_sizes]
    dict set sizes tsense_ptat MPS2 {pfet 5 4 17 {g2 vbp VDD VDD}}
    failure {size::check_geometry $sizes}
} -result {MPS2: L 4 um in the PMOS mirror ratio of L 2 um units (MbP1); every ratio is built from one unit length}

test size-width-1 {a unit under 5 um wide is named} -body {
    set sizes [ptat_sizes]
    dict set sizes tsense_ptat MN5 {nfet 2 2 1 {vptat vbn VSS VSS}}
    failure {size::check_geometry $sizes}
} -result {MN5: W 2 um is under the unit width of 5.0 um}

# Choice of the unit length

test size-choose-1 {the longest length within 5 percent of the best slope} -body {
    list [size::choose {{0.341 L0.5} {0.344 L1} {0.345 L2} {0.335 L4} {0.290 L8}}] \
         [size::choose {{0.290 L0.5} {0.335 L1} {0.345 L2} {0.344 L4} {0.341 L8}}]
} -result {L4 L8}

test size-choose-2 {just inside and just outside 5 percent of the best} -body {
    list [size::choose {{0.400 L1} {0.3801 L4}}] [size::choose {{0.400 L1} {0.3799 L4}}]
} -result {L4 L1}

# Layout rows

test size-rows-1 {every unit is placed once and even counts mirror about the centre} -body {
    set row [size::centroid {MP1 2 MP2 6 MP3 2 MP4 6}]
    set counts {}
    foreach name $row {
        dict incr counts $name
    }
    list [lsort -stride 2 $counts] [expr {$row eq [lreverse $row]}]
} -result {{MP1 2 MP2 6 MP3 2 MP4 6} 1}

test size-rows-2 {odd units sit at the centre} -body {
    size::centroid {MP1 1 MP2 4 MP3 1}
} -result {MP2 MP2 MP1 MP3 MP2 MP2}

test size-rows-3 {a long row is shared out over rows that keep every unit} -body {
    set rows [size::fold {MP1 1 MP2 35 MP3 1 MP4 35}]
    set counts {}
    foreach row $rows {
        foreach name $row {
            dict incr counts $name
        }
    }
    list [llength $rows] [lmap row $rows {llength $row}] [lsort -stride 2 $counts]
} -result {2 {36 36} {MP1 1 MP2 35 MP3 1 MP4 35}}

test size-rows-4 {a row within the limit stays one row} -body {
    llength [size::fold {MP1 2 MP2 18 MP3 2 MP4 18}]
} -result 1

# Sizes file

test size-read-1 {a missing sizes file} -body {
    failure {size::read_sizes [file join $root spice nokit.tcl]}
} -match glob -result {*nokit.tcl: no sizes file}

test size-read-2 {a garbled sizes file names the file} -body {
    set folder [scratch size-read-2]
    write_file [file join $folder sizes.tcl] "set sizes \{\n tsense_bias \{"
    failure {size::read_sizes [file join $folder sizes.tcl]}
} -match glob -result {*sizes.tcl: missing close-brace*}

test size-read-3 {a device of four fields names cell and device} -body {
    set folder [scratch size-read-3]
    write_file [file join $folder sizes.tcl] [join {
        {set sizes {tsense_bias {MbN1 {nfet 5 2 {vbn vbn VSS VSS}}} tsense_ptat {}}}
        {set ports {}} {set rows {}} {set bend_um 0.53}} \n]
    failure {size::read_sizes [file join $folder sizes.tcl]}
} -match glob -result {*sizes.tcl: tsense_bias MbN1: 'nfet 5 2 {vbn vbn VSS VSS}' is not {type w l units nets}}

test size-read-4 {a unit count that is not a number} -body {
    set folder [scratch size-read-4]
    write_file [file join $folder sizes.tcl] [join {
        {set sizes {tsense_bias {MbN1 {nfet 5 2 four {vbn vbn VSS VSS}}} tsense_ptat {}}}
        {set ports {}} {set rows {}} {set bend_um 0.53}} \n]
    failure {size::read_sizes [file join $folder sizes.tcl]}
} -match glob -result {*sizes.tcl: tsense_bias MbN1: units 'four' is not a positive number}

test size-read-5 {the written file reads back to the same sizes} -body {
    set sizes [ptat_sizes]
    set folder [scratch size-read-5]
    write_file [file join $folder sizes.tcl] [size::sizes_text $sizes [size::rows $sizes] "bin/multat size test.spec"]
    set loaded [size::read_sizes [file join $folder sizes.tcl]]
    set same 1
    dict for {cell devices} $sizes {
        dict for {name size} $devices {
            foreach written [dict get $loaded sizes $cell $name] drawn $size {
                if {$written ne $drawn && !([string is double $written] && $written == $drawn)} {
                    set same 0
                }
            }
        }
    }
    list $same \
        [lindex [split [read_file [file join $folder sizes.tcl]] \n] 0]
} -result {1 {# generated by bin/multat size test.spec; do not edit, change the spec and run it again}}

# Spec block

foreach key $spec::size_keys {
    test size-spec-missing-$key "a missing size $key is named" -body {
        verdict [edited {} [list [list size $key]]]
    } -result "key 'size $key': missing"
}

test size-spec-1 {an unknown key in the size block} -body {
    verdict [edited {{size vbe_v} 0.6}]
} -match glob -result {key 'size vbe_v': unknown key*}

test size-spec-2 {a garbled number} -body {
    verdict [edited {{size vptat_v} 0.3x}]
} -result {key 'size vptat_v': '0.3x' is not a number}

test size-spec-3 {a target above the supply} -body {
    verdict [edited {{size vctat_v} 1.9}]
} -result {key 'size vctat_v': 1.9 V is not below supply_v 1.8 V}

test size-spec-4 {a design point outside the extraction} -body {
    verdict [edited {{size design_c} 90} {delay}]
} -result {key 'size design_c': 90 C is not inside the extraction temperatures -40 to 85 C (extract temp_c)}

test size-spec-5 {a mirror unit above the branch it comes from} -body {
    verdict [edited {{size unit_na} 8}]
} -result {key 'size unit_na': 8 nA is above bias_na 6 nA, the branch it is mirrored from}

test size-spec-6 {a mirror length under the kit's floor} -body {
    verdict [edited {{size mirror_l_um} {nfet 0.3 pfet 4}}]
} -result {key 'size mirror_l_um nfet': 0.3 is below the minimum of 0.5}

test size-spec-9 {a mirror length that was not extracted} -body {
    verdict [edited {{size mirror_l_um} {nfet 2 pfet 2}}]
} -result {key 'size mirror_l_um pfet': 2 um is not one of the extracted unit lengths 0.5 1 4 8 (unit pfet l_um)}

test size-spec-10 {a mirror length for each type} -body {
    verdict [edited {{size mirror_l_um} {nfet 2}}]
} -result {key 'size mirror_l_um pfet': missing}

test size-spec-11 {a target just under the supply passes, one at the supply fails} -body {
    list [verdict [edited {{size vctat_v} 1.79}]] [verdict [edited {{size vctat_v} 1.8}]]
} -result {ok {key 'size vctat_v': 1.8 V is not below supply_v 1.8 V}}

test size-spec-12 {a mirror unit equal to the branch passes, just above fails} -body {
    list [verdict [edited {{size unit_na} 6}]] [verdict [edited {{size unit_na} 6.01}]]
} -result {ok {key 'size unit_na': 6.01 nA is above bias_na 6 nA, the branch it is mirrored from}}

test size-spec-13 {a design point on the extraction's edge passes, just past fails} -body {
    list [verdict [edited {{size design_c} 85} {delay}]] [verdict [edited {{size design_c} 85.1} {delay}]]
} -result {ok {key 'size design_c': 85.1 C is not inside the extraction temperatures -40 to 85 C (extract temp_c)}}

test size-spec-7 {the extractor needs no size block} -body {
    verdict [edited {} {size delay}]
} -result ok

test size-spec-8 {size and check need the block} -body {
    failure {size::settings [spec::check [edited {} {size delay}]]}
} -result {the spec has no size block (key 'size'), which multat size and check need}
# On the committed tables: the small spec sizes at tt, -13 to 27 C, L 1 and 4 um

proc small_sizes {} {
    dict create \
        tsense_bias [dict create \
            MbP1 {pfet 5 1 2 {vc vbp VDD VDD}} \
            MbP2 {pfet 5 1 2 {vbp vbp VDD VDD}} \
            MbN1 {nfet 5 1 2 {vbn vbn VSS VSS}} \
            MbN3 {nfet 5 1 1 {vc vc vbn VSS}} \
            MbN2 {nfet 5 1 8 {vbp vbn vr VSS}} \
            MS2 {pfet 5 4 1 {x vs VDD VDD}} \
            MS3 {nfet 5 1 1 {x vbn VSS VSS}} \
            MS5 {pfet 5 4 1 {s1 vbp VDD VDD}} \
            MS6 {pfet 5 4 1 {vs vbp s1 VDD}} \
            MS7 {nfet 5 4 1 {vs vs n1 VSS}} \
            MS8 {nfet 5 4 1 {n1 n1 VSS VSS}} \
            Rb {xhigh_po 0.35 115.98 10 {vr VSS VSS}}] \
        tsense_ptat [dict create \
            MP1 {nfet 5 4 1 {v1 g1 VSS VSS}} \
            MP2 {nfet 5 4 14 {g1 g1 v1 VSS}} \
            MPS1 {pfet 5 1 1 {g1 vbp VDD VDD}} \
            MP3 {nfet 5 4 1 {g2 g2 v1 VSS}} \
            MP4 {nfet 5 4 14 {VDD g2 vptat VSS}} \
            MPS2 {pfet 5 1 8 {g2 vbp VDD VDD}} \
            MN5 {nfet 5 1 1 {vptat vbn VSS VSS}}]
}

# m (or eta) of the 4 um nfet at IC 0.001, 5 C, linear in vsb between 0, 0.2 and 0.4 V
proc slope_at {vsb column {name nfet_l4_tt.tsv}} {
    set table [device_table::load [file join $::tables $name]]
    set index [expr {$column eq "m" ? 4 : 3}]
    set low [lindex [device_table::at $table 5 0.0] 0 $index]
    set middle [lindex [device_table::at $table 5 0.2] 0 $index]
    set high [lindex [device_table::at $table 5 0.4] 0 $index]
    if {$vsb <= 0.2} {
        return [expr {$low + ($middle - $low) * $vsb / 0.2}]
    }
    return [expr {$middle + ($high - $middle) * ($vsb - 0.2) / 0.2}]
}

test size-hand-1 {VPTAT at tt and 5 C stage by stage with the source-referred slope} -body {
    # VT at 5 C: 1.380649e-23 x 278.15 / 1.602176634e-19 = 23.969 mV.
    # Stage ratios: (MPS1 + MPS2) / MPS1 x MP2 / MP1 = 9 x 14 = 126 and
    # MPS2 / MN5 x MP4 / MP3 = 8 x 14 = 112, all mirror units equal.
    # MP2 and MP4 end near IC 1.5e-4, under the table, so m is taken at the
    # table's lowest IC (0.001) and at each stage's middle source potential:
    # stage 1 about 0.088 V, m = 1.5196, 1.5196 x 23.969 mV x ln 126 = 176.2 mV;
    # stage 2 about 0.262 V, m = 1.5302, 1.5302 x 23.969 mV x ln 112 = 173.1 mV;
    # VPTAT by hand 0.3492 V. eta in place of m (2.26 and 2.18) gives 0.51 V.
    set vt [solve::thermal_voltage 5]
    set first [expr {[slope_at 0.088 m] * $vt * log(126)}]
    set second [expr {[slope_at 0.262 m] * $vt * log(112)}]
    set hand [expr {$first + $second}]
    set with_eta [expr {([slope_at 0.088 eta] * log(126) + [slope_at 0.262 eta] * log(112)) * $vt}]

    set sizes [small_sizes]
    set bias [solve::bias $sizes $tables tt 5 1.8]
    set tool [dict get [solve::chain $sizes $tables tt 5 1.8 $bias ptat] output]
    list [format %.4f $hand] [expr {abs($tool / $hand - 1) < 0.01}] [expr {abs($with_eta / $tool - 1) > 0.3}]
} -result {0.3492 1 1}

test size-hand-2 {stage 1 alone, by hand against the tool} -body {
    set vt [solve::thermal_voltage 5]
    set hand [expr {[slope_at 0.088 m] * $vt * log(126)}]
    set sizes [small_sizes]
    set bias [solve::bias $sizes $tables tt 5 1.8]
    set tool [lindex [dict get [solve::chain $sizes $tables tt 5 1.8 $bias ptat] drops] 0]
    list [format %.4f $hand] [expr {abs($tool / $hand - 1) < 0.01}]
} -result {0.1762 1}

test size-hand-3 {the branch current is m VT ln 4 over Rb, with the drain shifts of MbN2 and MbP1} -body {
    # Rb of 10 segments of 115.98 um with 9 bends of 0.53 um: 1164.57 um,
    # with the table's sheet resistance and head at 5 C; m of the 1 um nfet
    # at the middle of vr. MbN2 sits at vbp - vr against MbN1's vbn, and
    # MbP1 at VDD - vc against MbP2's VDD - vbp: each shift of the gate
    # voltage over eta VT changes the ratio 4.
    set resistor [solve::table $tables xhigh_po "" tt]
    set r [solve::resistance $resistor 5 0.35 1164.57]
    set vt [solve::thermal_voltage 5]
    set bias [solve::bias [small_sizes] $tables tt 5 1.8]
    dict with bias {}
    set ratio 4.0
    foreach {type vds reference current} [list nfet [expr {$vbp - $vr}] $vbn $istack pfet [expr {1.8 - $vc}] [expr {1.8 - $vbp}] $i0] {
        set tables_of [device_table::drain_tables $tables $type 1 tt {0.5 1.5}]
        set reference_table [lindex $tables_of 1]
        set ic [expr {max(0.001, $current / 2 / [lindex [device_table::at $reference_table 5 0] 0 5])}]
        set eta [lindex [device_table::at $reference_table 5 0] 0 3]
        set shift [expr {[device_table::drain_shift $tables_of 5 $ic $vds] - [device_table::drain_shift $tables_of 5 $ic $reference]}]
        set ratio [expr {$ratio * exp(-$shift / ($eta * $vt))}]
    }
    set hand [expr {[slope_at 0.025 m nfet_l1_tt.tsv] * $vt * log($ratio) / $r}]
    list [expr {abs([dict get $bias i0] / $hand - 1) < 0.005}] [format %.2f [expr {[dict get $bias i0] * 1e9}]] \
        [expr {abs([dict get $bias i0] / ([slope_at 0.025 m nfet_l1_tt.tsv] * $vt * log(4) / $r) - 1) > 0.01}]
} -result {1 5.90 1}

# Start-up sense stack

proc sense_sizes {args} {
    set bias [dict get [small_sizes] tsense_bias]
    foreach name {MS7 MS8} {
        dict unset bias $name
    }
    foreach {name size} $args {
        dict set bias $name $size
    }
    dict create tsense_bias $bias
}

# By hand at tt and 7 C: the feed is two 4 um units in series at MbP2's
# gate voltage, so half of one unit, and one 4 um unit carries punit times
# the ratio of its specific current to that of MbP2's 1 um unit.
test size-sense-1 {the feed current by hand} -body {
    set sizes [sense_sizes MS7 {nfet 5 4 1 {vs vs VSS VSS}}]
    set long [device_table::load [file join $tables pfet_l4_tt.tsv]]
    set short [device_table::load [file join $tables pfet_l1_tt.tsv]]
    set ratio [expr {[lindex [device_table::at $long 7 0.0] 0 5] / [lindex [device_table::at $short 7 0.0] 0 5]}]
    lassign [solve::sense_node $sizes $tables tt 7 5.0 1e-9 1] vs current
    list [format %.4f $ratio] [format %.6f [expr {$current / (0.5e-9 * $ratio)}]]
} -result {0.2182 1.000000}

# One diode at that current sits at its table's gate voltage; a second one
# above it at the gate voltage of its raised source.
test size-sense-2 {the stack's height by hand, with the body effect of the upper diode} -body {
    set table [device_table::load [file join $tables nfet_l4_tt.tsv]]
    set one [sense_sizes MS7 {nfet 5 4 1 {vs vs VSS VSS}}]
    lassign [solve::sense_node $one $tables tt 7 5.0 1e-9 1] low current
    set hand_low [solve::gate [solve::table $tables nfet 4 tt] 7 0.0 $current 1]
    set two [sense_sizes MS7 {nfet 5 4 1 {vs vs n1 VSS}} MS8 {nfet 5 4 1 {n1 n1 VSS VSS}}]
    lassign [solve::sense_node $two $tables tt 7 5.0 1e-9 1] high
    set hand_high [expr {$hand_low + [solve::gate [solve::table $tables nfet 4 tt] 7 $hand_low $current 1]}]
    list [format %.6f [expr {$low / $hand_low}]] [format %.6f [expr {$high / $hand_high}]] [expr {$high - $low > $low}]
} -result {1.000000 1.000000 1}

test size-sense-3 {a supply just under the stack clips vs to it, one just over leaves the stack's height} -body {
    set two [sense_sizes MS7 {nfet 5 4 1 {vs vs n1 VSS}} MS8 {nfet 5 4 1 {n1 n1 VSS VSS}}]
    lassign [solve::sense_node $two $tables tt 7 5.0 1e-9 1] high
    set below [lindex [solve::sense_node $two $tables tt 7 [expr {$high - 0.001}] 1e-9 1] 0]
    set above [lindex [solve::sense_node $two $tables tt 7 [expr {$high + 0.001}] 1e-9 1] 0]
    list [expr {$below == $high - 0.001}] [expr {$above == $high}]
} -result {1 1}

test size-sense-4 {feed units of two lengths stop} -body {
    set sizes [sense_sizes MS7 {nfet 5 4 1 {vs vs VSS VSS}} MS6 {pfet 5 1 1 {vs vbp s1 VDD}}]
    failure {solve::sense_node $sizes $tables tt 7 1.8 1e-9 1}
} -result {tsense_bias: MS5 and MS6 differ in length, the sense feed is one series pair of one unit length}

test size-sense-5 {no sense diode stops} -body {
    failure {solve::sense_node [sense_sizes] $tables tt 7 1.8 1e-9 1}
} -result {tsense_bias: no sense diode MS7}

# By hand: MS2 (one 4 um unit) at VDD - vs from its table, over MS3 (one
# 1 um unit of the vbn line, a unit being the stack current over MbN1's two)
test size-sense-6 {release is MS2's current at VDD - vs over MS3's} -body {
    set sizes [small_sizes]
    set bias [solve::bias $sizes $tables tt 7 1.8]
    set table [device_table::load [file join $tables pfet_l4_tt.tsv]]
    set leak [device_table::current $table 7 0.0 [expr {1.8 - [dict get $bias vs]}]]
    set hand [expr {$leak / ([dict get $bias istack] / 2)}]
    format %.6f [expr {[dict get $bias release] / $hand}]
} -result 1.000000

# The search on the small spec, with the release share just above and just
# below the greatest share of the stack it picks
proc greatest_release {spec devices} {
    lassign [size::supplies $spec] - - high
    set greatest 0.0
    foreach temp [size::extracted_temps $spec] {
        set greatest [expr {max($greatest, [dict get [solve::bias [dict create tsense_bias $devices] $::tables tt $temp $high] release])}]
    }
    return $greatest
}

# count and unit length of the sense diodes
proc diodes_of {devices} {
    set count 0
    while {[dict exists $devices MS[expr {$count + 7}]]} {
        incr count
    }
    list $count [lindex [dict get $devices MS7] 2]
}

test size-sense-7 {the search keeps its stack just inside the release and changes it just outside} -body {
    solve::forget
    set spec [spec::read $small]
    set chosen [size::design_bias $spec $tables]
    set greatest [greatest_release $spec $chosen]
    set saved $size::release
    try {
        set size::release [expr {$greatest * 1.001}]
        set inside [size::design_bias $spec $tables]
        set size::release [expr {$greatest * 0.999}]
        set outside [catch {size::design_bias $spec $tables} result]
        if {!$outside} {
            set outside [expr {[diodes_of $result] ne [diodes_of $chosen]}]
        }
    } finally {
        set size::release $saved
    }
    list [expr {$greatest <= $saved}] [expr {[diodes_of $inside] eq [diodes_of $chosen]}] $outside
} -result {1 1 1}

test size-sense-8 {no stack within the release stops with MS7} -body {
    solve::forget
    set saved $size::release
    try {
        set size::release 1e-30
        failure {size::design_bias [spec::read $small] $tables}
    } finally {
        set size::release $saved
    }
} -result {MS7: no stack of up to 6 sense diodes holds MS2 to 1e-30 of MS3's current at 1.98 V at every corner from -13 to 27 C}

# From a segment 20 percent short: one pass is not enough, two are
test size-refine-1 {Rb's refinement stops when its passes leave the unit off, and settles with one more} -body {
    solve::forget
    set spec [spec::read $small]
    set devices [size::design_bias $spec $tables]
    set resistor [solve::table $tables xhigh_po "" tt]
    set unit_r [solve::resistance $resistor 7 0.35 1.0]
    set head [solve::resistance $resistor 7 0.35 0.0]
    set short [expr {0.8 * [lindex [dict get $devices Rb] 2]}]
    set saved $size::refine_passes
    try {
        set size::refine_passes 1
        set one [failure {size::refine_resistor $spec $tables $devices $short $unit_r $head}]
        set size::refine_passes 3
        set three [failure {size::refine_resistor $spec $tables $devices $short $unit_r $head}]
    } finally {
        set size::refine_passes $saved
    }
    list $one $three
} -match glob -result {{Rb: 1 passes leave the mirror unit at * nA, not within 0.01 percent of bias_na 6 nA} {no error}}

test size-rows-1 {a current source without sense diodes has no rows} -body {
    set sizes [small_sizes]
    dict unset sizes tsense_bias MS7
    dict unset sizes tsense_bias MS8
    failure {size::rows $sizes}
} -result {tsense_bias: no sense diode MS7 to place}

# the committed CTAT and 2-T sizes
proc committed_cell {cell} {
    dict get [size::read_sizes [file join $::root spice sizes.tcl]] sizes $cell
}

test size-rows-2 {each CTAT stage's rows sit on its A device's source, loads and sinks after them} -body {
    set rows [size::ctat_rows [committed_cell tsense_ctat]]
    list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 2}] \
        [lsearch -all [join [lmap row [lrange $rows 0 1] {lindex $row 1}]] MC1]
} -result {{pfet pfet pfet pfet pfet pfet pfet nfet} {VDD VDD c1 c1 c2 c2 {} {}} 13}

test size-rows-3 {a B device in another well than its A device stops with both names} -body {
    set devices [committed_cell tsense_ctat]
    dict set devices MC4 {pfet 5 0.5 48 {VSS h2 c2 VDD}}
    failure {size::ctat_rows $devices}
} -result {tsense_ctat: MC4's well is not MC3's (c1), and a stage shares one well}

test size-rows-4 {the 2-T rows hold every unit of M1 and M2 about one centre, on the native device} -body {
    set rows [dict get [size::rows [dict get [size::read_sizes [file join $root spice sizes.tcl]] sizes]] tsense_2t]
    set names [lindex $rows 0 1]
    list [llength $rows] [lindex $rows 0 0] [llength [lsearch -all $names M1]] [lsearch -all $names M2] [llength $names]
} -result {1 nvt 26 14 29}

# render.tcl on a copy of spice/, its sizes edited
proc render_copy {name edit} {
    set folder [file join [scratch $name] spice]
    file mkdir $folder
    file copy -force [file join $::root spice render.tcl] $folder
    write_file [file join $folder sizes.tcl] [string map $edit [read_file [file join $::root spice sizes.tcl]]]
    set status [catch {exec tclsh [file join $folder render.tcl] [file join $folder out] tsense_ctat 2>@1} output]
    list $status $output $folder
}

test size-render-1 {the CTAT dummies take their row's well net} -body {
    lassign [render_copy size-render-1 {}] status output folder
    set text [read_file [file join $folder out tsense_ctat.spice]]
    list $status [llength [regexp -all -inline -line {^XD\d+ c1 c1 c1 c1 } $text]] [llength [regexp -all -inline -line {^XD\d+ c2 c2 c2 c2 } $text]]
} -result {0 4 4}

test size-render-2 {a device whose body is not its row's well net stops with its name} -body {
    lassign [render_copy size-render-2 {{MC4   {pfet 5 0.5 48 {VSS h2 c2 c1}}} {MC4   {pfet 5 0.5 48 {VSS h2 c2 VDD}}}}] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {render: tsense_ctat: MC4's body is not c1, the well net of its row}}

# Tables missing or garbled

proc table_copy {name} {
    set folder [scratch $name]
    foreach path [glob -directory $::tables *.tsv] {
        file copy $path $folder
    }
    return $folder
}

test size-table-1 {a missing table is named with its length and corner} -body {
    solve::forget
    set folder [table_copy size-table-1]
    file delete [file join $folder nfet_l4_tt.tsv]
    failure {solve::chain [small_sizes] $folder tt 5 1.8 [solve::bias [small_sizes] $folder tt 5 1.8] ptat}
} -match glob -result {no nfet table for L 4 um at corner tt (*size-table-1/nfet_l4_tt.tsv); run multat extract with that length}

test size-table-2 {a garbled table names its line} -body {
    solve::forget
    set folder [table_copy size-table-2]
    set path [file join $folder nfet_l1_tt.tsv]
    set lines [split [read_file $path] \n]
    lset lines 5 [join [lreplace [split [lindex $lines 5] \t] 2 2 x.001] \t]
    write_file $path [join $lines \n]
    failure {solve::bias [small_sizes] $folder tt 5 1.8}
} -match glob -result {*nfet_l1_tt.tsv line 6: 'x.001' is not a number}

test size-table-3 {a temperature outside the table is refused} -body {
    solve::forget
    failure {solve::bias [small_sizes] $tables tt 40 1.8}
} -result {temperature 40 is outside the table (-13 to 27)}

# Whole runs

proc run_size {name spec} {
    set folder [scratch $name]
    solve::forget
    set result [failure {size::size [spec::read $spec] $spec $::tables $folder [file join $folder sizes.tcl]}]
    list $result [listing $folder]
}

proc listing {folder} {
    lsort [glob -nocomplain -directory $folder -tails *]
}

test size-run-1 {the small spec sizes and writes sizes and predictions} -body {
    set folder [scratch size-run-1]
    solve::forget
    set summary [size::size [spec::read $small] tests/cases/size/small.spec $tables $folder [file join $folder sizes.tcl] core]
    set first [lindex [split [read_file [file join $folder sizes.tcl]] \n] 0]
    set table [table::read [file join $folder ptat_tt.tsv]]
    list $first [listing $folder] [dict get $table title] [string match "*note: ctat: VCTAT 0.650 V*out of reach*" $summary]
} -result {{# generated by bin/multat size -parts core tests/cases/size/small.spec; do not edit, change the spec and run it again} {bias_tt.tsv ctat_tt.tsv devices_tt.tsv ptat_tt.tsv sense2t_tt.tsv sizes.tcl} {generated by bin/multat size -parts core tests/cases/size/small.spec (tsense_ptat, corner tt, process tt)} 1}

test size-run-2 {check passes on what size wrote} -body {
    set folder [file join $root build extract test size-run-1]
    solve::forget
    set summary [size::check [spec::read $small] tests/cases/size/small.spec $tables $folder [file join $folder sizes.tcl] core]
    string match "*tt * 0.3505 *" $summary
} -result 1

test size-run-3 {with the delay path the small spec stops on the CTAT follower's gate and writes nothing} -body {
    set folder [scratch size-run-3]
    solve::forget
    delay::forget
    set message [failure {size::size [spec::read $small] tests/cases/size/small.spec $tables $folder [file join $folder sizes.tcl]}]
    list [lindex [split $message \n] 0] [string match "*\n  MFC: gate * V above VDD less 4 VT (* V) at tt * C (worst of 5 points)*" $message] [listing $folder]
} -match glob -result {{the delay path misses * invariants:} 1 {}}

test size-run-4 {-parts takes all or core} -body {
    failure {size::size [spec::read $small] small.spec $tables [scratch size-run-4] x.tcl delay}
} -result {-parts 'delay' is neither all nor core}

test size-run-5 {check of the whole sensor on core sizes names the missing delay cell} -body {
    set folder [file join $root build extract test size-run-1]
    failure {size::check [spec::read $small] small.spec $tables [scratch size-run-5] [file join $folder sizes.tcl]}
} -match glob -result {*sizes.tcl: no sizes for tsense_delay_p, so the delay path cannot be checked; -parts core checks the core alone}

test size-stages-1 {one PTAT stage cannot meet the target: stop, write nothing} -body {
    set folder [scratch size-stages-1]
    set text [read_file $small]
    write_file [file join $folder one.spec] [string map {{ptat 2 ctat 3} {ptat 1 ctat 3}} $text]
    set out [file join $folder out]
    solve::forget
    set message [failure {size::size [spec::read [file join $folder one.spec]] one.spec $tables $out [file join $out sizes.tcl]}]
    list $message [file exists $out]
} -match glob -result {{ptat: 1 stages cannot reach VPTAT 0.350 V at tt 5 C within 48 units per device (eq. 4); the nearest is 0.* V} 0}

test size-check-1 {check stops on MP2 at the ratio limit and writes no prediction} -body {
    set folder [scratch size-check-1]
    set sizes [small_sizes]
    dict set sizes tsense_ptat MP2 [list nfet [expr {5.0 / (126 * 112)}] 4 14 {g1 g1 v1 VSS}]
    write_file [file join $folder sizes.tcl] [size::sizes_text $sizes [size::rows [ptat_sizes]] test]
    set out [file join $folder out]
    solve::forget
    set message [failure {size::check [spec::read $small] small.spec $tables $out [file join $folder sizes.tcl] core}]
    list $message [file exists $out]
} -match glob -result {{MP2: eq. 4 ratio condition fails in stage 1, I_MP1 (W/L)MP2 / (I_MP2 (W/L)MP1) = 0.008929 is not above 1} 0}

cleanupTests
