# Extractor numerics, physics checks, readers and the committed tables

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

set cases [file join $root tests cases extract]

# Charge-based EKV device: IC = q^2 + q with 2q + ln q = (Vgs - 0.8 - 0.4 Vs) / (n VT),
# n = 2, Ispec = 2 uA. Locally eta = n (q + 1) and m = n (q + 1) / 1.4.
proc ekv_charge {v} {
    set q [expr {$v < 0 ? exp($v) : $v / 2.0 + 0.5}]
    for {set step 0} {$step < 60} {incr step} {
        set change [expr {(2 * $q + log($q) - $v) / (2 + 1.0 / $q)}]
        set q [expr {max($q - $change, $q / 10)}]
        if {abs($change) < 1e-14 * $q} {
            break
        }
    }
    return $q
}

proc ekv_current {vgs vs temp} {
    set vt [device_table::thermal_voltage $temp]
    set q [ekv_charge [expr {($vgs - 0.8 - 0.4 * $vs) / (2.0 * $vt)}]]
    return [expr {2e-6 * ($q * $q + $q)}]
}

proc ekv_gate {} {
    set gate {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend gate [expr {$index * 0.005}]
    }
    return $gate
}

proc ekv_sweep {vs temp} {
    if {[info exists ::ekv_cache([list $vs $temp])]} {
        return $::ekv_cache([list $vs $temp])
    }
    set currents {}
    foreach vgs [ekv_gate] {
        lappend currents [ekv_current $vgs $vs $temp]
    }
    set ::ekv_cache([list $vs $temp]) $currents
    return $currents
}

proc ekv_point {temp vsb {ics {0.001 0.01 0.1}}} {
    extract::fet_point [ekv_gate] [ekv_sweep [expr {$vsb - 0.01}] $temp] \
        [ekv_sweep $vsb $temp] [ekv_sweep [expr {$vsb + 0.01}] $temp] $temp $vsb $ics
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# Numerics

test extract-peak-1 {the first maximum from the top wins, the greatest lying there} -body {
    extract::weak_peak {1 3 2 5 4} {1 1 1 1 1}
} -result 3

test extract-peak-2 {the first maximum from the top wins over a greater one below a dip} -body {
    extract::weak_peak {4 5 2 3 1} {1 1 1 1 1}
} -result 3

test extract-peak-3 {an unusable point cannot win} -body {
    extract::weak_peak {1 9 2} {1 0 1}
} -result 2

test extract-peak-4 {no usable point gives -1} -body {
    extract::weak_peak {1 2} {0 0}
} -result -1

test extract-peak-5 {the walk stops at the first unusable point below the peak} -body {
    extract::weak_peak {9 1 3 2} {1 0 1 1}
} -result 2

test extract-peak-6 {unusable points at the top are passed over} -body {
    extract::weak_peak {1 3 2 9} {1 1 1 0}
} -result 1

test extract-peak-7 {on a flat top the lowest point wins} -body {
    extract::weak_peak {1 3 3 3 2} {1 1 1 1 1}
} -result 1

test extract-peak-8 {a dip of 0.1 percent ends the walk} -body {
    extract::weak_peak {2 0.999 1 0.5} {1 1 1 1}
} -result 2

test extract-crossing-1 {the first rising crossing is taken} -body {
    extract::crossing {0 1 2 3 4} {0 2 0 4 0} 1.0 0 rising
} -result 0.5

test extract-crossing-2 {the first rising crossing is taken, order swapped} -body {
    extract::crossing {0 1 2 3 4} {0 4 0 2 0} 1.0 0 rising
} -result 0.25

test extract-crossing-3 {a falling crossing after the start index} -body {
    extract::crossing {0 1 2 3} {1 0 1 0} 0.5 2 falling
} -result 2.5

test extract-crossing-4 {no crossing gives an empty result} -body {
    extract::crossing {0 1 2} {0 0.2 0.4} 1.0 0 rising
} -result {}

test extract-interpolate-1 {integer grids interpolate in floating point} -body {
    extract::interpolate {0 2} {0 1} 1
} -result 0.5

test extract-interpolate-2 {a point outside the sweep fails} -body {
    failure {extract::interpolate {0 1} {0 1} 1.5}
} -result {1.5 is outside the sweep 0 to 1}

# Device point on the synthetic EKV device

test extract-ekv-1 {specific current from the gm/Id knee} -body {
    set rows [ekv_point 27 0.2]
    near [lindex $rows 0 7] 2e-6 0.003
} -result 1

test extract-ekv-2 {eta and m at each inversion coefficient} -body {
    set errors {}
    foreach row [ekv_point 27 0.2] {
        lassign $row - - ic id vgs eta m
        set q [expr {(sqrt(1 + 4 * $ic) - 1) / 2}]
        set eta_expected [expr {2.0 * ($q + 1)}]
        set m_expected [expr {$eta_expected / 1.4}]
        if {![near $eta $eta_expected 0.003] || ![near $m $m_expected 0.003]} {
            lappend errors [list $ic $eta $eta_expected $m $m_expected]
        }
    }
    set errors
} -result {}

test extract-ekv-3 {gate voltage at IC 0.01 and the threshold} -body {
    set vt [device_table::thermal_voltage 27]
    set row [lindex [ekv_point 27 0.2] 1]
    lassign $row - - - - vgs - - - vth
    set q [expr {(sqrt(1.04) - 1) / 2}]
    set vgs_expected [expr {0.8 + 0.4 * 0.2 + 2 * $vt * (2 * $q + log($q))}]
    set vth_expected [expr {$vgs_expected + 2 * (1 + $q) * $vt * log(100)}]
    list [expr {abs($vgs - $vgs_expected) < 2e-4}] [expr {abs($vth - $vth_expected) < 5e-4}]
} -result {1 1}

test extract-ekv-4 {a sweep that stops short of moderate inversion fails} -body {
    # the sweep ends at 0.75 V, where IC is near 0.4
    set gate [lrange [ekv_gate] 0 150]
    failure {
        extract::fet_point $gate [lrange [ekv_sweep -0.01 27] 0 150] \
            [lrange [ekv_sweep 0 27] 0 150] [lrange [ekv_sweep 0.01 27] 0 150] 27 0 {0.001 0.01}
    }
} -match glob -result {gm/Id never falls*misses moderate inversion}

test extract-ekv-5 {currents under the floor fail} -body {
    set gate [ekv_gate]
    set flat [lrepeat [llength $gate] 1e-13]
    failure {extract::fet_point $gate $flat $flat $flat 27 0 {0.001 0.01}}
} -match glob -result {no drain current above 1e-11 A*}

test extract-ekv-6 {a current that falls with the gate fails} -body {
    set gate [ekv_gate]
    set falling [lreverse [ekv_sweep 0 27]]
    expr {[failure {extract::fet_point $gate $falling $falling $falling 27 0 {0.001 0.01}}] ne "no error"}
} -result 1

# The kit's long nfet shows gm/Id falling a little below its moderate-inversion
# maximum and rising again at the low-current end of the sweep. This device
# does the same: ln Id is 0.1/VT per volt shallower from 0.35 to 0.45 V and
# 0.5/VT per volt steeper below 0.35 V, where the greatest gm/Id lies.
proc bent_sweep {vs temp} {
    set vt [device_table::thermal_voltage $temp]
    set currents {}
    foreach vgs [ekv_gate] current [ekv_sweep $vs $temp] {
        if {$vgs < 0.35} {
            set bend [expr {(0.01 - 0.5 * (0.35 - $vgs)) / $vt}]
        } elseif {$vgs < 0.45} {
            set bend [expr {0.1 * (0.45 - $vgs) / $vt}]
        } else {
            set bend 0.0
        }
        lappend currents [expr {$current * exp($bend)}]
    }
    return $currents
}

test extract-ekv-7 {a gm/Id rise at the low-current end leaves ispec alone} -body {
    set rows [extract::fet_point [ekv_gate] [bent_sweep -0.01 27] [bent_sweep 0 27] \
        [bent_sweep 0.01 27] 27 0 {0.01 0.1}]
    near [lindex $rows 0 7] 2e-6 0.01
} -result 1

test extract-ekv-8 {the bent device has its greatest gm/Id below 0.35 V} -body {
    set vt [device_table::thermal_voltage 27]
    set gm_id [lmap slope [extract::slopes [ekv_gate] [extract::logs [bent_sweep 0 27]]] {expr {$slope * $vt}}]
    set usable [lmap current [bent_sweep 0 27] {expr {$current > 1e-11}}]
    set greatest [lindex [lsort -real -decreasing [lmap value $gm_id flag $usable {expr {$flag ? $value : 0}}]] 0]
    set index [lsearch -exact $gm_id $greatest]
    list [expr {[lindex [ekv_gate] $index] < 0.35}] [expr {[lindex [ekv_gate] [extract::weak_peak $gm_id $usable]] >= 0.45}]
} -result {1 1}

# Buffer switching point

test extract-buffer-1 {a falling inverter crosses once} -body {
    format %.3f [extract::switching_point {0 0.5 1.0 1.5} {1.5 1.4 0.2 0.0}]
} -result 0.765

test extract-buffer-2 {a rising curve fails} -body {
    failure {extract::switching_point {0 0.5 1.0 1.5} {0 0.5 1.2 1.5}}
} -match glob -result {the output crosses the input*}

test extract-buffer-3 {two crossings fail} -body {
    failure {extract::switching_point {0 0.5 1.0 1.5} {1.5 0.2 1.2 0.0}}
} -result {the output crosses the input 3 times, a falling inverter crosses once}

test extract-buffer-4 {no crossing fails} -body {
    failure {extract::switching_point {0 0.5 1.0 1.5} {1.8 1.8 1.8 1.8}}
} -result {the output crosses the input 0 times, a falling inverter crosses once}

# Resistor fit

test extract-fit-1 {tc1 and tc2 come back from a quadratic} -body {
    set temps {-40 -15 10 35 60 85}
    set values {}
    foreach temp $temps {
        set x [expr {$temp - 25.0}]
        lappend values [expr {2000 * (1 - 2.47e-3 * $x + 2.7e-6 * $x * $x)}]
    }
    lassign [extract::fit_tc $temps $values 25] r0 tc1 tc2
    list [format %.3f $r0] [format %.4e $tc1] [format %.4e $tc2]
} -result {2000.000 -2.4700e-03 2.7000e-06}

test extract-fit-2 {two temperatures are too few} -body {
    failure {extract::fit_tc {0 10} {1 2} 25}
} -result {a tc1 and tc2 fit needs three temperatures or more}

test extract-resistor-1 {sheet resistance and end correction from two lengths} -body {
    # 0.1 V across 100 + 20 L / 0.35 * 1000 ohm at L 20 and 200
    set short [expr {0.1 / (100 + 20 / 0.35 * 1000)}]
    set long [expr {0.1 / (100 + 200 / 0.35 * 1000)}]
    set card {tc1 -2.47e-3 tc2 2.7e-6 tnom 25}
    set row [lindex [extract::resistor_rows {0 10 20} [lrepeat 3 $short] [lrepeat 3 $long] {20 200} $card] 0]
    list [format %.3f [lindex $row 1]] [format %.3f [lindex $row 2]] [lrange $row 7 8]
} -result {1000.000 100.000 {-2.47e-3 2.7e-6}}

# Model card of the body, as ngspice's expanded listing shows it
set card_listing [join {
    "  3410 : b.xlong.x0.brbody xlong.x0.t1 xlong.x0.t2 i= v(xlong.x0.t1,xlong.x0.t2) / ( 1.69e+05 )"
    "  3412 : .model xlong.x0:resbody r tc1=   -2.620000000000000e-03     tc2=2.7e-6 tnom=25"
    "  3413 : .model xlong.x0:reshead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25" ""} \n]

test extract-card-1 {the body's card is read, not the head's} -body {
    extract::card $card_listing xlong
} -result {tc1 -2.620000000000000e-03 tc2 2.7e-6 tnom 25}

test extract-card-2 {a listing without the body's card fails} -body {
    failure {extract::card [string map {resbody reshead2} $card_listing] xlong}
} -result {the listing shows no model card of the body of xlong}

test extract-card-3 {a garbled tc1 fails} -body {
    failure {extract::card [string map {"tc1=   -2.62" "tc1=   -2.#2"} $card_listing] xlong}
} -result {the body's model card of xlong: tc1 '-2.#20000000000000e-03' is not a number}

test extract-card-4 {a card without tc2 fails} -body {
    failure {extract::card [string map {"tc2=2.7e-6 tnom" "tnom"} $card_listing] xlong}
} -result {the body's model card of xlong states no tc2}

test extract-card-5 {a card at another tnom fails} -body {
    failure {extract::card [string map {"2.7e-6 tnom=25" "2.7e-6 tnom=27"} $card_listing] xlong}
} -result {the body's model card of xlong: tnom 27 C, the fit uses 25.0 C}

# Physics checks on made-up rows {temp vsb ic id vgs eta m ispec vth}

proc rows {vths {eta 2.0} {m 1.5}} {
    set result {}
    foreach {temp vth} $vths {
        lappend result [list $temp 0 0.01 1e-8 0.6 $eta $m 1e-6 $vth]
    }
    return $result
}

test extract-order-1 {ss above tt above ff passes} -body {
    extract::check_fets nfet [dict create ss [rows {0 0.95 20 0.93}] \
        tt [rows {0 0.91 20 0.89}] ff [rows {0 0.88 20 0.86}]] {ss ss tt tt ff ff}
} -result {}

test extract-order-2 {ss below ff fails} -body {
    failure {
        extract::check_fets nfet [dict create ss [rows {0 0.88}] ff [rows {0 0.95}]] {ss ss ff ff}
    }
} -result {nfet at 0 C, vsb 0 V: threshold at ss (0.8800 V) is not above ff (0.9500 V)}

test extract-order-3 {ss below ff fails, corners listed the other way round} -body {
    failure {
        extract::check_fets nfet [dict create ff [rows {0 0.95}] ss [rows {0 0.88}]] {ss ss ff ff}
    }
} -result {nfet at 0 C, vsb 0 V: threshold at ss (0.8800 V) is not above ff (0.9500 V)}

test extract-order-4 {equal thresholds at ss and ff fail} -body {
    failure {
        extract::check_fets nfet [dict create ss [rows {0 0.9}] ff [rows {0 0.9}]] {ss ss ff ff}
    }
} -match glob -result {*threshold at ss (0.9000 V) is not above ff*}

test extract-order-5 {ss 0.1 mV above ff passes} -body {
    extract::check_fets nfet [dict create ss [rows {0 0.9001}] ff [rows {0 0.9}]] {ss ss ff ff}
} -result {}

test extract-order-6 {sf is a fast corner for the pfet} -body {
    list [failure {extract::check_fets pfet [dict create a [rows {0 1.0}] b [rows {0 1.1}]] {a sf b fs}}] \
         [failure {extract::check_fets pfet [dict create a [rows {0 1.1}] b [rows {0 1.0}]] {a sf b fs}}]
} -result {{no error} {pfet at 0 C, vsb 0 V: threshold at b (1.0000 V) is not above a (1.1000 V)}}

test extract-order-7 {sf is a slow corner for the nfet} -body {
    failure {extract::check_fets nfet [dict create a [rows {0 1.0}] b [rows {0 1.1}]] {a sf b fs}}
} -result {nfet at 0 C, vsb 0 V: threshold at a (1.0000 V) is not above b (1.1000 V)}

test extract-order-8 {the label names the unit length} -body {
    failure {
        extract::check_fets nfet [dict create ss [rows {0 0.88}] ff [rows {0 0.95}]] {ss ss ff ff} "nfet L 4 um"
    }
} -result {nfet L 4 um at 0 C, vsb 0 V: threshold at ss (0.8800 V) is not above ff (0.9500 V)}

test extract-temperature-1 {a threshold rising 0.1 mV with temperature fails} -body {
    failure {extract::check_fets nfet [dict create tt [rows {0 0.9 20 0.9001}]] {tt tt}}
} -result {nfet tt at 20 C, vsb 0 V: threshold 0.9001 V does not fall from 0.9000 V at 0 C}

test extract-temperature-2 {a flat threshold fails} -body {
    failure {extract::check_fets nfet [dict create tt [rows {0 0.9 20 0.9}]] {tt tt}}
} -match glob -result {*does not fall*}

test extract-temperature-3 {a threshold falling 0.1 mV passes} -body {
    extract::check_fets nfet [dict create tt [rows {0 0.9 20 0.8999}]] {tt tt}
} -result {}

foreach {name eta m expected} {
    1 1.19 1.1 {nfet tt at 0 C, vsb 0 V, IC 0.01: eta 1.190 outside 1.2 to 3.0}
    2 1.2  1.1 {no error}
    3 3.0  1.5 {no error}
    4 3.01 1.5 {nfet tt at 0 C, vsb 0 V, IC 0.01: eta 3.010 outside 1.2 to 3.0}
    5 2.0  0.99 {nfet tt at 0 C, vsb 0 V, IC 0.01: m 0.990 outside 1 to eta 2.000}
    6 2.0  1.0 {no error}
    7 2.0  2.0 {no error}
    8 2.0  2.01 {nfet tt at 0 C, vsb 0 V, IC 0.01: m 2.010 outside 1 to eta 2.000}
} {
    test extract-band-$name "eta $eta, m $m" -body {
        failure {extract::check_fets nfet [dict create tt [rows {0 0.9} $eta $m]] {tt tt}}
    } -result $expected
}

# Specific current across unit lengths: rows at 0 C, vsb 0, IC 0.01

proc unit_rows {ispec} {
    list [list 0 0 0.01 [expr {0.01 * $ispec}] 0.6 2.0 1.5 $ispec 0.9]
}

test extract-length-1 {ispec falling with length passes} -body {
    extract::check_lengths nfet [dict create 1 [dict create tt [unit_rows 6e-6]] \
        4 [dict create tt [unit_rows 1.5e-6]]]
} -result {}

test extract-length-2 {ispec rising with length fails} -body {
    failure {
        extract::check_lengths nfet [dict create 1 [dict create tt [unit_rows 1.5e-6]] \
            4 [dict create tt [unit_rows 6e-6]]]
    }
} -result {nfet tt at 0 C, vsb 0 V, IC 0.01: ispec 6e-06 A at L 4 um is not below 1.5e-06 A at L 1 um}

test extract-length-3 {ispec falling with length passes, longer length listed first} -body {
    extract::check_lengths nfet [dict create 4 [dict create tt [unit_rows 1.5e-6]] \
        1 [dict create tt [unit_rows 6e-6]]]
} -result {}

test extract-length-4 {ispec rising with length fails, longer length listed first} -body {
    failure {
        extract::check_lengths nfet [dict create 4 [dict create tt [unit_rows 6e-6]] \
            1 [dict create tt [unit_rows 1.5e-6]]]
    }
} -result {nfet tt at 0 C, vsb 0 V, IC 0.01: ispec 6e-06 A at L 4 um is not below 1.5e-06 A at L 1 um}

test extract-length-5 {equal ispec at two lengths fails} -body {
    failure {
        extract::check_lengths pfet [dict create 0.5 [dict create ss [unit_rows 2e-6]] \
            1 [dict create ss [unit_rows 2e-6]]]
    }
} -result {pfet ss at 0 C, vsb 0 V, IC 0.01: ispec 2e-06 A at L 1 um is not below 2e-06 A at L 0.5 um}

test extract-length-6 {ispec 0.1 percent lower at the longer unit passes} -body {
    extract::check_lengths pfet [dict create 0.5 [dict create ss [unit_rows 2e-6]] \
        1 [dict create ss [unit_rows 1.998e-6]]]
} -result {}

test extract-length-7 {a break between lengths that are not neighbours is found} -body {
    failure {
        extract::check_lengths nfet [dict create 1 [dict create tt [unit_rows 6e-6]] \
            2 [dict create tt [unit_rows 3e-6]] 8 [dict create tt [unit_rows 7e-6]]]
    }
} -result {nfet tt at 0 C, vsb 0 V, IC 0.01: ispec 7e-06 A at L 8 um is not below 6e-06 A at L 1 um}

test extract-length-8 {each corner is compared with itself} -body {
    extract::check_lengths nfet [dict create \
        1 [dict create ss [unit_rows 5e-6] ff [unit_rows 7e-6]] \
        4 [dict create ss [unit_rows 1.2e-6] ff [unit_rows 6e-6]]]
} -result {}

test extract-length-9 {one length alone passes} -body {
    extract::check_lengths nfet [dict create 1 [dict create tt [unit_rows 6e-6]]]
} -result {}

proc resistor {sheets {fitted {}}} {
    set result {}
    foreach {temp sheet} $sheets {
        set fit [expr {$fitted eq "" ? $sheet : $fitted * $sheet}]
        lappend result [list $temp $sheet -200 $fit $sheet 0 0]
    }
    return $result
}

test extract-rsh-1 {high above nominal above low passes} -body {
    extract::check_resistors [dict create a [resistor {0 2900}] b [resistor {0 2580}] \
        c [resistor {0 2200}]] {a high b nominal c low}
} -result {}

test extract-rsh-2 {high below low fails} -body {
    failure {extract::check_resistors [dict create a [resistor {0 2200}] c [resistor {0 2900}]] {a high c low}}
} -result {xhigh_po at 0 C: sheet resistance at a (2200.0) is not above c (2900.0)}

test extract-rsh-3 {high below low fails, corners listed the other way round} -body {
    failure {extract::check_resistors [dict create c [resistor {0 2900}] a [resistor {0 2200}]] {a high c low}}
} -result {xhigh_po at 0 C: sheet resistance at a (2200.0) is not above c (2900.0)}

test extract-rsh-4 {a fit 0.11 percent off fails} -body {
    failure {extract::check_resistors [dict create tt [resistor {0 2580} 1.0011]] {tt nominal}}
} -match glob -result {xhigh_po tt at 0 C: the tc1, tc2 fit misses by 0.11 percent}

test extract-rsh-5 {a fit 0.09 percent off passes} -body {
    extract::check_resistors [dict create tt [resistor {0 2580} 0.9991]] {tt nominal}
} -result {}

# Buffer rows {temp vm vm_n vm_p} at 1.8 V

foreach {name column value expected} {
    1 1 0.359 {buffer tt at 0 C: switching threshold 0.359 V outside 0.2 to 0.8 of the supply}
    2 1 0.361 {no error}
    3 1 1.439 {no error}
    4 1 1.441 {buffer tt at 0 C: switching threshold 1.441 V outside 0.2 to 0.8 of the supply}
    5 2 0.179 {buffer tt at 0 C: nfet-input threshold 0.179 V outside 0.1 to 0.9 of the supply}
    6 2 0.181 {no error}
    7 3 1.619 {no error}
    8 3 1.621 {buffer tt at 0 C: pfet-input threshold 1.621 V outside 0.1 to 0.9 of the supply}
} {
    test extract-vm-$name "buffer column $column at $value V" -body {
        set row {0 0.77 0.6 0.9}
        lset row $column $value
        failure {extract::check_buffers [dict create tt [list $row]] 1.8 {tt tt}}
    } -result $expected
}

test extract-vm-9 {thresholds that follow their input devices pass} -body {
    extract::check_buffers [dict create tt {{0 0.77 0.60 0.90} {20 0.771 0.5999 0.9001}}] 1.8 {tt tt}
} -result {}

test extract-vm-10 {an nfet-input threshold that holds with temperature fails} -body {
    failure {extract::check_buffers [dict create tt {{0 0.77 0.60 0.90} {20 0.77 0.60 0.95}}] 1.8 {tt tt}}
} -result {buffer tt at 20 C: nfet-input threshold 0.6000 V does not fall from 0.6000 V at 0 C}

test extract-vm-11 {a pfet-input threshold that falls with temperature fails} -body {
    failure {extract::check_buffers [dict create tt {{0 0.77 0.60 0.90} {20 0.77 0.55 0.8999}}] 1.8 {tt tt}}
} -result {buffer tt at 20 C: pfet-input threshold 0.8999 V does not rise from 0.9000 V at 0 C}

test extract-vm-12 {the nfet-input threshold is higher at ss than at ff} -body {
    extract::check_buffers [dict create ss {{0 0.8 0.65 0.85}} ff {{0 0.75 0.55 0.95}}] 1.8 {ss ss ff ff}
} -result {}

test extract-vm-13 {an nfet-input threshold at ss below ff fails} -body {
    failure {extract::check_buffers [dict create ss {{0 0.8 0.55 0.85}} ff {{0 0.75 0.65 0.95}}] 1.8 {ss ss ff ff}}
} -result {buffer at 0 C: nfet-input threshold at ss (0.5500 V) is not above ff (0.6500 V)}

test extract-vm-14 {the same, corners listed the other way round} -body {
    failure {extract::check_buffers [dict create ff {{0 0.75 0.65 0.95}} ss {{0 0.8 0.55 0.85}}] 1.8 {ss ss ff ff}}
} -result {buffer at 0 C: nfet-input threshold at ss (0.5500 V) is not above ff (0.6500 V)}

test extract-vm-15 {a pfet-input threshold at ss above ff fails} -body {
    failure {extract::check_buffers [dict create ss {{0 0.8 0.65 0.95}} ff {{0 0.75 0.55 0.85}}] 1.8 {ss ss ff ff}}
} -result {buffer at 0 C: pfet-input threshold at ss (0.9500 V) is not below ff (0.8500 V)}

test extract-vm-16 {the same, corners listed the other way round} -body {
    failure {extract::check_buffers [dict create ff {{0 0.75 0.55 0.85}} ss {{0 0.8 0.65 0.95}}] 1.8 {ss ss ff ff}}
} -result {buffer at 0 C: pfet-input threshold at ss (0.9500 V) is not below ff (0.8500 V)}

test extract-vm-17 {sf is slow for the nfet and fast for the pfet} -body {
    extract::check_buffers [dict create a {{0 0.8 0.65 0.95}} b {{0 0.75 0.55 0.85}}] 1.8 {a sf b fs}
} -result {}

# Starved stage trip point

test extract-trip-1 {a falling output crosses half the supply once} -body {
    format %.3f [extract::trip_point {0 0.5 0.6 1.0} {1.8 1.8 0.0 0.0} 1.8]
} -result 0.550

test extract-trip-2 {an output that never falls fails} -body {
    failure {extract::trip_point {0 0.5 1.0} {1.8 1.8 1.8} 1.8}
} -result {the output crosses half the supply 0 times, a falling inverter crosses once}

test extract-trip-3 {an output that falls and rises again fails} -body {
    failure {extract::trip_point {0 0.5 1.0 1.5} {1.8 0.1 1.7 0.1} 1.8}
} -result {the output crosses half the supply 3 times, a falling inverter crosses once}

# Readers of ngspice output, on made-up run folders

proc small_spec {} {
    set spec [spec::read [file join $::cases small.spec]]
    dict set spec extract vsb_v {0 0.2 0.2}
    return $spec
}

# Writes what a fet deck of the small spec would leave for the nfet, the
# 4 um unit carrying a quarter of the 1 um unit's current
proc fake_fet_run {folder} {
    set spec [small_spec]
    set temps [spec::sweep_points [dict get $spec extract temp_c]]
    foreach temp $temps index [extract::indices $temps] {
        set lines {}
        foreach vsb [spec::sweep_points [dict get $spec extract vsb_v]] {
            lappend lines " v-sweep         i(vds_l1)      i(vds_l4)      "
            foreach vs [list [expr {$vsb - 0.01}] $vsb [expr {$vsb + 0.01}]] {
                foreach vgs [ekv_gate] current [ekv_sweep $vs $temp] {
                    lappend lines [format " %.8e %.8e %.8e " $vgs [expr {-$current}] [expr {-$current / 4}]]
                }
            }
        }
        write_file [file join $folder [extract::temperature_file $index]] "[join $lines \n]\n"
    }
    return $spec
}

proc replace_line {path number text} {
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines $number-1 $number-1 $text] \n]
}

test extract-read-1 {a complete run folder reads, one set of rows per length} -body {
    set folder [scratch extract-read-1]
    set spec [fake_fet_run $folder]
    set rows [extract::read_fet $spec nfet tt $folder]
    list [dict keys $rows] [llength [dict get $rows 1]] [llength [dict get $rows 4]] \
        [near [lindex [dict get $rows 1] 0 7] 2e-6 0.003] [near [lindex [dict get $rows 4] 0 7] 0.5e-6 0.003]
} -result {{1 4} 30 30 1 1}

test extract-read-2 {a garbled line names device, corner and temperature} -body {
    set folder [scratch extract-read-2]
    set spec [fake_fet_run $folder]
    replace_line [file join $folder t01.dat] 17 " 8.00000000e-02 -1.2e-1# -3e-2"
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at 7 C: t01.dat line 17 cannot be read: ' 8.00000000e-02 -1.2e-1# -3e-2'}

test extract-read-9 {a row short of one length's current fails} -body {
    set folder [scratch extract-read-9]
    set spec [fake_fet_run $folder]
    replace_line [file join $folder t02.dat] 30 " 1.4000000e-01 -1.0e-12 "
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at 27 C: t02.dat line 30 cannot be read: ' 1.4000000e-01 -1.0e-12 '}

test extract-read-10 {a fit that fails names the length and vsb} -body {
    set folder [scratch extract-read-10]
    set spec [fake_fet_run $folder]
    set path [file join $folder t00.dat]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^ (\S+) (\S+) (\S+) $} $line - gate first] && [string is double $gate]} {
            set line " $gate $first -1.0e-13 "
        }
        lappend lines $line
    }
    write_file $path [join $lines \n]
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at -13 C: L 4 um, vsb 0 V: no drain current above 1e-11 A in the gate sweep}

test extract-read-3 {a missing file names device, corner and temperature} -body {
    set folder [scratch extract-read-3]
    set spec [fake_fet_run $folder]
    file delete [file join $folder t02.dat]
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at 27 C: t02.dat is missing}

test extract-read-4 {a short sweep names the temperature and vsb} -body {
    set folder [scratch extract-read-4]
    set spec [fake_fet_run $folder]
    set path [file join $folder t00.dat]
    write_file $path [join [lrange [split [read_file $path] \n] 0 1000] \n]
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at -13 C: 1 sweeps for 2 source-bulk voltages}

test extract-read-5 {a wrong gate voltage is caught} -body {
    set folder [scratch extract-read-5]
    set spec [fake_fet_run $folder]
    replace_line [file join $folder t00.dat] 3 " 7.00000000e-03 -1.00000000e-15 -1.00000000e-15 "
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at -13 C: vsb 0 V: gate 0.007 V where 0.005 V was expected}

test extract-read-6 {an empty output file fails} -body {
    set folder [scratch extract-read-6]
    set spec [fake_fet_run $folder]
    write_file [file join $folder t01.dat] ""
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at 7 C: t01.dat is empty}

test extract-read-7 {a header with other vectors fails} -body {
    set folder [scratch extract-read-7]
    set spec [fake_fet_run $folder]
    replace_line [file join $folder t00.dat] 1 " v-sweep  v(out) "
    failure {extract::read_fet $spec nfet tt $folder}
} -match glob -result {nfet tt at -13 C: t00.dat line 1 cannot be read*expected the header 'v-sweep i(vds_l1) i(vds_l4)'}

test extract-read-11 {a header with the lengths swapped fails} -body {
    set folder [scratch extract-read-11]
    set spec [fake_fet_run $folder]
    replace_line [file join $folder t01.dat] 1 " v-sweep i(vds_l4) i(vds_l1) "
    failure {extract::read_fet $spec nfet tt $folder}
} -match glob -result {nfet tt at 7 C: t01.dat line 1 cannot be read*}

test extract-read-8 {a NaN current fails} -body {
    set folder [scratch extract-read-8]
    set spec [fake_fet_run $folder]
    replace_line [file join $folder t00.dat] 40 " 1.9000000e-01 -1.0e-10 nan "
    failure {extract::read_fet $spec nfet tt $folder}
} -result {nfet tt at -13 C: t00.dat line 40 cannot be read: ' 1.9000000e-01 -1.0e-10 nan '}

set log [join {
    "multat num_threads = 1"
    "multat temp = -13" "Doing analysis at TEMP = -13.000000 and TNOM = 27.000000" "multat done = -13"
    "multat temp = 7" "Doing analysis at TEMP = 7.000000 and TNOM = 27.000000" "multat done = 7"
    "multat temp = 27" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "multat done = 27" ""} \n]

test extract-log-1 {a complete log passes} -body {
    ngspice::check_log "nfet tt" $log {-13 7 27} 0
} -result {-13 7 27}

test extract-log-2 {a missing result names the temperature} -body {
    failure {ngspice::check_log "nfet tt" [string map {"multat done = 7\n" ""} $log] {-13 7 27} 0}
} -result {nfet tt at 7 C: ngspice printed no result}

test extract-log-3 {an error line names the temperature it came at} -body {
    set text [string map {"multat temp = 7\n" "multat temp = 7\nError: no such vector i(vds)\n"} $log]
    failure {ngspice::check_log "pfet ss" $text {-13 7 27} 0}
} -result {pfet ss at 7 C: ngspice reported 'Error: no such vector i(vds)'}

test extract-log-4 {a failed exit names the last temperature started} -body {
    set text "multat num_threads = 1\nmultat temp = -13\n"
    failure {ngspice::check_log "nfet ff" $text {-13 7 27} 1}
} -result {nfet ff at -13 C: ngspice exited with status 1}

test extract-log-5 {a log without the thread count fails} -body {
    failure {ngspice::check_log "nfet tt" [string map {"multat num_threads = 1\n" ""} $log] {-13 7 27} 0}
} -result {nfet tt at 27 C: ngspice ran with num_threads '', not 1}

test extract-log-6 {two threads fail} -body {
    failure {ngspice::check_log "nfet tt" [string map {"num_threads = 1" "num_threads = 2"} $log] {-13 7 27} 0}
} -result {nfet tt at 27 C: ngspice ran with num_threads '2', not 1}

test extract-log-8 {an analysis at another temperature than asked fails} -body {
    set text [string map {"TEMP = 7.000000" "TEMP = 27.000000"} $log]
    failure {ngspice::check_log "nfet tt" $text {-13 7 27} 0}
} -result {nfet tt at 7 C: ngspice simulated at 27.000000 C}

test extract-log-9 {a garbled analysis temperature fails} -body {
    set text [string map {"TEMP = 7.000000" "TEMP = 7.0x0000"} $log]
    failure {ngspice::check_log "nfet tt" $text {-13 7 27} 0}
} -result {nfet tt at 7 C: ngspice simulated at 7.0x0000 C}

test extract-log-7 {an empty log fails at the first temperature} -body {
    failure {ngspice::check_log "buffer tt" "" {-13 7 27} 0}
} -result {buffer tt at -13 C: ngspice ran with num_threads '', not 1}

proc resistor_log {short long} {
    set text "multat num_threads = 1\n$::card_listing"
    foreach temp {-13 7 27} {
        append text "multat temp = $temp\nNo. of Data Rows : 1\ni(vshort) = $short\ni(vlong) = $long\nmultat done = $temp\n"
    }
    return $text
}

test extract-prints-1 {resistor prints read} -body {
    set rows [extract::read_resistor [small_spec] tt [resistor_log -3.9e-06 -3.9e-07]]
    llength $rows
} -result 3

test extract-prints-2 {a garbled print names the temperature} -body {
    set text [string map {"i(vlong) = -3.9e-07\nmultat done = 7" "i(vlong) = -3.9e-0x\nmultat done = 7"} \
        [resistor_log -3.9e-06 -3.9e-07]]
    failure {extract::read_resistor [small_spec] tt $text}
} -result {xhigh_po tt at 7 C: cannot read 'i(vlong) = -3.9e-0x'}

test extract-prints-3 {a missing print names the temperature} -body {
    set text [string map {"i(vshort) = -3.9e-06\ni(vlong) = -3.9e-07\nmultat done = 27" "multat done = 27"} \
        [resistor_log -3.9e-06 -3.9e-07]]
    failure {extract::read_resistor [small_spec] tt $text}
} -result {xhigh_po tt at 27 C: ngspice printed no i(vshort)}

proc fake_buffer_run {folder} {
    foreach index {0 1 2} {
        set lines [list " v-sweep  v(out)  v(outn)  v(outp) "]
        for {set step 0} {$step <= 1800} {incr step} {
            set vin [expr {$step * 0.001}]
            lappend lines [format " %.8e %.8e %.8e %.8e " $vin [expr {$vin < 0.8 ? 1.8 : 0.0}] \
                [expr {$vin < 0.6 - 0.01 * $index ? 1.8 : 0.0}] [expr {$vin < 0.9 + 0.01 * $index ? 1.8 : 0.0}]]
        }
        write_file [file join $folder [extract::temperature_file $index]] [join $lines \n]
    }
}

test extract-buffer-read-1 {a complete buffer run reads} -body {
    set folder [scratch extract-buffer-read-1]
    fake_buffer_run $folder
    set rows [extract::read_buffer [small_spec] tt $folder]
    lmap row $rows {lmap value $row {format %.4f $value}}
} -result {{-13.0000 0.7996 0.5995 0.8995} {7.0000 0.7996 0.5895 0.9095} {27.0000 0.7996 0.5795 0.9195}}

test extract-buffer-read-2 {a garbled buffer sweep names the temperature} -body {
    set folder [scratch extract-buffer-read-2]
    fake_buffer_run $folder
    replace_line [file join $folder t02.dat] 900 "garbled"
    failure {extract::read_buffer [small_spec] tt $folder}
} -result {buffer tt at 27 C: t02.dat line 900 cannot be read: 'garbled', expected the header 'v-sweep v(out) v(outn) v(outp)'}

test extract-buffer-read-3 {a starved stage that never switches names the stage} -body {
    set folder [scratch extract-buffer-read-3]
    fake_buffer_run $folder
    set path [file join $folder t01.dat]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^ (\S+) (\S+) (\S+) (\S+) $} $line - a b c d] && [string is double $a]} {
            set line " $a $b $c 1.8 "
        }
        lappend lines $line
    }
    write_file $path [join $lines \n]
    failure {extract::read_buffer [small_spec] tt $folder}
} -result {buffer tt at 7 C: starved pfet input: the output crosses half the supply 0 times, a falling inverter crosses once}

test extract-buffer-read-4 {a short buffer sweep fails} -body {
    set folder [scratch extract-buffer-read-4]
    fake_buffer_run $folder
    set path [file join $folder t00.dat]
    write_file $path [join [lrange [split [read_file $path] \n] 0 1000] \n]
    failure {extract::read_buffer [small_spec] tt $folder}
} -result {buffer tt at -13 C: 1000 points, expected 1801}

# Table writer

test extract-table-1 {tables are written whole and read back} -body {
    set folder [scratch extract-table-1]
    table::write_all [list [file join $folder a.tsv] "generated by a test" {x y} {{1 2} {3 4.5}}]
    set table [table::read [file join $folder a.tsv]]
    list [dict get $table columns] [dict get $table rows] [glob -directory $folder -tails *]
} -result {{x y} {{1 2} {3 4.5}} a.tsv}

test extract-table-2 {a failed write leaves no table and no temporary file} -body {
    set folder [scratch extract-table-2]
    write_file [file join $folder blocker] ""
    set message [failure {
        table::write_all [list [file join $folder a.tsv] "generated by a test" {x} {{1}} \
            [file join $folder blocker b.tsv] "generated by a test" {x} {{1}}]
    }]
    list [expr {$message ne "no error"}] [lsort [glob -directory $folder -tails *]]
} -result {1 blocker}

test extract-table-3 {a row of the wrong width is not written} -body {
    set folder [scratch extract-table-3]
    list [failure {table::write_all [list [file join $folder a.tsv] "generated by a test" {x y} {{1}}]}] \
        [glob -nocomplain -directory $folder -tails *]
} -result {{row '1' has 1 values for 2 columns} {}}

test extract-table-4 {a garbled row names its line} -body {
    set folder [scratch extract-table-4]
    write_file [file join $folder a.tsv] "# generated by a test\nx\ty\n1\t2\n3\tfour\n"
    failure {table::read [file join $folder a.tsv]}
} -match glob -result {*a.tsv line 4: 'four' is not a number}

test extract-table-5 {a table without its generator line fails} -body {
    set folder [scratch extract-table-5]
    write_file [file join $folder a.tsv] "x\ty\n1\t2\n"
    failure {table::read [file join $folder a.tsv]}
} -match glob -result {*a.tsv line 1: no '# generated by' line}

test extract-table-6 {a missing table fails} -body {
    failure {table::read [file join $cases nokit_tt.tsv]}
} -match glob -result {*nokit_tt.tsv: no such table}

# Committed tables

proc table_row {path temp vsb ic} {
    foreach row [dict get [table::read $path] rows] {
        if {[lindex $row 0] == $temp && [lindex $row 1] == $vsb && [lindex $row 2] == $ic} {
            return $row
        }
    }
    error "no row at $temp C, vsb $vsb V, IC $ic in $path"
}


test extract-cases-1 {every committed table names its generator} -body {
    set lines {}
    foreach path [lsort [glob -directory $cases *.tsv]] {
        lappend lines [lindex [split [dict get [table::read $path] title] (] 0]
    }
    lsort -unique $lines
} -result {{generated by bin/multat extract -out tests/cases/extract tests/cases/extract/small.spec }}

test extract-cases-2 {the committed tables pass the physics checks} -body {
    foreach device {nfet pfet} {
        set by_length {}
        foreach length {1 4} {
            set rows [dict get [table::read [device_table::path $cases $device $length tt]] rows]
            extract::check_fets $device [dict create tt $rows] {tt tt} "$device L $length um"
            dict set by_length $length tt $rows
        }
        extract::check_lengths $device $by_length
    }
    extract::check_resistors [dict create tt [dict get [table::read [file join $cases xhigh_po_tt.tsv]] rows]] {tt nominal}
    extract::check_buffers [dict create tt [dict get [table::read [file join $cases buffer_tt.tsv]] rows]] 1.8 {tt tt}
} -result {}

test extract-cases-3 {the committed set holds one device table per length} -body {
    lsort [glob -directory $cases -tails *.tsv]
} -result {buffer_tt.tsv nfet_l1_tt.tsv nfet_l4_tt.tsv pfet_l1_tt.tsv pfet_l4_tt.tsv xhigh_po_tt.tsv}

test extract-cases-4 {each device table names its length in the title} -body {
    set titles {}
    foreach device {nfet pfet} {
        foreach length {1 4} {
            set title [dict get [table::read [device_table::path $cases $device $length tt]] title]
            regexp {\((.*)\)$} $title - what
            lappend titles $what
        }
    }
    set titles
} -result {{sky130_fd_pr__nfet_g5v0d10v5 W 5 um L 1 um, corner tt} {sky130_fd_pr__nfet_g5v0d10v5 W 5 um L 4 um, corner tt} {sky130_fd_pr__pfet_g5v0d10v5 W 5 um L 1 um, corner tt} {sky130_fd_pr__pfet_g5v0d10v5 W 5 um L 4 um, corner tt}}

test extract-cases-5 {the 4 um unit carries less specific current, about a quarter} -body {
    set ratios {}
    foreach device {nfet pfet} {
        set short [lindex [table_row [device_table::path $cases $device 1 tt] 7 0 0.01] 7]
        set long [lindex [table_row [device_table::path $cases $device 4 tt] 7 0 0.01] 7]
        lappend ratios [expr {$long / $short > 0.15 && $long / $short < 0.3}]
    }
    set ratios
} -result {1 1}

# Table paths

foreach {name length expected} {
    1 0.5   nfet_l0p5_tt.tsv
    2 1     nfet_l1_tt.tsv
    3 4.0   nfet_l4_tt.tsv
    4 1.25  nfet_l1p25_tt.tsv
    5 8     nfet_l8_tt.tsv
} {
    test extract-path-$name "a length of $length" -body {
        file tail [device_table::path build/extract nfet $length tt]
    } -result $expected
}

test extract-path-6 {the folder, device and corner are kept} -body {
    device_table::path build/extract pfet 2 ss
} -result build/extract/pfet_l2_ss.tsv

foreach {name length expected} {
    7 0     {length '0' is not a positive number}
    8 -1    {length '-1' is not a positive number}
    9 1um   {length '1um' is not a positive number}
    10 {}   {length '' is not a positive number}
    11 1e-9 {length 1e-9 cannot name a table}
} {
    test extract-path-$name "a length of '$length' fails" -body {
        failure {device_table::path build/extract nfet $length tt}
    } -result $expected
}

# Hand calculation at tt, 27 C, vsb 0, Vds 0.5 V, W/L 5/1, from two ngspice
# operating points 100 mV apart on either side of IC 0.01 (Vgs 0.6555 V):
#   Id(0.605 V) = 26.153539 nA and Id(0.705 V) = 155.66477 nA
#   VT = k 300.15 K / q = 25.8649 mV
#   ln(155.66477 / 26.153539) = ln 5.951958 = 1.783720
#   eta = 0.1 V / (25.8649 mV * 1.783720) = 2.1675
test extract-hand-1 {eta at tt, 27 C agrees with the hand calculation} -body {
    set eta [lindex [table_row [device_table::path $cases nfet 1 tt] 27 0 0.01] 5]
    list [format %.4f $eta] [near $eta 2.1675 0.01]
} -match glob -result {2.1* 1}

# Table model

test extract-model-1 {at a grid point the model returns the row} -body {
    set path [device_table::path $cases nfet 1 tt]
    set table [device_table::load $path]
    set point [lindex [device_table::at $table 7 0.4] 2]
    set row [table_row $path 7 0.4 0.01]
    list [expr {abs([lindex $point 2] - [lindex $row 4]) < 1e-9}] \
         [near [device_table::current $table 7 0.4 [lindex $row 4]] [lindex $row 3] 1e-6]
} -result {1 1}

test extract-model-2 {midway between temperatures the gate voltage is the mean} -body {
    set table [device_table::load [device_table::path $cases nfet 1 tt]]
    set low [lindex [device_table::at $table -13 0] 0 2]
    set high [lindex [device_table::at $table 7 0] 0 2]
    set middle [lindex [device_table::at $table -3 0] 0 2]
    expr {abs($middle - ($low + $high) / 2) < 1e-9}
} -result 1

test extract-model-3 {an integer temperature between grid points is interpolated} -body {
    set table [device_table::load [device_table::path $cases nfet 1 tt]]
    set at_minus_13 [lindex [device_table::at $table -13 0] 0 2]
    set at_minus_10 [lindex [device_table::at $table -10 0] 0 2]
    expr {$at_minus_10 != $at_minus_13}
} -result 1

test extract-model-4 {a temperature outside the table fails} -body {
    set table [device_table::load [device_table::path $cases nfet 1 tt]]
    failure {device_table::at $table 27.5 0}
} -result {temperature 27.5 is outside the table (-13 to 27)}

test extract-model-5 {a resistor table is not a device table} -body {
    failure {device_table::load [file join $cases xhigh_po_tt.tsv]}
} -match glob -result {*xhigh_po_tt.tsv: columns *}

foreach {name predicted simulated expected} {
    1 1.049 1.0 1
    2 1.051 1.0 0
    3 1.0 1.049 1
    4 1.0 1.054 0
} {
    test extract-feedback-$name "prediction $predicted against $simulated" -body {
        feedback::within $predicted $simulated 0.05
    } -result $expected
}

# The kit's model card gives the xhigh_po body tc1 = -1.47e-3 - 5e-7 rsh, which
# is -2.47e-3/K at 2000 ohm/sq, but ngspice applies no model tc1 or tc2 to a
# resistor whose value is an expression of node voltages, as the body is.
test extract-kit-tc-1 {xhigh_po tc1 at tt is the kit's -2.47e-3/K} -body {
    set tc1 [lindex [table::column [table::read [file join $cases xhigh_po_tt.tsv]] tc1] 0]
    list [format %.3g $tc1] [expr {abs($tc1 / -2.47e-3 - 1) < 0.1}]
} -result {-0.00247 1}

cleanupTests
