# procedures shared by the cell scripts

set here [file dirname [file normalize [info script]]]
source [file join $here .. spice sizes.tcl]

# row and column geometry, um
set gap 0.4
set track_pitch 0.7
set ring_clear 1.0
set ring_reach 0.6
# rows in wells on different nets stand 2.3 um apart, over the 2 um that the
# thick-oxide n-well rule asks between wells at different potentials
set row_gap 2.3
set resistor_gap 2.5
set spine_pitch 1.2
set spine_clear 0.4
set column_gap 1.0
set strap_pitch 0.8

set devices {
    nfet sky130_fd_pr__nfet_g5v0d10v5
    pfet sky130_fd_pr__pfet_g5v0d10v5
    nvt  sky130_fd_pr__nfet_05v0_nvt
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2_at {x y} {
    square m2 $x $y 0.22
    square m3 $x $y 0.22
    square via2 $x $y 0.14
}

proc via3_at {x y} {
    square m3 $x $y 0.22
    square m4 $x $y 0.23
    square via3 $x $y 0.16
}

proc mcon_at {x y} {
    square li $x $y 0.17
    square m1 $x $y 0.16
    square mcon $x $y 0.085
}

proc add_once {listName value} {
    upvar $listName items
    if {[lsearch -exact $items $value] < 0} { lappend items $value }
}

proc rail {type} {
    expr {$type eq "pfet" ? "VDD" : "VSS"}
}

proc row_well {row} {
    expr {[llength $row] > 2 ? [lindex $row 2] : [rail [lindex $row 0]]}
}

proc um {value} {
    string map {. p} [format %g $value]
}

# unit devices, one subcell each
proc unit_cell {type w l} {
    global devices
    set name "tsense_${type}_w[um $w]_l[um $l]"
    if {[lsearch [cellname list allcells] $name] >= 0} { return $name }
    set device [dict get $devices $type]
    load $name -silent
    box 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
    sky130::${device}_draw $parameters
    save $name
    return $name
}

# a subcell with its origin at x y
proc place {name x y {orientation 0}} {
    load $::cell -silent
    getcell $name $orientation child 0 0 parent ${x}um ${y}um
}

# unit nets, D G S
proc unit_nets {well name} {
    global sizes cell
    if {$name eq "D"} {
        return [list $well $well $well]
    }
    return [lrange [lindex [dict get $sizes $cell $name] 4] 0 2]
}

# unit W and L
proc unit_size {names position} {
    global sizes cell
    set name [lindex $names $position]
    if {$name eq "D"} {
        set name [lindex $names [expr {$position == 0 ? 1 : $position - 1}]]
    }
    return [lrange [dict get $sizes $cell $name] 1 2]
}

# Offsets from a row's centre line are set by its widest and narrowest unit:
# channel tracks must land on every source and drain strip, gate tracks clear
# the tallest gate pad.
proc row_plan {row} {
    global gap track_pitch ring_clear ring_reach
    lassign $row type names
    set well [row_well $row]

    set channel_nets [list $well]
    set gate_nets {}
    set units {}
    set width 0.0
    set position 0
    foreach name $names {
        lassign [unit_nets $well $name] d g s
        add_once channel_nets $s
        add_once channel_nets $d
        add_once gate_nets $g
        lassign [unit_size $names $position] w l
        lappend units [list $name $w $l]
        set width [expr {$width + $l + 0.58 + ($position > 0 ? $gap : 0)}]
        incr position
    }
    set widths [lmap unit $units { lindex $unit 1 }]
    set narrow [tcl::mathfunc::min {*}$widths]
    set wide [tcl::mathfunc::max {*}$widths]
    set room [expr {int(($narrow - 0.7) / $track_pitch + 1e-6) + 1}]
    if {[llength $channel_nets] > $room} {
        error "row of $names needs [llength $channel_nets] tracks, its units hold $room"
    }

    set nets $channel_nets
    foreach net $gate_nets { add_once nets $net }
    set first_track [expr {-$narrow / 2.0 + 0.3}]
    set gate_track [expr {$wide / 2.0 + 0.75}]
    set below [expr {$wide / 2.0 + 0.2 + $ring_clear}]
    set above [expr {$gate_track + ([llength $gate_nets] - 1) * $track_pitch + 0.16 + $ring_clear}]
    return [dict create kind row type $type well $well units $units \
        channel_nets $channel_nets gate_nets $gate_nets \
        first_track $first_track gate_track $gate_track \
        width [expr {$width + 2 * ($ring_clear + $ring_reach)}] \
        top [expr {$above + $ring_reach}] bottom [expr {$below + $ring_reach}] \
        nets $nets]
}

# one row about centre line y
proc draw_row {plan x_start y} {
    global gap track_pitch ring_clear ring_reach
    dict with plan {}

    set track_y {}
    set k 0
    foreach net $channel_nets {
        dict set track_y $net [expr {$y + $first_track + $k * $track_pitch}]
        incr k
    }
    set gate_y {}
    set k 0
    foreach net $gate_nets {
        dict set gate_y $net [expr {$y + $gate_track + $k * $track_pitch}]
        incr k
    }

    # devices and their connections
    set x $x_start
    foreach unit $units {
        lassign $unit name w l
        set half [expr {$l / 2.0 + 0.29}]
        set centre [expr {$x + $half}]
        place [unit_cell $type $w $l] $centre $y
        lassign [unit_nets $well $name] d g s
        set strip [expr {$l / 2.0 + 0.145}]
        via1_at [expr {$centre - $strip}] [dict get $track_y $s]
        via1_at [expr {$centre + $strip}] [dict get $track_y $d]
        set pad [expr {$w / 2.0 + ($type eq "pfet" ? 0.14 : 0.12)}]
        set gy [dict get $gate_y $g]
        rect m1 [expr {$centre - 0.15}] [expr {$y + $pad - 0.1}] [expr {$centre + 0.15}] [expr {$gy + 0.16}]
        via1_at $centre $gy
        set x [expr {$x + 2 * $half + $gap}]
    }
    set right [expr {$x - $gap}]

    # guard ring on the well net
    set ring_left [expr {$x_start - $ring_clear}]
    set ring_right [expr {$right + $ring_clear}]
    set ring_bottom [expr {$y - [dict get $plan bottom] + $ring_reach}]
    set ring_top [expr {$y + [dict get $plan top] - $ring_reach}]
    set diffusion [expr {$type eq "pfet" ? "mvnsd" : "mvpsd"}]
    foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_left $ring_top \
                               $ring_right $ring_bottom $ring_right $ring_top \
                               $ring_left $ring_bottom $ring_right $ring_bottom \
                               $ring_left $ring_top $ring_right $ring_top] {
        rect $diffusion [expr {$x1 - 0.21}] [expr {$y1 - 0.21}] [expr {$x2 + 0.21}] [expr {$y2 + 0.21}]
    }
    box ${ring_left}um ${ring_bottom}um ${ring_right}um ${ring_top}um
    if {$type eq "pfet"} {
        sky130::mvnwell_draw
        rect nwell [expr {$ring_left - $ring_reach}] [expr {$ring_bottom - $ring_reach}] \
            [expr {$ring_right + $ring_reach}] [expr {$ring_top + $ring_reach}]
    } else {
        sky130::mvsubconn_guard_draw
    }
    mcon_at $ring_left [dict get $track_y $well]
    via1_at $ring_left [dict get $track_y $well]

    # tracks out to the spines
    foreach {net ty} [concat $track_y $gate_y] {
        set sx [to_spine $net $ty]
        rect m2 [expr {$sx - 0.15}] [expr {$ty - 0.15}] $right [expr {$ty + 0.15}]
    }
}

# clear of used heights
proc clear_of {used y {pitch 0.8}} {
    foreach other $used {
        if {abs($other - $y) < $pitch} { return 0 }
    }
    return 1
}

# xhigh_po serpentine, upright or across
proc resistor_plan {name orientation} {
    global sizes cell
    lassign [dict get $sizes $cell $name] type w l segments nets
    set rname "tsense_xhigh_po_${segments}x[um $l]"
    if {[lsearch [cellname list allcells] $rname] < 0} {
        load $rname -silent
        box 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
            [list l $l nx $segments snake 1 guard 1]]
        sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $parameters
        save $rname
        load $cell -silent
    }

    # terminal contacts and ring taps from the saved view
    set channel [open $rname.mag]
    set layer ""
    set contacts {}
    set xs {}
    set ys {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        lassign [lmap value [list $x1 $y1 $x2 $y2] { expr {$value * 0.005} }] x1 y1 x2 y2
        if {$layer eq "xpolycontact"} {
            lappend contacts [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        } elseif {$layer eq "psubdiffcont"} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    close $channel
    set contacts [lsort -real -index 0 $contacts]

    # placed frame: across is Magic's 90, x to y and y to -x
    set corners [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                      [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    if {$orientation eq "across"} {
        lassign $corners x1 y1 x2 y2
        set corners [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
        set contacts [lmap contact $contacts { list [lindex $contact 1] [expr {-[lindex $contact 0]}] }]
    }
    lassign $corners x1 y1 x2 y2

    # A terminal wire that would run at the height of another drops by a
    # pitch first; with an even segment count both contacts sit at one end.
    set wires {}
    set used {}
    foreach contact $contacts net [lrange $nets 0 1] {
        lassign $contact tx ty
        set wire_y $ty
        while {![clear_of $used $wire_y]} {
            set wire_y [expr {$wire_y - 0.8}]
        }
        lappend used $wire_y
        lappend wires [list $net $tx $ty $wire_y]
    }
    set tap_y [expr {($y1 + $y2) / 2.0}]
    while {![clear_of $used $tap_y]} {
        set tap_y [expr {$tap_y + 0.8}]
    }
    set low [tcl::mathfunc::min $y1 {*}$used]
    return [dict create kind resistor cellname $rname \
        rotation [expr {$orientation eq "across" ? 90 : 0}] \
        left [expr {$x1 - 0.25}] wires $wires \
        tap [list [lindex $nets 2] [expr {$x1 + 0.085}] $tap_y] \
        width [expr {$x2 - $x1 + 0.5}] top [expr {$y2 + 0.25}] bottom [expr {0.25 - $low}] \
        nets [lsort -unique $nets]]
}

proc draw_resistor {plan x_left y} {
    dict with plan {}
    set x0 [expr {$x_left - $left}]
    place $cellname $x0 $y $rotation

    foreach wire $wires {
        lassign $wire net tx ty wire_y
        set tx [expr {$x0 + $tx}]
        set ty [expr {$y + $ty}]
        set wire_y [expr {$y + $wire_y}]
        mcon_at $tx $ty
        via1_at $tx $ty
        rect m2 [expr {$tx - 0.15}] [expr {$wire_y - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
        set sx [to_spine $net $wire_y]
        rect m2 [expr {$sx - 0.15}] [expr {$wire_y - 0.15}] [expr {$tx + 0.15}] [expr {$wire_y + 0.15}]
    }

    lassign $tap net tx ty
    set tx [expr {$x0 + $tx}]
    set ty [expr {$y + $ty}]
    mcon_at $tx $ty
    via1_at $tx $ty
    set sx [to_spine $net $ty]
    rect m2 [expr {$sx - 0.15}] [expr {$ty - 0.15}] $tx [expr {$ty + 0.15}]
}

# Items stack in columns, columns stand side by side in shelves, shelves one
# above the other. A bank of spines at the left runs through every shelf and
# serves each shelf's first column; a later column has spines of its own,
# joined to the bank and to each other by metal 4 straps.

# via onto a spine
proc to_spine {net y} {
    global spine_x spine_vias
    set x [dict get $spine_x $net]
    via2_at $x $y
    dict lappend spine_vias $net [list $x $y]
    return $x
}

proc item_nets {items} {
    set nets {}
    foreach item $items {
        foreach net [dict get $item nets] { add_once nets $net }
    }
    return $nets
}

# Stacked rows on one well net abut, so pfet rows of a stage share one n-well.
proc item_gap {upper lower} {
    global row_gap resistor_gap
    if {[dict get $upper kind] ne "row" || [dict get $lower kind] ne "row"} {
        return $resistor_gap
    }
    set upper_well [list [expr {[dict get $upper type] eq "pfet"}] [dict get $upper well]]
    set lower_well [list [expr {[dict get $lower type] eq "pfet"}] [dict get $lower well]]
    expr {$upper_well eq $lower_well ? 0.0 : $row_gap}
}

proc stack_height {items} {
    set height 0.0
    set previous {}
    foreach item $items {
        if {$previous ne ""} {
            set height [expr {$height + [item_gap $previous $item]}]
        }
        set height [expr {$height + [dict get $item top] + [dict get $item bottom]}]
        set previous $item
    }
    return $height
}

proc stack_width {items} {
    tcl::mathfunc::max {*}[lmap item $items { dict get $item width }]
}

# bank nets
proc bank_nets {shelves} {
    set nets {}
    set shelf_count {}
    foreach shelf $shelves {
        foreach net [item_nets [lindex $shelf 0]] { add_once nets $net }
        foreach net [item_nets [concat {*}$shelf]] { dict incr shelf_count $net }
    }
    dict for {net count} $shelf_count {
        if {$count > 1} { add_once nets $net }
    }
    return $nets
}

proc layout_size {shelves} {
    global spine_pitch spine_clear column_gap resistor_gap
    set bank [expr {[llength [bank_nets $shelves]] * $spine_pitch + $spine_clear}]
    set width 0.0
    set height [expr {([llength $shelves] - 1) * $resistor_gap}]
    foreach shelf $shelves {
        set shelf_width [expr {$bank + [stack_width [lindex $shelf 0]]}]
        set shelf_height [stack_height [lindex $shelf 0]]
        foreach items [lrange $shelf 1 end] {
            set shelf_width [expr {$shelf_width + $column_gap + [llength [item_nets $items]] * $spine_pitch \
                + $spine_clear + [stack_width $items]}]
            set shelf_height [expr {max($shelf_height, [stack_height $items])}]
        }
        set width [expr {max($width, $shelf_width)}]
        set height [expr {$height + $shelf_height}]
    }
    return [list $width $height]
}

# Items keep their order: between two neighbours the next item goes below,
# to a new column, or to a new shelf, and each resistor may stand upright or
# lie across. Of all these, the smallest bounding box no more than
# max_aspect times as long as it is wide wins; a strip that cannot be
# shorter, such as a single long row, is kept as the least elongated one.
proc pack {choices max_aspect} {
    set count [llength $choices]
    set combinations 1
    foreach options $choices { set combinations [expr {$combinations * [llength $options]}] }
    set splits [expr {3 ** ($count - 1)}]
    set best {}
    set best_key {}
    for {set pick 0} {$pick < $combinations} {incr pick} {
        set items {}
        set rest $pick
        foreach options $choices {
            lappend items [lindex $options [expr {$rest % [llength $options]}]]
            set rest [expr {$rest / [llength $options]}]
        }
        for {set split 0} {$split < $splits} {incr split} {
            set shelves {}
            set shelf {}
            set column [list [lindex $items 0]]
            set rest $split
            foreach item [lrange $items 1 end] {
                set step [expr {$rest % 3}]
                set rest [expr {$rest / 3}]
                if {$step == 0} {
                    lappend column $item
                    continue
                }
                lappend shelf $column
                set column [list $item]
                if {$step == 2} {
                    lappend shelves $shelf
                    set shelf {}
                }
            }
            lappend shelf $column
            lappend shelves $shelf

            lassign [layout_size $shelves] width height
            set area [expr {$width * $height}]
            set aspect [expr {max($width / $height, $height / $width)}]
            set key [expr {$aspect <= $max_aspect ? [list 0 $area] : [list 1 $aspect]}]
            if {$best eq "" || [lindex $key 0] < [lindex $best_key 0] ||
                ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1] - 1e-6)} {
                set best $shelves
                set best_key $key
            }
        }
    }
    return $best
}

# one column
proc draw_stack {items left top} {
    global ring_clear ring_reach
    set y $top
    set previous {}
    set right $left
    foreach item $items {
        if {$previous ne ""} {
            set y [expr {$y - [item_gap $previous $item]}]
        }
        set y [expr {$y - [dict get $item top]}]
        if {[dict get $item kind] eq "row"} {
            draw_row $item [expr {$left + $ring_clear + $ring_reach}] $y
        } else {
            draw_resistor $item $left $y
        }
        set y [expr {$y - [dict get $item bottom]}]
        set right [expr {max($right, $left + [dict get $item width])}]
        set previous $item
    }
    return [list $right $y]
}

# A strap sits where none of its spines has a via2, so that no via3 lands
# on a via2.
proc draw_straps {columns top} {
    global spine_vias strap_pitch
    set nets {}
    foreach column $columns {
        foreach net [dict keys [lindex $column 0]] { add_once nets $net }
    }
    set used {}
    foreach net $nets {
        set xs {}
        set lowest -1e9
        foreach column $columns {
            lassign $column spines bottom
            if {![dict exists $spines $net]} continue
            lappend xs [dict get $spines $net]
            if {$bottom ne ""} { set lowest [expr {max($lowest, $bottom)}] }
        }
        if {[llength $xs] < 2} continue
        set vias [dict get $spine_vias $net]
        set free 0
        for {set y [expr {$top - 0.5}]} {$y > $lowest + 0.5} {set y [expr {$y - 0.05}]} {
            set free [clear_of $used $y $strap_pitch]
            foreach via $vias {
                lassign $via vx vy
                if {[lsearch -real $xs $vx] >= 0 && abs($vy - $y) < 0.5} { set free 0 }
            }
            if {$free} break
        }
        if {!$free} { error "no height left for the strap of $net" }
        lappend used $y
        set xs [lsort -real $xs]
        rect m4 [expr {[lindex $xs 0] - 0.23}] [expr {$y - 0.23}] [expr {[lindex $xs end] + 0.23}] [expr {$y + 0.23}]
        foreach x $xs { via3_at $x $y }
    }
}

# spines, shelves and straps
proc draw_layout {shelves} {
    global spine_x spine_pitch spine_clear column_gap resistor_gap
    set bank [bank_nets $shelves]
    set bank_x {}
    set k 0
    foreach net $bank {
        dict set bank_x $net [expr {0.5 + $k * $spine_pitch}]
        incr k
    }
    set labels {}
    foreach net $bank {
        dict set labels $net [list [dict get $bank_x $net] -1.0]
    }

    set top 0.0
    foreach shelf $shelves {
        set bottom $top
        set columns {}
        set x0 0.0
        foreach items $shelf {
            if {$columns eq ""} {
                set spine_x $bank_x
                set left [expr {[llength $bank] * $spine_pitch + $spine_clear}]
            } else {
                set spine_x {}
                set k 0
                foreach net [item_nets $items] {
                    dict set spine_x $net [expr {$x0 + 0.5 + $k * $spine_pitch}]
                    incr k
                }
                set left [expr {$x0 + $k * $spine_pitch + $spine_clear}]
            }
            lassign [draw_stack $items $left $top] right column_bottom
            if {$columns eq ""} {
                lappend columns [list $spine_x {}]
            } else {
                dict for {net sx} $spine_x {
                    rect m3 [expr {$sx - 0.22}] $column_bottom [expr {$sx + 0.22}] $top
                    if {![dict exists $labels $net]} {
                        dict set labels $net [list $sx [expr {$top - 1.0}]]
                    }
                }
                lappend columns [list $spine_x $column_bottom]
            }
            set bottom [expr {min($bottom, $column_bottom)}]
            set x0 [expr {$right + $column_gap}]
        }
        draw_straps $columns $top
        set last $bottom
        set top [expr {$bottom - $resistor_gap}]
    }

    dict for {net sx} $bank_x {
        rect m3 [expr {$sx - 0.22}] $last [expr {$sx + 0.22}] 0.0
    }
    return $labels
}

# whole cell
proc draw_cell {name outdir {max_aspect 8.0}} {
    global sizes rows ports cell spine_vias
    set cell $name
    drc off
    cellname rename (UNNAMED) $cell
    load $cell -silent

    set choices {}
    foreach row [dict get $rows $cell] {
        lappend choices [list [row_plan $row]]
    }
    dict for {device size} [dict get $sizes $cell] {
        if {[lindex $size 0] eq "xhigh_po"} {
            lappend choices [list [resistor_plan $device upright] [resistor_plan $device across]]
        }
    }
    load $cell -silent

    set spine_vias {}
    set labels [draw_layout [pack $choices $max_aspect]]

    set index 1
    foreach port [dict get $ports $cell] {
        lassign [dict get $labels $port] x y
        box ${x}um ${y}um ${x}um ${y}um
        label $port c metal3
        port make $index
        incr index
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "area $cell = [format %.0f [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]"
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "magic drc $cell: $errors"
    if {$errors > 0} { puts [drc listall why] }
    save $cell
    file mkdir $outdir
    gds write [file join $outdir $cell.gds]
}
