# Magic layout of the tsense cells, drawn from spice/sizes.tcl with the PDK's device generators
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tsense.tcl CELL OUTDIR

set cell [lindex $argv end-1]
set outdir [lindex $argv end]
set here [file dirname [file normalize [info script]]]
source [file join $here .. spice sizes.tcl]

# row geometry, um
set gap 0.8
set track_pitch 0.7
set first_track -2.2
set gate_track 3.25
set ring_clear 1.0
set row_gap 2.5
set spine_pitch 1.2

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

proc mcon_at {x y} {
    square li $x $y 0.17
    square m1 $x $y 0.16
    square mcon $x $y 0.085
}

# unit devices, one subcell each
proc unit_cell {type l} {
    set name "tsense_${type}_w5_l[string map {. p} $l]"
    if {[lsearch [cellname list allcells] $name] >= 0} { return $name }
    load $name -silent
    box 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_g5v0d10v5_defaults] \
        [list w 5 l $l nf 1 guard 0 topc 1 botc 0]]
    sky130::sky130_fd_pr__${type}_g5v0d10v5_draw $parameters
    save $name
    return $name
}

proc place {name x y} {
    load $name -silent
    select top cell
    set bbox [box values]
    load $::cell -silent
    set llx [expr {$x + [lindex $bbox 0] * 0.005}]
    set lly [expr {$y + [lindex $bbox 1] * 0.005}]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $name
}

# nets of a unit: D G S
proc unit_nets {type name} {
    global sizes cell
    if {$name eq "D"} {
        set rail [expr {$type eq "pfet" ? "VDD" : "VSS"}]
        return [list $rail $rail $rail]
    }
    lassign [dict get $sizes $cell $name] t w l units nets
    return [lrange $nets 0 2]
}

proc unit_length {names position} {
    global sizes cell
    set name [lindex $names $position]
    if {$name eq "D"} {
        set name [lindex $names [expr {$position == 0 ? 1 : $position - 1}]]
    }
    return [lindex [dict get $sizes $cell $name] 2]
}

# draw one row with its centre line at y; returns {bottom top} of the ring
proc draw_row {type names y} {
    global gap track_pitch first_track gate_track ring_clear tracks spine_x x_start
    set rail [expr {$type eq "pfet" ? "VDD" : "VSS"}]

    # nets of the row, rail first
    set channel_nets [list $rail]
    set gate_nets {}
    set position 0
    foreach name $names {
        lassign [unit_nets $type $name] d g s
        foreach net [list $s $d] {
            if {[lsearch -exact $channel_nets $net] < 0} { lappend channel_nets $net }
        }
        if {[lsearch -exact $gate_nets $g] < 0} { lappend gate_nets $g }
    }
    if {[llength $channel_nets] > 7} { error "row of $names needs more than 7 tracks" }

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
    set position 0
    foreach name $names {
        set l [unit_length $names $position]
        set half [expr {$l / 2.0 + 0.29}]
        set centre [expr {$x + $half}]
        place [unit_cell $type $l] $centre $y
        lassign [unit_nets $type $name] d g s
        set strip [expr {$l / 2.0 + 0.145}]
        via1_at [expr {$centre - $strip}] [dict get $track_y $s]
        via1_at [expr {$centre + $strip}] [dict get $track_y $d]
        set pad [expr {$type eq "pfet" ? 2.64 : 2.62}]
        set gy [dict get $gate_y $g]
        rect m1 [expr {$centre - 0.15}] [expr {$y + $pad - 0.1}] [expr {$centre + 0.15}] [expr {$gy + 0.16}]
        via1_at $centre $gy
        set x [expr {$x + 2 * $half + $gap}]
        incr position
    }
    set right [expr {$x - $gap}]

    # guard ring on the rail
    set ring_left [expr {$x_start - $ring_clear}]
    set ring_right [expr {$right + $ring_clear}]
    set ring_bottom [expr {$y - 2.7 - $ring_clear}]
    set ring_top [expr {$y + $gate_track + ([llength $gate_nets] - 1) * $track_pitch + 0.16 + $ring_clear}]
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
        rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
    } else {
        sky130::mvsubconn_guard_draw
    }
    mcon_at $ring_left [dict get $track_y $rail]
    via1_at $ring_left [dict get $track_y $rail]

    # tracks out to the spines
    foreach {net ty} [concat $track_y $gate_y] {
        set sx [dict get $spine_x $net]
        rect m2 [expr {$sx - 0.15}] [expr {$ty - 0.15}] $right [expr {$ty + 0.15}]
        via2_at $sx $ty
    }
    return [list [expr {$ring_bottom - 0.5}] [expr {$ring_top + 0.5}]]
}

# xhigh_po serpentine below the rows, terminals at its bottom
proc draw_resistor {name x_left y_top} {
    global sizes cell spine_x
    lassign [dict get $sizes $cell $name] type w l segments nets
    lassign $nets end1 end2 substrate
    set rname "tsense_xhigh_po_${segments}x[string map {. p} $l]"
    load $rname -silent
    box 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
        [list l $l nx $segments snake 1 guard 1]]
    sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $parameters
    save $rname
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set half_width [expr {$bx2 * 0.005}]
    set half_height [expr {$by2 * 0.005}]
    set cx [expr {$x_left + $half_width}]
    set cy [expr {$y_top - $half_height}]
    load $cell -silent
    place $rname $cx $cy

    # terminals: first and last segment, bottom contact
    set offset [expr {($segments - 1) / 2.0 * 0.83}]
    set ty [expr {$cy - $l / 2.0 - 0.26}]
    set wire_y [expr {$cy - $half_height - 1.5}]
    foreach {net tx} [list $end1 [expr {$cx - $offset}] $end2 [expr {$cx + $offset}]] {
        mcon_at $tx $ty
        via1_at $tx $ty
        rect m2 [expr {$tx - 0.15}] $wire_y [expr {$tx + 0.15}] $ty
        set sx [dict get $spine_x $net]
        rect m2 [expr {$sx - 0.15}] [expr {$wire_y - 0.15}] [expr {$tx + 0.15}] [expr {$wire_y + 0.15}]
        via2_at $sx $wire_y
        set wire_y [expr {$wire_y - 0.8}]
    }

    # guard ring to the substrate net
    set ring_x [expr {$cx - $half_width}]
    mcon_at $ring_x $cy
    via1_at $ring_x $cy
    set sx [dict get $spine_x $substrate]
    rect m2 [expr {$sx - 0.15}] [expr {$cy - 0.15}] $ring_x [expr {$cy + 0.15}]
    via2_at $sx $cy
    return [expr {$wire_y - 0.5}]
}

# top cell
drc off
cellname rename (UNNAMED) $cell
load $cell -silent

set nets {}
foreach row [dict get $rows $cell] {
    lassign $row type names
    foreach name $names {
        foreach net [concat [unit_nets $type $name] [expr {$type eq "pfet" ? "VDD" : "VSS"}]] {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
}
dict for {name size} [dict get $sizes $cell] {
    foreach net [lindex $size 4] {
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
}

set x_start [expr {[llength $nets] * $spine_pitch + 2.0}]
set spine_x {}
set k 0
foreach net $nets {
    dict set spine_x $net [expr {0.5 + $k * $spine_pitch}]
    incr k
}

set y 0.0
set top 0.0
set bottom 0.0
foreach row [dict get $rows $cell] {
    lassign $row type names
    lassign [draw_row $type $names $y] row_bottom row_top
    if {$top == 0.0} { set top $row_top }
    set bottom $row_bottom
    set y [expr {$y - ($row_top - $row_bottom) - $row_gap + 0.0}]
}
dict for {name size} [dict get $sizes $cell] {
    if {[lindex $size 0] eq "xhigh_po"} {
        set bottom [draw_resistor $name $x_start [expr {$bottom - $row_gap}]]
    }
}

# spines and port labels
foreach net $nets {
    set sx [dict get $spine_x $net]
    rect m3 [expr {$sx - 0.2}] $bottom [expr {$sx + 0.2}] $top
}
set index 1
foreach port [dict get $ports $cell] {
    set sx [dict get $spine_x $port]
    box ${sx}um [expr {$top - 1.0}]um ${sx}um [expr {$top - 1.0}]um
    label $port c metal3
    port make $index
    incr index
}

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "magic drc $cell: $errors"
if {$errors > 0} { puts [drc listall why] }
save $cell
file mkdir $outdir
gds write [file join $outdir $cell.gds]
quit -noprompt
