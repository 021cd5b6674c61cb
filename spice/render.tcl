#!/usr/bin/env tclsh
# usage: tclsh spice/render.tcl OUTDIR CELL...

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]

set models {
    nfet     sky130_fd_pr__nfet_g5v0d10v5
    pfet     sky130_fd_pr__pfet_g5v0d10v5
    nvt      sky130_fd_pr__nfet_05v0_nvt
    xhigh_po sky130_fd_pr__res_xhigh_po
}

proc fail {message} {
    puts stderr "render: $message"
    exit 1
}

proc rail {type} {
    expr {$type eq "pfet" ? "VDD" : "VSS"}
}

# a row's well net, the rail unless the row names one
proc well {row} {
    expr {[llength $row] > 2 ? [lindex $row 2] : [rail [lindex $row 0]]}
}

# units named in the rows must match the unit counts
proc check_rows {cell} {
    global sizes rows
    set counts {}
    foreach row [dict get $rows $cell] {
        lassign $row type names
        foreach name $names {
            if {$name eq "D"} continue
            if {![dict exists $sizes $cell $name]} {
                fail "$cell: row names $name, which has no size"
            }
            if {[lindex [dict get $sizes $cell $name] 0] ne $type} {
                fail "$cell: $name is not a $type but sits in a $type row"
            }
            if {[lindex [dict get $sizes $cell $name] 4 3] ne [well $row]} {
                fail "$cell: $name's body is not [well $row], the well net of its row"
            }
            dict incr counts $name
        }
    }
    dict for {name size} [dict get $sizes $cell] {
        lassign $size type w l units
        if {$type eq "xhigh_po"} continue
        set drawn [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        if {$drawn != $units} {
            fail "$cell: $name has $units units but its rows hold $drawn"
        }
    }
}

# a dummy takes the width and length of its inner neighbour
proc dummy_size {cell names position} {
    global sizes
    set neighbour [lindex $names [expr {$position == 0 ? 1 : $position - 1}]]
    return [lrange [dict get $sizes $cell $neighbour] 1 2]
}

proc netlist {cell} {
    global sizes ports rows models bend_um
    check_rows $cell
    set lines [list "* $cell, written by spice/render.tcl from spice/sizes.tcl" \
        ".subckt $cell [dict get $ports $cell]"]

    dict for {name size} [dict get $sizes $cell] {
        lassign $size type w l units nets
        if {$type eq "xhigh_po"} {
            set length [expr {$units * $l + ($units - 1) * $bend_um}]
            lappend lines "X$name $nets [dict get $models $type] w=$w l=[format %.2f $length]"
            continue
        }
        for {set i 1} {$i <= $units} {incr i} {
            set suffix [expr {$units > 1 ? "_$i" : ""}]
            lappend lines "X$name$suffix $nets [dict get $models $type] w=$w l=$l"
        }
    }

    # dummies, every terminal on the row's well net or rail
    set index 0
    foreach row [dict get $rows $cell] {
        lassign $row type names
        set position -1
        foreach name $names {
            incr position
            if {$name ne "D"} continue
            incr index
            set r [well $row]
            lassign [dummy_size $cell $names $position] w l
            lappend lines "XD$index $r $r $r $r [dict get $models $type] w=$w l=$l"
        }
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

lassign $argv outdir
file mkdir $outdir
foreach cell [lrange $argv 1 end] {
    if {![dict exists $sizes $cell]} { fail "no sizes for cell $cell" }
    set text [netlist $cell]
    set temporary [file join $outdir .$cell.spice.tmp]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary [file join $outdir $cell.spice]
}
