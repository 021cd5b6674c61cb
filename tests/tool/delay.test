# Delay path of multat size: converter, threshold, window, code, residuals,
# cycle current and the invariants, on hand values and the committed tables

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

# the resistor converter's tests hold its own figures of the first plan
set spec [spec::check [edited {{delay converter} xhigh_po {delay delay_us} 530 {delay tx_band_c} {25 27} {size design_c} 26}]]
set tables [file join $root tests cases extract]
set period 0.4e-6

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Results of one corner that meet every invariant of spec/tsense.spec;
# changes are {path value} pairs into the corner's extracted set
proc results {args} {
    set points {}
    foreach temp {-10 -2.5 5 12.5 20} {
        dict set points $temp [dict create \
            p {gate 1.4 headroom 0.4 vds 0.3 delay 500e-6} \
            c {gate 1.5 headroom 0.3 vds 0.3 delay 400e-6} \
            window 100e-6]
    }
    set item [dict create temps {-10 -2.5 5 12.5 20} points $points \
        codes {250 200 150 100 50} tx 26.0 gain {8.0 12.5} \
        late {600e-6 -10} residual_two {0.1 5} current {200e-9 20 500e-6} \
        startup {30e-6 bias} startup_temp -10]
    foreach {path value} $args {
        dict set item {*}$path $value
    }
    return [dict create ss [dict create extracted $item]]
}

# context of one resistor path point: the PTAT input at vin
proc resistor_context {devices folder vin set} {
    dict create devices $devices sizes {} spec {} folder $folder corner tt temp 7 vdd 1.8 \
        point [dict create ptat [dict create output $vin] bias {punit 6e-9 nunit 6e-9}] set $set
}

proc checked {args} {
    delay::check $::spec [results {*}$args]
}

# Code: rising clock edges inside the window

test delay-code-1 {code against a count of clock edges, 10.3 to 49.9 us} -body {
    # edges at 10.4, 10.8, ... 49.6 us: (49.6 - 10.4) / 0.4 + 1 = 99
    set count 0
    for {set k 0} {$k * 0.4 <= 60} {incr k} {
        set edge [expr {$k * 0.4}]
        if {$edge > 10.3 && $edge <= 49.9} {
            incr count
        }
    }
    list [delay::code 10.3e-6 49.9e-6 $period] $count
} -result {99 99}

test delay-code-2 {code is the same with the edges given in either order} -body {
    list [delay::code 49.9e-6 10.3e-6 $period] [delay::code 10.3e-6 49.9e-6 $period]
} -result {99 99}

test delay-code-3 {a window inside one clock period reads 0, one edge across reads 1} -body {
    list [delay::code 10.5e-6 10.7e-6 $period] [delay::code 10.7e-6 10.9e-6 $period]
} -result {0 1}

test delay-done-1 {done comes on the first clock edge after the late edge} -body {
    format %.4f [expr {[delay::done 400.1e-6 $period] * 1e6}]
} -result 400.4000

# Eq. 9 against eq. 6

test delay-eq9-1 {eq. 9 against eq. 6 for delays linear in temperature, 5 K from t0} -body {
    # tp0 500 us, tc0 450 us, kp 0.3 %/K, kc 0.35 %/K: slope 1.5 + 1.575 us/K
    lassign [delay::eq9 500e-6 450e-6 0.003 0.0035] offset slope
    set eq9 [expr {($offset - $slope * 5) * 1e6}]
    set tp [expr {500 * (1 - 0.003 * 5)}]
    set tc [expr {450 * (1 + 0.0035 * 5)}]
    list [format %.4f $eq9] [format %.4f [expr {$tp - $tc}]] [format %.4f [expr {$slope * 1e6}]]
} -result {34.6250 34.6250 3.0750}

test delay-eq9-2 {a flipped window or a doubled slope misses the hand value} -body {
    lassign [delay::eq9 450e-6 500e-6 0.003 0.0035] offset slope
    expr {abs(($offset - $slope * 5) * 1e6 - 34.625) > 10}
} -result 1

# Residuals

test delay-residual-1 {two-point residual of a quadratic window against its closed form} -body {
    # W = 300 - 10 T + 0.02 T^2 us: gain 294 / 30 us/K, residual
    # 0.02 * 15 * 15 / 9.8 = 0.45918 C at 5 C
    set temps {}
    set windows {}
    for {set temp -10.0} {$temp <= 20} {set temp [expr {$temp + 2.5}]} {
        lappend temps $temp
        lappend windows [expr {(300 - 10 * $temp + 0.02 * $temp * $temp) * 1e-6}]
    }
    lassign [delay::residual_two $temps $windows -10 20] error temp
    list [format %.5f $error] $temp
} -result {0.45918 5.0}

test delay-residual-2 {a straight window leaves no residual} -body {
    set temps {-10 5 20}
    lassign [delay::residual_two $temps {400e-6 250e-6 100e-6} -10 20] error
    format %.6f $error
} -result 0.000000

test delay-residual-3 {one-point trim with a gain 10 percent low reads 10 percent wide} -body {
    # window slope 10 us/K, trim gain 9 us/K: at -10 C, 5 - 150 / 9 + 10,
    # and the same with the other sign at 20 C
    lassign [delay::residual_one {-10 5 20} {400e-6 250e-6 100e-6} -10 20 5 9e-6] error temp
    list [format %.4f $error] $temp
} -result {-1.6667 -10}

test delay-residual-4 {a window missing at a trim point fails} -body {
    failure {delay::residual_two {-10 5} {400e-6 250e-6} -10 20}
} -result {no window predicted at 20 C}

test delay-residual-5 {equal windows at both trim points cannot be trimmed} -body {
    failure {delay::residual_two {-10 5 20} {100e-6 90e-6 100e-6} -10 20}
} -result {the window is the same at -10 and 20 C, so no trim can read it}

# Gain and greatest picks

test delay-gain-1 {least gain, the flatter step second} -body {
    lassign [delay::least_gain {0 7.5 15} {100e-6 70e-6 46e-6} $period] gain temp
    list [format %.4f $gain] $temp
} -result {8.0000 7.5}

test delay-gain-2 {least gain, the flatter step first} -body {
    lassign [delay::least_gain {0 7.5 15} {100e-6 76e-6 46e-6} $period] gain temp
    list [format %.4f $gain] $temp
} -result {8.0000 0}

test delay-largest-1 {greatest of unequal values in both orders} -body {
    list [delay::largest {{2 a} {3 b}}] [delay::largest {{3 b} {2 a}}]
} -result {{3 b} {3 b}}

test delay-largest-2 {no values fails} -body {
    failure {delay::largest {}}
} -result {no values to take the greatest of}

# Supply charge of a repeated cycle

test delay-cycle-1 {cycle charge against a hand sum of C dV, pfet-input buffers} -body {
    # done 400.4 us, cycle 403.6 us; steady 100 nA: 40.36 pC
    # Cp 10 pF at 20 nA: falls 0.8008 V, refill 8.008 pC, 0.064 pC at precharge, starve 12 nA x 0.3 us
    # Cc 10 pF at 25 nA: falls 1.001 V, refill 10.01 pC, 0.08 pC at precharge, starve 12 nA x 80.4 us
    lassign [delay::cycle_charge 1.8 $period 3.2e-6 100e-9 \
        {{10e-12 20e-9 0.35 400.1e-6 12e-9} {10e-12 25e-9 0.5 320e-6 12e-9}} pfet] cycle charge
    set hand [expr {40.36 + 8.008 + 0.064 + 0.0036 + 10.01 + 0.08 + 0.9648}]
    list [format %.4f [expr {$cycle * 1e6}]] [format %.4f [expr {$charge * 1e12}]] [format %.4f $hand]
} -result {403.6000 59.4904 59.4904}

test delay-cycle-2 {a capacitor that falls to its follower's source stops there; nfet-input starve from precharge to edge} -body {
    # 1 pF at 20 nA for 400.4 us would fall 8 V: refill 1 pF x (1.8 - 0.35)
    lassign [delay::cycle_charge 1.8 $period 3.2e-6 0 {{1e-12 20e-9 0.35 400.1e-6 10e-9}} nfet] cycle charge
    set hand [expr {1.45 + 20e-3 * 3.2 + 10e-3 * (400.1 + 3.2)}]
    list [format %.4f [expr {$charge * 1e12}]] [format %.4f $hand]
} -result {5.5470 5.5470}

# Threshold, capacitance and converter on the committed tables

test delay-threshold-1 {at the extracted starve current the threshold is the table's} -body {
    delay::forget
    set table [table::read [file join $tables buffer_tt.tsv]]
    set expected [lindex [table::column $table vm_p_v] 1]
    set temp [lindex [table::column $table temp_c] 1]
    near [delay::threshold $spec $tables tt $temp pfet 10e-9] $expected 1e-9
} -result ok

test delay-threshold-2 {twice the starve current lowers a pfet input's threshold by eta VT ln 2} -body {
    delay::forget
    set base [delay::threshold $spec $tables tt 7 pfet 10e-9]
    set unit [solve::table $tables pfet 1 tt]
    set eta [lindex [solve::operating $unit 7 0.0 20e-9 1.0] 1]
    near [expr {$base - [delay::threshold $spec $tables tt 7 pfet 20e-9]}] \
        [expr {$eta * [solve::thermal_voltage 7] * log(2)}] 1e-9
} -result ok

test delay-threshold-3 {twice the starve current raises an nfet input's threshold} -body {
    delay::forget
    expr {[delay::threshold $spec $tables tt 7 nfet 20e-9] > [delay::threshold $spec $tables tt 7 nfet 10e-9]}
} -result 1

test delay-threshold-4 {a missing buffer table fails} -body {
    delay::forget
    failure {delay::threshold $spec [scratch delay_empty] tt 7 pfet 10e-9}
} -match glob -result {no buffer table for corner tt (*buffer_tt.tsv); run multat extract}

test delay-capacitance-1 {MIM capacitance from the area and perimeter terms} -body {
    delay::forget
    set folder [scratch delay_mim]
    write_file [file join $folder mim_tt.tsv] "# generated by hand for this test\narea_ff_um2\tperimeter_ff_um\n2.0\t0.1\n"
    # 3 x (2.0 x 100 + 0.1 x 40) fF
    format %.3f [expr {[delay::capacitance $folder tt {mim 10 10 3 {ramp VSS}}] * 1e15}]
} -result 612.000

test delay-capacitance-3 {a garbled MIM table fails} -body {
    delay::forget
    set folder [scratch delay_mim_garbled]
    write_file [file join $folder mim_tt.tsv] "# generated by hand for this test\narea_ff_um2\tperimeter_ff_um\ntwo\t0.1\n"
    failure {delay::capacitance $folder tt {mim 10 10 3 {ramp VSS}}}
} -match glob -result {*mim_tt.tsv line 3: 'two' is not a number}

test delay-capacitance-2 {a missing MIM table fails} -body {
    delay::forget
    failure {delay::capacitance [scratch delay_empty] tt {mim 10 10 3 {ramp VSS}}}
} -match glob -result {no mim table for corner tt *}

test delay-gate-1 {gate capacitance at an extracted length, and straight between two} -body {
    delay::forget
    set folder [scratch delay_gate]
    write_file [file join $folder gate_tt.tsv] "# generated by hand for this test\ndevice\tw_um\tl_um\tvgs_v\tcgg_ff\tcgg_off_ff\nnfet\t5\t4\t0.65\t42\t27\nnfet\t5\t1\t0.65\t12\t8\n"
    # 12 + (42 - 12) / 3 fF at 2 um
    list [format %.3f [expr {[delay::gate_capacitance $folder tt nfet 1] * 1e15}]] \
        [format %.3f [expr {[delay::gate_capacitance $folder tt nfet 2] * 1e15}]]
} -result {12.000 22.000}

test delay-gate-2 {a length outside the table, a type it lacks and a missing table fail} -body {
    delay::forget
    set folder [file join $root build extract test delay_gate]
    list [failure {delay::gate_capacitance $folder tt nfet 0.5}] [failure {delay::gate_capacitance $folder tt pfet 1}] \
        [failure {delay::gate_capacitance [scratch delay_nogate] tt nfet 1}]
} -match glob -result {{the gate table for corner tt holds nfet lengths 1 to 4 um, not 0.5 um} {the gate table for corner tt has no pfet} {no gate table for corner tt (*gate_tt.tsv); run multat extract}}

test delay-terminal-1 {drain and source capacitance straight between lengths, and a table without them fails} -body {
    delay::forget
    set folder [scratch delay_terminal]
    write_file [file join $folder gate_tt.tsv] "# generated by hand for this test\ndevice\tw_um\tl_um\tvgs_v\tcgg_ff\tcgg_off_ff\tcdd_ff\tcss_ff\nnfet\t5\t1\t0.65\t12\t8\t1.7\t7.8\nnfet\t5\t4\t0.65\t42\t27\t2.0\t29.1\n"
    # at 2 um a third of the way: 1.7 + 0.3 / 3 and 7.8 + 21.3 / 3 fF
    set drain [format %.3f [expr {[delay::terminal_capacitance $folder tt nfet 2 cdd_ff] * 1e15}]]
    set source [format %.3f [expr {[delay::terminal_capacitance $folder tt nfet 2 css_ff] * 1e15}]]
    delay::forget
    set garbled [scratch delay_terminal_garbled]
    write_file [file join $garbled gate_tt.tsv] "# generated by hand for this test\ndevice\tw_um\tl_um\tvgs_v\tcgg_ff\tcgg_off_ff\tcdd_ff\tcss_ff\nnfet\t5\t1\t0.65\t12\t8\tmany\t7.8\n"
    list $drain $source [failure {delay::terminal_capacitance [file join $root build extract test delay_gate] tt nfet 1 cdd_ff}] \
        [failure {delay::terminal_capacitance $garbled tt nfet 1 cdd_ff}]
} -match glob -result {1.800 14.900 {the gate table for corner tt has no column cdd_ff; run multat extract} {*gate_tt.tsv line 3: 'many' is not a number}}

test delay-drive-1 {kick current of a unit against the EKV interpolation by hand} -body {
    solve::forget
    set table [solve::table $tables pfet 4 tt]
    lassign [lindex [solve::points $table 7 0.0] 0] - - - eta - ispec vth
    set vt [solve::thermal_voltage 7]
    # strong inversion: IC = ((vgs - vth) / (2 eta VT))^2 to within 1 percent at 1.8 V
    set square [expr {(1.8 - $vth) / (2 * $eta * $vt)}]
    set ratio [expr {[delay::drive $table 7 2 1.8] / (2 * $ispec * $square * $square)}]
    expr {abs($ratio - 1) < 0.05}
} -result 1

test delay-settle-1 {one line settles in 4.6 time constants; a cascade adds the others} -body {
    list [format %.2f [delay::settle {2.0}]] [format %.2f [delay::settle {1.0 3.0 2.0}]] [format %.2f [delay::settle {3.0 1.0 2.0}]]
} -result {9.20 16.80 16.80}

test delay-factor-1 {card factor at -10 C against the card's tc1 and tc2 by hand} -body {
    # 1 + (-2.47e-3)(-35) + 2.7e-6 (35^2)
    format %.7f [converter::factor {card_tc1 -2.47e-3 card_tc2 2.7e-6} -10 card]
} -result 1.0897575

test delay-factor-2 {the extracted set is flat, an unknown set fails} -body {
    list [converter::factor {} -10 extracted] [failure {converter::factor {} -10 silicon}]
} -result {1.0 {unknown resistor set 'silicon' (known: extracted card)}}

test delay-vgs-1 {above the table's source-bulk range the body effect carries on straight} -body {
    solve::forget
    set table [solve::table $tables nfet 1 tt]
    set top [converter::vgs $table 7 1.2 10e-9 1]
    set below [converter::vgs $table 7 1.0 10e-9 1]
    near [converter::vgs $table 7 1.4 10e-9 1] [expr {2 * $top - $below}] 1e-9
} -result ok

test delay-source-1 {the follower's source plus its gate-source voltage at source / R is the gate} -body {
    solve::forget
    set table [solve::table $tables nfet 1 tt]
    set source [converter::follower_source $table 7 1.2 4 15e6]
    near [expr {$source + [converter::vgs $table 7 $source [expr {$source / 15e6}] 4]}] 1.2 1e-4
} -result ok

test delay-converter-1 {a path without its resistor fails naming it} -body {
    failure {converter::current xhigh_po p [resistor_context {MFP {nfet 5 1 4 {}} MRP {nfet 5 1 1 {}} MGP {pfet 5 4 1 {}} MKP {nfet 5 1 1 {}}} \
        $tables 0.35 extracted]}
} -result {the p path has no resistor Rp}

test delay-converter-2 {a missing resistor table fails} -body {
    solve::forget
    set folder [scratch delay_noresistor]
    foreach name {nfet_l1_tt.tsv pfet_l4_tt.tsv} {
        file copy [file join $tables $name] $folder
    }
    failure {converter::current xhigh_po p [resistor_context {MFP {nfet 5 1 4 {}} MRP {nfet 5 1 1 {}} MGP {pfet 5 4 1 {}} MKP {nfet 5 1 1 {}} Rp {xhigh_po 0.35 100 10 {}}} \
        $folder 0.35 extracted]}
} -match glob -result {no xhigh_po table for corner tt *}

test delay-converter-3 {Ip is the follower's source over Rp, and the card's set at 7 C draws more} -body {
    solve::forget
    set devices {MFP {nfet 5 1 4 {}} MRP {nfet 5 1 1 {}} MGP {pfet 5 4 1 {}} MKP {nfet 5 1 1 {}} Rp {xhigh_po 0.35 100 20 {}}}
    set flat [converter::current xhigh_po p [resistor_context $devices $tables 0.35 extracted]]
    set card [converter::current xhigh_po p [resistor_context $devices $tables 0.35 card]]
    list [near [expr {[dict get $flat source] / [dict get $flat resistance]}] [dict get $flat current] 1e-15] \
        [expr {[dict get $card current] < [dict get $flat current]}] [dict get $flat injected]
} -result {ok 1 0.0}

# Switched converters: node A over a converter period

# node A by Euler steps of dV/dt = i0 exp(-(V - v0) / a) / C, the sharing at
# the start of phase 1 included, until the period repeats
proc orbit_steps {i0 v0 a switched smoothing period phase steps} {
    set v $v0
    for {set cycle 0} {$cycle < 400} {incr cycle} {
        set start $v
        set v [expr {$v * $smoothing / ($smoothing + $switched)}]
        set dt [expr {$period / $steps}]
        set sum 0.0
        set drawn 0.0
        for {set k 0} {$k < $steps} {incr k} {
            set t [expr {$k * $dt}]
            set c [expr {$t < $phase ? $smoothing + $switched : $smoothing}]
            if {$t < $phase && $t + $dt >= $phase} {
                set sampled $v
            }
            set current [expr {$i0 * exp(-($v - $v0) / $a)}]
            set sum [expr {$sum + $v * $dt}]
            set drawn [expr {$drawn + $current * $dt}]
            set v [expr {$v + $dt * $current / $c}]
        }
        if {abs($v - $start) < 1e-9} {
            break
        }
    }
    return [list $start $sampled [expr {$sum / $period}] [expr {$drawn / $period}]]
}

test delay-orbit-1 {node A over a period: the closed form against small steps} -body {
    # 10 nA at 0.3 V, a = 36 mV, 220 fF switched against 1 pF, 6.4 us with a 2.8 us phase
    lassign [converter::orbit 10e-9 0.3 0.036 220e-15 1e-12 6.4e-6 2.8e-6] start low sampled mean
    lassign [orbit_steps 10e-9 0.3 0.036 220e-15 1e-12 6.4e-6 2.8e-6 20000] step_start step_sampled step_mean
    list [near $start $step_start 2e-5] [near $sampled $step_sampled 2e-5] [near $mean $step_mean 2e-5] \
        [near $low [expr {$start / 1.22}] 1e-12]
} -result {ok ok ok ok}

test delay-orbit-2 {the switched capacitor takes exactly what the copy gives over a period} -body {
    lassign [converter::orbit 10e-9 0.3 0.036 220e-15 1e-12 6.4e-6 2.8e-6] start low sampled mean
    lassign [orbit_steps 10e-9 0.3 0.036 220e-15 1e-12 6.4e-6 2.8e-6 20000] - - - drawn
    # charge balance: f Csc V at the end of phase 1 is the device's mean current
    list [near [expr {220e-15 * $sampled / 6.4e-6}] $drawn [expr {2e-4 * $drawn}]] [expr {$start > $sampled && $sampled > $low}]
} -result {ok 1}

test delay-rise-area-1 {the area under V while u rises linearly, against small steps} -body {
    set sum 0.0
    set steps 100000
    for {set k 0} {$k < $steps} {incr k} {
        set t [expr {($k + 0.5) * 1e-6 / $steps}]
        set sum [expr {$sum + (0.3 + 0.036 * log(exp((0.25 - 0.3) / 0.036) + 2e5 * $t)) * 1e-6 / $steps}]
    }
    near [converter::rise_area 0.25 0.3 0.036 2e5 1e-6] $sum 1e-13
} -result ok

test delay-dip-1 {a fast loop holds node A at its regulated value, a slow one lifts the plateau} -body {
    lassign [converter::dip 1.4 0.033 55e-15 500e-15 6.4e-6 2.8e-6 1e-9] fast_plateau fast_sampled drop
    lassign [converter::dip 1.4 0.033 55e-15 500e-15 6.4e-6 2.8e-6 2e-6] slow_plateau slow_sampled
    list [near $fast_plateau 1.4 1e-4] [near $fast_sampled 1.4 1e-4] [near $drop [expr {1.4 * 55.0 / 555.0}] 1e-4] \
        [expr {$slow_plateau > 1.4 && $slow_sampled < $slow_plateau}]
} -result {ok ok ok 1}

test delay-dip-2 {the plateau keeps the mean of exp((V - vreg) / a) at 1} -body {
    lassign [converter::dip 1.4 0.033 55e-15 500e-15 6.4e-6 2.8e-6 2e-6] plateau sampled drop
    set sum 0.0
    set steps 20000
    for {set k 0} {$k < $steps} {incr k} {
        set t [expr {($k + 0.5) * 6.4e-6 / $steps}]
        set sum [expr {$sum + exp(($plateau - $drop * exp(-$t / 2e-6) - 1.4) / 0.033)}]
    }
    near [expr {$sum / $steps}] 1.0 1e-3
} -result ok

# Switched converters: the flipped follower's loop

proc two_poles {args} {
    set figures [dict create gm7 4e-7 gds7 1e-9 gs6 2e-7 gds6 3e-9 ga 2.2e-7 ca 0.5e-12 gx 4e-9 cx 0.1e-12 cz 0 rz 0]
    foreach {key value} $args {
        dict set figures $key $value
    }
    return $figures
}

test delay-loop-1 {two poles: crossing and phase margin against the closed form} -body {
    set figures [two_poles]
    dict with figures {}
    set forward [expr {$gm7 * ($gs6 + $gds6)}]
    # |(ga + j w ca)(gx + j w cx) - gds6 (gs6 + gds6)| = F: with P the real
    # part at DC and Q the slope of the imaginary part, a quadratic in w^2
    set p [expr {$ga * $gx - $gds6 * ($gs6 + $gds6)}]
    set q [expr {$ga * $cx + $ca * $gx}]
    set a [expr {$ca * $ca * $cx * $cx}]
    set b [expr {$q * $q - 2 * $p * $ca * $cx}]
    set c [expr {$p * $p - $forward * $forward}]
    set omega [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - atan2($q * $omega, $p - $omega * $omega * $ca * $cx) * 180 / acos(-1)}]
    lassign [converter::loop $figures] tool_margin tool_omega
    list [near $tool_omega $omega [expr {1e-6 * $omega}]] [near $tool_margin $margin 1e-4] [expr {$margin < 60}]
} -result {ok ok 1}

test delay-loop-2 {the lead network raises the margin of the same loop over 60 degrees, a larger node A lowers it} -body {
    set bare [lindex [converter::loop [two_poles]] 0]
    set lead [lindex [converter::loop [two_poles cz 0.5e-12 rz 3e6]] 0]
    set heavy [lindex [converter::loop [two_poles cz 0.5e-12 rz 3e6 ca 2e-12]] 0]
    list [expr {$lead > 60 && $bare < 60}] [expr {$heavy < $lead}]
} -result {1 1}

test delay-loop-3 {a loop without gain fails, so does one under 1 at DC, and one whose cascode term passes GA gx} -body {
    list [failure {converter::loop [two_poles gm7 2e-9]}] [failure {converter::loop [two_poles gm7 1e-8 gs6 1e-8 ga 1e-6 gx 1e-7]}] \
        [failure {converter::loop [two_poles gx 2.7e-9]}]
} -match glob -result {{the flipped follower's loop has no gain*} {the flipped follower's loop gain * is under 1 at DC} {the flipped follower's loop has no DC operating point*}}

test delay-loop-4 {the cascode term: DC gain against gm7 (gs6 + gds6) / (GA gx - gds6 (gs6 + gds6)) by hand} -body {
    set figures [two_poles]
    # 4e-7 * 2.03e-7 / (2.2e-7 * 4e-9 - 3e-9 * 2.03e-7) = 8.12e-14 / 2.71e-16
    near [converter::magnitude $figures [expr {4e-7 * 2.03e-7}] 0.0] [expr {8.12e-14 / 2.71e-16}] 1e-6
} -result ok

test delay-roots-1 {closed-loop poles of (s + 1)(s + 2)(s + 3) and of s^2 + 2 s + 5} -body {
    set cubic [lsort -real [lmap pole [converter::roots {1 6 11 6}] {format %.9f [lindex $pole 0]}]]
    set pair [lsort -real [lmap pole [converter::roots {1 2 5}] {format %.9f [lindex $pole 1]}]]
    list $cubic $pair
} -result {{-3.000000000 -2.000000000 -1.000000000} {-2.000000000 2.000000000}}

test delay-overshoot-1 {overshoot of a second-order loop against exp(-pi zeta / sqrt(1 - zeta^2))} -body {
    # gx = 0 and no lead: Cx CA s^2 + Cx GA s + F = 0
    set figures [two_poles gx 0 gds6 0 gds7 0]
    dict with figures {}
    set forward [expr {$gm7 * $gs6}]
    set omega [expr {sqrt($forward / ($cx * $ca))}]
    set zeta [expr {$ga / $ca / (2 * $omega)}]
    near [converter::overshoot $figures] [expr {exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}] 1e-6
} -result ok

test delay-overshoot-2 {overshoot with the lead network against a step of the three-node circuit by RK4} -body {
    set figures [two_poles cz 0.5e-12 rz 3e6]
    dict with figures {}
    # C_A a' = 1 - ga a + (gds6 - gm7) x; C_x x' = (gs6 + gds6) a - gx x - (x - z) / rz; C_z z' = (x - z) / rz
    proc derivative {figures state} {
        dict with figures {}
        lassign $state a x z
        list [expr {(1.0 - $ga * $a + ($gds6 - $gm7) * $x) / $ca}] \
            [expr {(($gs6 + $gds6) * $a - $gx * $x - ($x - $z) / $rz) / $cx}] \
            [expr {($x - $z) / ($rz * $cz)}]
    }
    set step 1e-9
    set state {0.0 0.0 0.0}
    set peak 0.0
    for {set index 0} {$index < 40000} {incr index} {
        set k1 [derivative $figures $state]
        set k2 [derivative $figures [lmap v $state d $k1 {expr {$v + 0.5 * $step * $d}}]]
        set k3 [derivative $figures [lmap v $state d $k2 {expr {$v + 0.5 * $step * $d}}]]
        set k4 [derivative $figures [lmap v $state d $k3 {expr {$v + $step * $d}}]]
        set state [lmap v $state d1 $k1 d2 $k2 d3 $k3 d4 $k4 {expr {$v + $step / 6.0 * ($d1 + 2 * $d2 + 2 * $d3 + $d4)}}]
        set peak [expr {max($peak, [lindex $state 1])}]
    }
    set final [expr {($gs6 + $gds6) / ($ga * $gx + ($gm7 - $gds6) * ($gs6 + $gds6))}]
    set simulated [expr {$peak / $final - 1.0}]
    set tool [converter::overshoot $figures]
    list [expr {abs($tool - $simulated) <= 0.002 + 0.01 * $simulated}] [expr {$tool > 0.01}] [format "tool %.4f, RK4 %.4f" $tool $simulated]
} -match glob -result {1 1 *}

test delay-lag-1 {buffer lag against its limits: Q / I + tau for a fast ramp, sqrt(2 tau Q / I) for a slow one} -body {
    delay::forget
    solve::forget
    set devices [dict create MBP {pfet 5 1 1 {first ramp VDD VDD}} MOP1 {pfet 5 1 1 {outp first VDD VDD}} \
        MOP2 {nfet 5 1 1 {outp first VSS VSS}}]
    set load [expr {[delay::gate_capacitance $tables tt pfet 1] + [delay::gate_capacitance $tables tt nfet 1]}]
    set eta [lindex [solve::operating [solve::table $tables pfet 1 tt] 5.0 0.0 6e-9 1] 1]
    set charge [expr {$load * 0.9}]
    set results {}
    foreach rate {1e6 1e2} {
        set tau [expr {$eta * [solve::thermal_voltage 5.0] / $rate}]
        set lag [delay::buffer_lag $tables tt 5.0 1.8 $devices p 6e-9 $rate]
        if {$rate > 1e3} {
            lappend results [near $lag [expr {$charge / 6e-9 + $tau}] [expr {1e-3 * $lag}]]
        } else {
            lappend results [near $lag [expr {sqrt(2 * $tau * $charge / 6e-9)}] [expr {0.02 * $lag}]]
        }
    }
    lappend results [failure {delay::buffer_lag $tables tt 5.0 1.8 $devices p 0.0 1e3}]
} -match glob -result {ok ok {*needs a rising ramp and a starving current*}}

test delay-overshoot-3 {a loop whose figures put a closed-loop pole in the right half plane fails} -body {
    failure {converter::overshoot [two_poles ca -0.5e-12 cz 0.5e-12 rz 3e6]}
} -result {the flipped follower's loop is unstable (a closed-loop pole in the right half plane)}

# Switched converters: charge, copies and mirrors on the committed tables

test delay-charge-1 {f Csc V plus the switches' charge, against the switch table's row} -body {
    solve::forget
    set table [table::read [file join $tables switch_tt.tsv]]
    set row [lsearch -inline -regexp [dict get $table rows] {^nfet\t1\t0.5\t7\t0.3\t}]
    set row [lsearch -inline [lmap item [dict get $table rows] {expr {[lindex $item 0] eq "nfet" && [lindex $item 3] == 7 && abs([lindex $item 4] - 0.3) < 1e-9 ? $item : ""}}] nfet*]
    set q [expr {[lindex $row 5] * 1e-15}]
    # 200 fF at 0.3 V is 60 fC
    near [converter::charge $tables tt nfet 7 0.3 200e-15] [expr {60e-15 + $q}] 1e-21
} -result ok

test delay-charge-2 {a voltage the switch cannot pass, a missing and a garbled switch table fail} -body {
    set folder [scratch delay_switch_garbled]
    write_file [file join $folder switch_tt.tsv] "# generated by hand for this test\ndevice\tw_um\tl_um\ttemp_c\tv_v\tq_fc\nnfet\t1\t0.5\t7\t0.3\tmany\n"
    list [failure {converter::charge $tables tt nfet 7 1.7 200e-15}] \
        [failure {converter::charge [scratch delay_noswitch] tt nfet 7 0.3 200e-15}] \
        [failure {converter::charge $folder tt nfet 7 0.3 200e-15}]
} -match glob -result {{*1.7 V is outside what the nfet switch passes*} {*switch_tt.tsv: no such table} {*switch_tt.tsv line 3: 'many' is not a number}}

test delay-switch-size-1 {a pass switch of another size than the table's fails naming it} -body {
    list [failure {converter::switch_matches $tables tt MWP1 {nfet 1 0.5 1 {}}}] \
        [failure {converter::switch_matches $tables tt MWP1 {nfet 2 0.5 1 {}}}]
} -match glob -result {{no error} {MWP1: a nfet switch of 2/0.5 um, but *tests/cases/extract/switch_tt.tsv holds it at 1/0.5 um; run multat extract with the spec's switch block}}

test delay-move-1 {a copy's source moves up to carry less and back down to carry more} -body {
    solve::forget
    solve::voltages $spec
    set table [solve::table $tables nfet 4 tt]
    set up [converter::move $table 7 0.3 10e-9 20 5e-9]
    set down [converter::move $table 7 [expr {0.3 + $up}] 5e-9 20 10e-9]
    set rise [solve::rise $table 7 0.3 10e-9 20 5e-9]
    list [near [expr {$up + $down}] 0 1e-5] [near $up $rise 2e-4] [expr {$up > 0}]
} -result {ok ok 1}

test delay-mirror-1 {a mirror at its diode's drain voltage copies the ratio; higher up it carries more by the drain shift} -body {
    solve::forget
    solve::voltages $spec
    set same [converter::mirrored $tables pfet 4 tt 7 10e-9 1 2.0 0.9 0.9]
    set high [converter::mirrored $tables pfet 4 tt 7 10e-9 1 2.0 1.5 0.9]
    set figures [converter::small_signal $tables pfet 4 tt 7 0.0 10e-9 1 0.9]
    set ic [dict get $figures ic]
    set shift [expr {[solve::drain_shift $tables pfet 4 tt 7 $ic 1.5] - [solve::drain_shift $tables pfet 4 tt 7 $ic 0.9]}]
    list [near $same 20e-9 1e-18] [near $high [expr {20e-9 * exp(-$shift * [dict get $figures gm] / 10e-9)}] 1e-18] [expr {$high > $same}]
} -result {ok ok 1}

test delay-sink-1 {a sink carries nothing at 0 V, 1 - exp(-1) of itself at VT and its copy up high} -body {
    solve::forget
    solve::voltages $spec
    set vt [solve::thermal_voltage 7]
    set full [converter::mirrored $tables nfet 1 tt 7 12e-9 2 1.0 0.6 0.6]
    list [converter::sink_current $tables nfet 1 tt 7 6e-9 2 0.0 0.6] \
        [near [converter::sink_current $tables nfet 1 tt 7 6e-9 2 0.6 0.6] $full 1e-18] \
        [expr {[converter::sink_current $tables nfet 1 tt 7 6e-9 2 $vt 0.6] < $full}]
} -result {0.0 ok 1}

test delay-phases-1 {phases one clock period apart in a period of k clock periods} -body {
    lassign [converter::phases {clock_division 16} 2.5e6] converter_period phase
    list [format %.2f [expr {$converter_period * 1e6}]] [format %.2f [expr {$phase * 1e6}]]
} -result {6.40 2.80}

test delay-cycle-3 {cycle charge of the switched converters against a hand sum} -body {
    # done 400.4 us, cycle 403.6 us, steady 100 nA: 40.36 pC
    # Cp 8 pF, edge at 300 us at 0.95 V, then 10 nA for 100.4 us: 1.0755 V
    #   at done, refill 8.604 pC, 10 nA through the precharge 0.032 pC,
    #   starve 6 nA x (300 + 3.2) us
    # Cc 8 pF, edge at 400.1 us, 12 nA with a 6 nA sink: 0.95045 V,
    #   7.6036 pC, 18 nA x 3.2 us, sink 6 nA x 400.4 us, starve 6 nA x 403.3 us
    lassign [delay::cycle_switched 1.8 $period 3.2e-6 100e-9 \
        {{8e-12 10e-9 300e-6 6e-9 0 0.95} {8e-12 12e-9 400.1e-6 6e-9 6e-9 0.95}} 0.1] cycle charge
    set hand [expr {40.36 + 8.604 + 0.032 + 6e-3 * 303.2 + 7.6036 + 18e-3 * 3.2 + 6e-3 * 400.4 + 6e-3 * 403.3}]
    list [format %.4f [expr {$cycle * 1e6}]] [format %.4f [expr {$charge * 1e12}]] [format %.4f $hand]
} -result {403.6000 63.2986 63.2986}

test delay-cycle-4 {a ramp that keeps rising after its edge stops 4 VT under VDD} -body {
    # the first ramp would reach 0.95 + 10 nA x 200.4 us / 1 pF = 2.954 V
    lassign [delay::cycle_switched 1.8 $period 0 0 {{1e-12 10e-9 100e-6 0 0 0.95} {1e-12 0 300e-6 0 0 0.5}} 0.1] cycle charge
    format %.4f [expr {$charge * 1e12}]
} -result 2.2000

# Switched converters: invariants

proc switched_results {args} {
    set points {}
    foreach temp {-10 -2.5 5 12.5 20} {
        dict set points $temp [dict create \
            p {vds {MD1 0.3 MD3 0.8} headroom {MWP1 0.4 MWP2 0.8 MQP 0.8} delay 500e-6} \
            c {vds {MD6 0.4 MD7 0.4 MD9 0.7 MD8 0.8} headroom {MWC1 0.3 MWC2 0.8 MQC 0.8} margin 70 delay 400e-6} \
            window 100e-6]
    }
    set item [dict create temps {-10 -2.5 5 12.5 20} points $points \
        codes {250 200 150 100 50} tx 26.0 gain {8.0 12.5} \
        late {600e-6 -10} residual_two {0.1 5} current {200e-9 20 500e-6} \
        startup {30e-6 bias} startup_temp -10]
    foreach {path value} $args {
        dict set item {*}$path $value
    }
    return [dict create ss [dict create extracted $item]]
}

set switched_spec [spec::check [edited {{delay tx_band_c} {25 27} {size design_c} 26}]]

proc switched_checked {args} {
    delay::check $::switched_spec [switched_results {*}$args]
}

test delay-switched-check-1 {switched results inside every limit pass} -body {
    switched_checked
} -result {}

test delay-switched-check-2 {MD1's Vds just over and just under 4 VT and the design margin at -10 C} -body {
    # 4 VT at -10 C is 90.7 mV, so the floor is 140.7 mV
    list [switched_checked {points -10 p vds MD1} 0.141] [switched_checked {points -10 p vds MD1} 0.140]
} -result {{} {{MD1: Vds 140 mV under 4 VT and the 50 mV design margin (141 mV) at ss -10 C}}}

test delay-switched-check-3 {a switch's gate drive just over and just under the floor at 20 C} -body {
    # 4 VT at 20 C is 101.0 mV
    list [switched_checked {points 20 c headroom MWC1} 0.152] [switched_checked {points 20 c headroom MWC1} 0.150]
} -result {{} {{MWC1: gate drive 150 mV over threshold when on, under 4 VT and the 50 mV design margin (151 mV) at ss 20 C}}}

test delay-switched-check-4 {the phase margin at 60 degrees passes, just under stops} -body {
    list [switched_checked {points 5 c margin} 60.0] [switched_checked {points 5 c margin} 59.9]
} -result {{} {{MD7: the flipped follower's phase margin is 59.9 degrees at ss 5 C, under 60}}}

test delay-switched-check-5 {the worst of two failing margins is named, in both orders} -body {
    list [switched_checked {points -10 c margin} 50 {points 20 c margin} 40] \
        [switched_checked {points -10 c margin} 40 {points 20 c margin} 50]
} -result {{{MD7: the flipped follower's phase margin is 40.0 degrees at ss 20 C, under 60 (worst of 2 points)}} {{MD7: the flipped follower's phase margin is 40.0 degrees at ss -10 C, under 60 (worst of 2 points)}}}

test delay-switched-check-6 {the least of two failing Vds is named, in both orders} -body {
    list [switched_checked {points -10 c vds MD7} 0.12 {points 12.5 c vds MD7} 0.10] \
        [switched_checked {points -10 c vds MD7} 0.10 {points 12.5 c vds MD7} 0.12]
} -result {{{MD7: Vds 100 mV under 4 VT and the 50 mV design margin (148 mV) at ss 12.5 C (worst of 2 points)}} {{MD7: Vds 100 mV under 4 VT and the 50 mV design margin (141 mV) at ss -10 C (worst of 2 points)}}}

test delay-switched-spec-1 {the converter's clock division: 4 passes, 2 and an odd one stop} -body {
    list [verdict [edited {{delay switched clock_division} 4}]] [verdict [edited {{delay switched clock_division} 2}]] \
        [verdict [edited {{delay switched clock_division} 17}]]
} -result {ok {key 'delay switched clock_division': 2 must be even and at least 4, so that both phases last a clock period or more} {key 'delay switched clock_division': 17 must be even and at least 4, so that both phases last a clock period or more}}

test delay-switched-spec-2 {a missing converter block, a missing smoothing capacitor and an unknown knob stop naming the key} -body {
    list [verdict [edited {} {{delay switched}}]] [verdict [edited {} {{delay switched smoothing_pf ctat}}]] \
        [verdict [edited {{delay switched gain} 2}]]
} -match glob -result {{key 'delay switched': missing: the knobs of the switched converter} {key 'delay switched smoothing_pf ctat': missing} {key 'delay switched gain': unknown key *}}

test delay-switched-spec-3 {phase margin and the switched MIM unit just inside and just past their limits} -body {
    list [verdict [edited {{delay phase_margin_deg} 89.9}]] [verdict [edited {{delay phase_margin_deg} 90}]] \
        [verdict [edited {{delay switched switched_unit_um} 2}]] [verdict [edited {{delay switched switched_unit_um} 1.9}]] \
        [verdict [edited {{delay switched ctat_density} 0}]]
} -result {ok {key 'delay phase_margin_deg': 90.0 must lie between 0 and 90 degrees} ok {key 'delay switched switched_unit_um': 1.9 is below the minimum of 2} {key 'delay switched ctat_density': 0 must be above 0}}

test delay-switched-spec-4 {the delay mirrors' length must be an extracted pfet unit} -body {
    list [verdict [edited {{delay switched mirror_l_um} 4}]] [verdict [edited {{delay switched mirror_l_um} 2}]]
} -result {ok {key 'delay switched mirror_l_um': 2 um is not one of the extracted pfet unit lengths 0.5 1 4 8 (unit pfet l_um)}}

# The whole path on the small tables

test delay-design-1 {Tx lands at design_c at tt, eq. 9 meets eq. 6 at T0, and the follower chains start up after their own} -body {
    solve::forget
    delay::forget
    set small [spec::read [file join $root tests cases size small.spec]]
    lassign [size::design $small $tables] core
    lassign [delay::design $small $tables $core] sizes notes
    set predictions [size::predict $small $sizes $tables]
    set results [delay::predict $small $sizes $tables $predictions]
    set item [dict get $results tt extracted]
    set eq9 [dict get $item eq9]
    set t0 [dict get $eq9 t0]
    set w6 [dict get [delay::point $item $t0] window]
    set point [size::point $sizes $tables tt 7 1.8]
    lassign [delay::startup $small $sizes $tables tt 7 1.8 $point] slowest sums
    set by [dict create {*}[concat {*}[lmap sum $sums {list [lindex $sum 1] [lindex $sum 0]}]]]
    list [format %.2f [dict get $item tx]] [expr {abs([dict get $eq9 offset] - $w6) < 1e-12}] \
        [lsort [dict keys $by]] \
        [expr {[dict get $by {ptat follower}] > [dict get $by ptat] && [dict get $by ptat] > [dict get $by bias]}] \
        [lindex [dict get $sizes tsense_delay_c MFC] 2] $notes
} -result {25.99 1 {bias ctat {ctat follower} ptat {ptat follower}} 1 1 {{delay: no nfet unit length keeps both follower gates 50 mV under VDD less 4 VT; the shortest, 1 um, gives the lowest gates}}}

test delay-check-14 {results without a start-up sum fail rather than pass} -body {
    set item [dict get [results] ss extracted]
    dict unset item startup
    expr {[catch {delay::check $spec [dict create ss [dict create extracted $item]]}] == 1}
} -result 1

# Invariants, each just inside and just past its limit

test delay-check-1 {results inside every limit pass} -body {
    checked
} -result {}

test delay-check-2 {follower gate just under and just over VDD less 4 VT} -body {
    set floor [size::vt_floor -10]
    list [checked {points -10 c headroom} [expr {$floor + 1e-4}]] \
        [checked {points -10 c headroom} [expr {$floor - 1e-4}] {points -10 c gate} 1.71]
} -result {{} {{MFC: gate 1.710 V above VDD less 4 VT (1.709 V) at ss -10 C}}}

test delay-check-3 {follower Vds at the buffer threshold just over and just under 4 VT} -body {
    set floor [size::vt_floor 20]
    list [checked {points 20 p vds} [expr {$floor + 1e-4}]] \
        [checked {points 20 p vds} [expr {$floor - 1e-4}]]
} -result {{} {{MFP: Vds 101 mV at the buffer threshold, below 4 VT 101 mV at ss 20 C}}}

test delay-check-4 {the worst of two failing points is named, in both orders} -body {
    set floor [size::vt_floor -10]
    set low [expr {$floor - 0.2}]
    set lower [expr {$floor - 0.3}]
    list [checked {points -10 c headroom} $low {points -10 c gate} 1.8 {points 20 c headroom} $lower {points 20 c gate} 1.9] \
        [checked {points -10 c headroom} $lower {points -10 c gate} 1.9 {points 20 c headroom} $low {points 20 c gate} 1.8]
} -result {{{MFC: gate 1.900 V above VDD less 4 VT (1.699 V) at ss 20 C (worst of 2 points)}} {{MFC: gate 1.900 V above VDD less 4 VT (1.709 V) at ss -10 C (worst of 2 points)}}}

test delay-check-5 {code 1 and 511 pass, 0 and 512 stop} -body {
    list [checked codes {511 200 150 100 1}] [checked codes {512 200 150 100 0}]
} -result {{} {{code: 512 at ss -10 C, above 511} {code: 0 at ss 20 C, under 1}}}

test delay-check-6 {code 0 at either of two temperatures stops naming it} -body {
    list [checked codes {250 200 150 0 1}] [checked codes {250 200 150 1 0}]
} -result {{{code: 0 at ss 12.5 C, under 1}} {{code: 0 at ss 20 C, under 1}}}

test delay-check-6b {code 0 alone stops} -body {
    checked codes {250 200 150 100 0}
} -result {{code: 0 at ss 20 C, under 1}}

test delay-check-7 {a flipped window stops with both edges} -body {
    checked {points 20 window} -1e-6 {points 20 p delay} 399e-6
} -result {{window: flipped at ss 20 C, the PTAT edge 399.0 us comes before the CTAT edge 400.0 us}}

test delay-check-8 {Tx at both ends of its band passes, just outside stops} -body {
    list [checked tx 25.0] [checked tx 27.0] [checked tx 24.99] [checked tx 27.01] [checked tx ""]
} -result {{} {} {{Tx: 24.99 C at ss, outside 25 to 27 C}} {{Tx: 27.01 C at ss, outside 25 to 27 C}} {{Tx: the window keeps one sign from -10 to 20 C at ss}}}

test delay-check-9 {gain just at and just under 6.7 codes/K} -body {
    list [checked gain {6.7 12.5}] [checked gain {6.69 12.5}]
} -result {{} {{gain: 6.69 codes/K at ss between 12.5 and 20 C, under 6.7}}}

test delay-check-10 {late edge at and just over two thirds of 4096 periods} -body {
    set limit [expr {2.0 / 3.0 * 4096 * 0.4e-6}]
    list [checked late [list $limit -10]] [checked late [list [expr {$limit + 1e-7}] -10]]
} -result {{} {{late edge: 1092.4 us at ss -10 C, over two thirds of the time-out (1092.3 us)}}}

test delay-check-11 {residual of either sign just inside and just past 0.2 C} -body {
    list [checked residual_two {0.1999 5}] [checked residual_two {-0.1999 5}] \
        [checked residual_two {0.2001 5}] [checked residual_two {-0.2001 12.5}]
} -result {{} {} {{residual: 0.200 C at ss 5 C after the two-point trim, over 0.2 C}} {{residual: -0.200 C at ss 12.5 C after the two-point trim, over 0.2 C}}}

test delay-check-12 {analog current just under and just over 300 nA} -body {
    list [checked current {299.9e-9 20 500e-6}] [checked current {300.1e-9 20 500e-6}]
} -result {{} {{analog current: 300.1 nA at ss 20 C over a repeated cycle, over 300 nA}}}

test delay-check-13 {start-up sum just under and just over 60 us} -body {
    list [checked startup {59.9e-6 bias}] [checked startup {60.1e-6 {PTAT}}]
} -result {{} {{start-up: 60.1 us along the PTAT chain at ss -10 C, over 60 us}}}

# Spec block

test delay-spec-1 {a missing delay key stops naming it} -body {
    verdict [edited {} {{delay gain_codes_k}}]
} -result {key 'delay gain_codes_k': missing}

test delay-spec-2 {an unknown converter or buffer input stops naming the key} -body {
    list [verdict [edited {{delay converter} chopper}]] [verdict [edited {{delay buffer_input} cmos}]]
} -result {{key 'delay converter': unknown converter 'chopper' (known: switched xhigh_po)} {key 'delay buffer_input': 'cmos' is neither nfet nor pfet}}

test delay-spec-3 {MIM unit side just inside and just past the kit's limits} -body {
    list [verdict [edited {{delay cap_unit_um} 30}]] [verdict [edited {{delay cap_unit_um} 30.01}]] \
        [verdict [edited {{delay cap_unit_um} 2}]] [verdict [edited {{delay cap_unit_um} 1.99}]]
} -result {ok {key 'delay cap_unit_um': 30.01 um is above the MIM side limit of 30 um} ok {key 'delay cap_unit_um': 1.99 is below the minimum of 2}}

test delay-spec-4 {design_c outside the Tx band stops; a reversed band stops} -body {
    list [verdict [edited {{delay tx_band_c} {36 37}}]] [verdict [edited {{delay tx_band_c} {27 25}}]]
} -result {{key 'size design_c': 35.5 C is outside the Tx band 36 to 37 C (delay tx_band_c), and Tx is designed at it} {key 'delay tx_band_c': reversed range 27 to 25 (the first value must be the lower)}}

test delay-spec-5 {garbled counts stop} -body {
    list [verdict [edited {{delay counter_bits} 9.5}]] [verdict [edited {{delay timeout_periods} 0}]]
} -result {{key 'delay counter_bits': '9.5' is not a whole number} {key 'delay timeout_periods': 0 is below 1}}

test delay-spec-7 {a counter of 24 bits passes, 25 stops; a ramp of 0 us stops} -body {
    list [verdict [edited {{delay counter_bits} 24}]] [verdict [edited {{delay counter_bits} 25}]] \
        [verdict [edited {{delay ramp_us} 0}]]
} -result {ok {key 'delay counter_bits': 25 bits is more than 24} {key 'delay ramp_us': 0 must be above 0}}

test delay-spec-6 {a delay block without the size block stops} -body {
    verdict [edited {} {size}]
} -result {key 'delay': the delay path is sized from the core, so it needs the size block (key 'size')}

cleanupTests
