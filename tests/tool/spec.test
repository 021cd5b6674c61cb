# Spec reader

source [file join [file dirname [file normalize [info script]]] common.tcl]
configure {*}$argv

test spec-read-1 {the default spec reads} -body {
    set spec [spec::read [file join $root spec tsense.spec]]
    list [dict keys [dict get $spec corners]] [dict get $spec stages] \
        [dict get $spec corners ss]
} -result {{tt ss ff sf fs} {ptat 2 ctat 3} {process ss res high cap high}}

test spec-read-2 {the small test spec reads} -body {
    set spec [spec::read [file join $root tests cases extract small.spec]]
    list [dict keys [dict get $spec corners]] [dict get $spec unit nfet l_um]
} -result {tt {1 4}}

test spec-read-6 {the default spec lists the unit lengths of each device} -body {
    set spec [spec::read [file join $root spec tsense.spec]]
    list [dict get $spec unit nfet l_um] [dict get $spec unit pfet l_um] [dict get $spec buffer nfet l_um]
} -result {{0.5 1 2 4 8} {0.5 1 4 8} 1}

test spec-read-3 {a missing file is named} -body {
    failure {spec::read [file join $root spec nokit.spec]}
} -match glob -result {*nokit.spec: no such spec file*}

test spec-read-4 {whole-line comments are skipped} -body {
    dict get [spec::parse "# note\nclock_mhz 2.5\n  # indented note\nlsb_c 0.25"] lsb_c
} -result 0.25

test spec-read-5 {the file name leads the message} -body {
    set folder [scratch spec-read-5]
    write_file [file join $folder bad.spec] "clock_mhz 2.5"
    failure {spec::read [file join $folder bad.spec]}
} -match glob -result {*bad.spec: key 'range_c': missing}

# Missing keys

foreach key $spec::top_keys {
    test spec-missing-$key "a missing $key is named" -body {
        verdict [edited {} [list $key]]
    } -result "key '$key': missing"
}

foreach path {{corners ss cap} {stages ctat} {unit nfet w_um} {buffer pfet} {buffer starve_na}
              {extract ic} {extract resistor_l_um} {switch nfet} {switch pfet l_um}
              {extract vds_v} {extract switch_v} {extract switch_temp_c}} {
    test "spec-missing-[join $path -]" "a missing [join $path] is named" -body {
        verdict [edited {} [list $path]]
    } -result "key '[join $path]': missing"
}

test spec-vsb-start-1 {a source-bulk sweep that does not start at 0 V fails} -body {
    verdict [edited {{extract vsb_v} {0.1 1.2 0.1}}]
} -result {key 'extract vsb_v': the sweep starts at 0.1 V, but every source on its bulk and the model's floor are read at 0 V}

test spec-native-1 {the size block without a native unit fails} -body {
    verdict [edited {} {{unit nvt}}]
} -result {key 'unit nvt': missing, and the 2-T element of the size block is sized on the native nfet}

test spec-native-2 {without the size block the native unit may go} -body {
    verdict [edited {} {{unit nvt} size delay}]
} -result ok

test spec-native-3 {a garbled native unit is named} -body {
    verdict [edited {{unit nvt} {w_um 5 l_um {4} x 1}}]
} -match glob -result {key 'unit nvt x': unknown key*}

# Unknown keys

test spec-unknown-1 {an unknown top-level key is named} -body {
    verdict [edited {colour blue}]
} -match glob -result {key 'colour': unknown key*}

test spec-unknown-2 {an unknown extract key is named} -body {
    verdict [edited {{extract vgs_v} 1.0}]
} -match glob -result {key 'extract vgs_v': unknown key*}

test spec-unknown-3 {an unknown corner key is named} -body {
    verdict [edited {{corners tt speed} fast}]
} -match glob -result {key 'corners tt speed': unknown key*}

test spec-unknown-4 {a third device under unit is named} -body {
    verdict [edited {{unit nokit} {w_um 5 l_um 1}}]
} -match glob -result {key 'unit nokit': unknown key*}

test spec-duplicate-1 {a key given twice is named} -body {
    failure {spec::parse "clock_mhz 2.5\nclock_mhz 3"}
} -result {key 'clock_mhz': given twice}

test spec-dict-1 {an odd number of words is not a dict} -body {
    failure {spec::parse "clock_mhz 2.5 lsb_c"}
} -match glob -result {not a Tcl dict*}

test spec-dict-2 {a nested value that is not a dict is named} -body {
    verdict [edited {stages {ptat 2 ctat}}]
} -match glob -result {key 'stages': not a Tcl dict*}

# Numbers

foreach {name key value} {
    1 clock_mhz 2.5x
    2 supply_v 1,8
    3 lsb_c NaN
    4 current_budget_na Inf
    5 {extract vds_v} {0.5 V}
    6 {buffer nfet l_um} {}
    7 {buffer starve_na} 10nA
} {
    test spec-number-$name "a bad number in [join $key] is named" -body {
        verdict [edited [list $key $value]]
    } -match glob -result "key '[join $key]': *not a*number"
}

test spec-positive-1 {a clock of 0 fails} -body {
    verdict [edited {clock_mhz 0}]
} -result {key 'clock_mhz': 0 must be above 0}

test spec-positive-2 {a clock just above 0 passes} -body {
    verdict [edited {clock_mhz 1e-9}]
} -result ok

test spec-positive-3 {a drain voltage of 0 fails} -body {
    verdict [edited {{extract vds_v} 0}]
} -result {key 'extract vds_v': 0 must be above 0}

test spec-positive-4 {a starving current of 0 fails} -body {
    verdict [edited {{buffer starve_na} 0}]
} -result {key 'buffer starve_na': 0 must be above 0}

test spec-positive-5 {a starving current just above 0 passes} -body {
    verdict [edited {{buffer starve_na} 1e-6}]
} -result ok

test spec-unknown-5 {a starving current under unit is named} -body {
    verdict [edited {{unit starve_na} 10}]
} -match glob -result {key 'unit starve_na': unknown key*}

# Ranges and sweeps

test spec-range-1 {a reversed range fails} -body {
    verdict [edited {range_c {20 -10}}]
} -match glob -result {key 'range_c': reversed range*}

test spec-range-2 {an empty range fails} -body {
    verdict [edited {range_c {-10 -10}}]
} -match glob -result {key 'range_c': reversed range*}

test spec-range-3 {a range 10 mK wide passes} -body {
    verdict [edited {range_c {-10 -9.99}}]
} -result ok

test spec-range-4 {a reversed temperature sweep fails} -body {
    verdict [edited {{extract temp_c} {85 -40 5}}]
} -match glob -result {key 'extract temp_c': reversed range*}

test spec-range-5 {reversed resistor lengths fail} -body {
    verdict [edited {{extract resistor_l_um} {200 20}}]
} -match glob -result {key 'extract resistor_l_um': reversed range*}

test spec-range-6 {a range of one number fails} -body {
    verdict [edited {range_c {-10}}]
} -match glob -result {key 'range_c': '-10' must be two numbers*}

test spec-sweep-1 {a step of 0 fails} -body {
    verdict [edited {{extract temp_c} {-40 85 0}}]
} -result {key 'extract temp_c': step 0 must be above 0}

test spec-sweep-2 {a step that does not divide the sweep fails} -body {
    verdict [edited {{extract temp_c} {-40 85 7}}]
} -result {key 'extract temp_c': step 7 does not divide -40 to 85}

test spec-sweep-3 {two temperatures are too few for the tc fit} -body {
    verdict [edited {{extract temp_c} {-10 20 30}}]
} -result {key 'extract temp_c': 2 points, at least 3 are needed}

test spec-sweep-4 {three temperatures pass} -body {
    verdict [edited {{extract temp_c} {-10 20 15} {extract switch_temp_c} {-10 20 30}} {size delay}]
} -result ok

test spec-sweep-5 {sweep points carry no rounding residue} -body {
    spec::sweep_points {0 1.2 0.1}
} -result {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2}

test spec-cross-1 {a sensor range outside the extraction fails} -body {
    verdict [edited {{extract temp_c} {-5 85 5}}]
} -match glob -result {key 'range_c': -10 to 20 C is not inside*}

test spec-cross-2 {a sensor range on the extraction edges passes} -body {
    verdict [edited {{extract temp_c} {-10 20 5} {extract switch_temp_c} {-10 20 30}} {size delay}]
} -result ok

test spec-cross-3 {source-bulk plus drain voltage at the supply passes} -body {
    verdict [edited {{extract vsb_v} {0 1.3 0.1}}]
} -result ok

test spec-cross-4 {source-bulk plus drain voltage above the supply fails} -body {
    verdict [edited {{extract vsb_v} {0 1.4 0.1}}]
} -match glob -result {key 'extract vsb_v': source-bulk 1.4 V plus vds_v 0.5 V*}

test spec-cross-5 {a negative source-bulk voltage fails} -body {
    verdict [edited {{extract vsb_v} {-0.1 1.2 0.1}}]
} -match glob -result {key 'extract vsb_v': -0.1 V would forward-bias*}

# Stage counts

foreach {name stage value expected} {
    1 ptat 0   {key 'stages ptat': 0 is below 1}
    2 ptat 1   ok
    3 ctat 0   {key 'stages ctat': 0 is below 1}
    4 ctat 1   ok
    5 ctat -1  {key 'stages ctat': -1 is below 1}
    6 ptat 1.5 {key 'stages ptat': '1.5' is not a whole number}
} {
    test spec-stages-$name "$stage stage count $value" -body {
        verdict [edited [list [list stages $stage] $value]]
    } -result $expected
}

# Corners

test spec-corner-1 {an unknown process corner is named} -body {
    verdict [edited {{corners ss process} nokit}]
} -result {key 'corners ss process': unknown process corner 'nokit' (known: tt ss ff sf fs)}

test spec-corner-2 {an unknown resistor corner is named} -body {
    verdict [edited {{corners ff res} medium}]
} -result {key 'corners ff res': unknown res corner 'medium' (known: low nominal high)}

test spec-corner-3 {an unknown capacitor corner is named} -body {
    verdict [edited {{corners tt cap} huge}]
} -result {key 'corners tt cap': unknown cap corner 'huge' (known: low nominal high)}

test spec-corner-4 {a corner name that cannot name a file fails} -body {
    verdict [edited {{corners SS} {process ss res high cap high}}]
} -match glob -result {key 'corners SS': corner names are lower-case words*}

test spec-corner-5 {no corner at all fails} -body {
    verdict [edited {corners {}}]
} -result {key 'corners': no corner given}

test spec-corner-6 {the skewed corners pass} -body {
    verdict [edited {corners {sf {process sf res low cap high} fs {process fs res high cap low}}}]
} -result ok

# Device floors; the size block goes, as its mirror lengths must be among
# the unit lengths

foreach {name path value expected} {
    1 {unit nfet w_um}   4.99 {key 'unit nfet w_um': 4.99 is below the minimum of 5}
    2 {unit nfet w_um}   5    ok
    3 {unit pfet l_um}   0.49 {key 'unit pfet l_um': 0.49 is below the minimum of 0.5}
    4 {unit pfet l_um}   0.5  ok
    5 {buffer nfet w_um} 0.41 {key 'buffer nfet w_um': 0.41 is below the minimum of 0.42}
    6 {buffer nfet w_um} 0.42 ok
    7 {buffer pfet l_um} 0.49 {key 'buffer pfet l_um': 0.49 is below the minimum of 0.5}
    8 {buffer pfet l_um} 0.5  ok
    9 {unit nvt l_um}    0.89 {key 'unit nvt l_um': 0.89 is below the minimum of 0.9}
    10 {unit nvt l_um}   0.9  ok
    11 {unit nvt w_um}   4.99 {key 'unit nvt w_um': 4.99 is below the minimum of 5}
    12 {unit nvt l_um}   {4 2} {key 'unit nvt l_um': lengths must rise, 2 follows 4}
} {
    test spec-device-$name "[join $path] of $value" -body {
        verdict [edited [list $path $value] {size delay}]
    } -result $expected
}

# Unit lengths

foreach {name path value expected} {
    1  {unit nfet l_um} {}            {key 'unit nfet l_um': no length given}
    2  {unit nfet l_um} {4}           ok
    3  {unit nfet l_um} {0.49 1}      {key 'unit nfet l_um': 0.49 is below the minimum of 0.5}
    4  {unit nfet l_um} {0.5 1}       ok
    5  {unit nfet l_um} {1 0.49}      {key 'unit nfet l_um': 0.49 is below the minimum of 0.5}
    6  {unit nfet l_um} {1 x 4}       {key 'unit nfet l_um': 'x' is not a number}
    7  {unit nfet l_um} {1 2 2}       {key 'unit nfet l_um': lengths must rise, 2 follows 2}
    8  {unit nfet l_um} {1 4 2}       {key 'unit nfet l_um': lengths must rise, 2 follows 4}
    9  {unit pfet l_um} {8 4 2 1}     {key 'unit pfet l_um': lengths must rise, 4 follows 8}
    10 {unit pfet l_um} {1 1.000001}  {key 'unit pfet l_um': lengths must rise, 1.000001 follows 1}
    11 {unit pfet l_um} {1 1.00001}   ok
    12 {unit pfet l_um} {1 {2 3}}     {key 'unit pfet l_um': '2 3' is not a number}
    13 {unit pfet l_um} {1 Inf}       {key 'unit pfet l_um': 'Inf' is not a finite number}
    14 {buffer nfet l_um} {1 4}       {key 'buffer nfet l_um': '1 4' is not a number}
} {
    test spec-length-$name "[join $path] of {$value}" -body {
        verdict [edited [list $path $value] {size delay}]
    } -result $expected
}

test spec-length-15 {lengths that are not a list fail} -body {
    verdict [edited [list {unit pfet l_um} "1 \{2"]]
} -result "key 'unit pfet l_um': '1 \{2' is not a list of lengths"

# Drain-source voltages: the first is the reference, the rest rise up to the
# supply

foreach {name value expected} {
    1  {}          {key 'extract vds_v': no drain-source voltage given}
    2  {0.5}       ok
    3  {0.5 1.8}   ok
    4  {0.5 1.801} {key 'extract vds_v': 1.801 V is above supply_v 1.8 V}
    5  {1.5 0.5}   {key 'extract vds_v': voltages must rise, 0.5 follows 1.5}
    6  {0.5 0.5}   {key 'extract vds_v': voltages must rise, 0.5 follows 0.5}
    7  {0.5 1.0000001 1} {key 'extract vds_v': voltages must rise, 1 follows 1.0000001}
    8  {0.5 x}     {key 'extract vds_v': 'x' is not a number}
    9  {0.5 -1}    {key 'extract vds_v': -1 must be above 0}
    10 {0.5 1 1.5} ok
} {
    test spec-vds-$name "drain-source voltages {$value}" -body {
        verdict [edited [list {extract vds_v} $value]]
    } -result $expected
}

test spec-vds-11 {a list that is no list fails} -body {
    verdict [edited [list {extract vds_v} "0.5 \{1"]]
} -result "key 'extract vds_v': '0.5 \{1' is not a list of voltages"

test spec-vds-12 {only the reference counts against the source-bulk sweep} -body {
    list [verdict [edited {{extract vsb_v} {0 1.3 0.1} {extract vds_v} {0.5 1.8}}]] \
        [verdict [edited {{extract vsb_v} {0 1.3 0.1} {extract vds_v} {0.51 1.8}}]]
} -result {ok {key 'extract vsb_v': source-bulk 1.3 V plus vds_v 0.51 V is above supply_v 1.8 V}}

# Switches and their sweeps

foreach {name path value expected} {
    1 {switch nfet w_um} 0.41 {key 'switch nfet w_um': 0.41 is below the minimum of 0.42}
    2 {switch nfet w_um} 0.42 ok
    3 {switch pfet l_um} 0.49 {key 'switch pfet l_um': 0.49 is below the minimum of 0.5}
    4 {switch pfet l_um} 0.5  ok
    5 {switch pfet w_um} 1um  {key 'switch pfet w_um': '1um' is not a number}
    6 {switch nokit}     {w_um 1 l_um 0.5} {key 'switch nokit': unknown key (expected one of: nfet pfet)}
    7 {switch nfet l_um} {}   {key 'switch nfet l_um': '' is not a number}
} {
    test spec-switch-$name "[join $path] of {$value}" -body {
        verdict [edited [list $path $value]]
    } -result $expected
}

foreach {name value expected} {
    1 {0.1 1.7 0.1}      ok
    2 {0.1 1.8 0.1}      ok
    3 {0.1 1.805 0.005}  {key 'extract switch_v': 1.805 V is above supply_v 1.8 V}
    4 {0 1.7 0.1}        {key 'extract switch_v': 0 V must be above 0, where no charge flows}
    5 {0.01 1.7 0.01}    ok
    6 {0.1 1.7}          {key 'extract switch_v': '0.1 1.7' must be three numbers {from to step}}
    7 {0.1 1.7 x}        {key 'extract switch_v': 'x' is not a number}
    8 {1.7 0.1 0.1}      {key 'extract switch_v': reversed range 1.7 to 0.1 (from must be below to)}
} {
    test spec-switch-v-$name "node voltages {$value}" -body {
        verdict [edited [list {extract switch_v} $value]]
    } -result $expected
}

foreach {name value expected} {
    1 {-40 85 62.5}       ok
    2 {-40.5 85 62.75}    {key 'extract switch_temp_c': -40.5 to 85 C is not inside the extraction temperatures -40 to 85 C (extract temp_c)}
    3 {-40 85.5 62.75}    {key 'extract switch_temp_c': -40 to 85.5 C is not inside the extraction temperatures -40 to 85 C (extract temp_c)}
    4 {27 27 1}           {key 'extract switch_temp_c': reversed range 27 to 27 (from must be below to)}
    5 {-40 85}            {key 'extract switch_temp_c': '-40 85' must be three numbers {from to step}}
    6 {-40 85 62.5C}      {key 'extract switch_temp_c': '62.5C' is not a number}
} {
    test spec-switch-temp-$name "switch temperatures {$value}" -body {
        verdict [edited [list {extract switch_temp_c} $value]]
    } -result $expected
}

# Inversion coefficients

foreach {name value expected} {
    1 {0.01}          {key 'extract ic': '0.01' must list at least two inversion coefficients}
    2 {0.001 0.1}     ok
    3 {0.001 0.1001}  {key 'extract ic': 0.1001 is above 0.1, outside weak inversion}
    4 {0 0.01}        {key 'extract ic': 0 must be above 0}
    5 {0.01 0.003}    {key 'extract ic': values must rise (0.01 then 0.003)}
    6 {0.01 0.01}     {key 'extract ic': values must rise (0.01 then 0.01)}
} {
    test spec-ic-$name "inversion coefficients $value" -body {
        verdict [edited [list {extract ic} $value]]
    } -result $expected
}

cleanupTests
