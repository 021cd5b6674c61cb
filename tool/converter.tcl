# multat converters: the input voltage of a delay path to its discharge current

package require Tcl 8.6
package provide multat::converter 0.1

namespace eval converter {
    variable kinds {xhigh_po}

    # the card states tc1 and tc2 about this temperature (C)
    variable tnom 25.0

    variable tolerance 1e-6
}

proc converter::fail {message} {
    return -code error -errorcode {MULTAT CONVERTER} $message
}

# Device names of a path (p or c): follower, replica diode, its feed from
# vbp, the sink on vbn that takes the feed back out of the input node,
# resistor, capacitor, buffer input and buffer starve
proc converter::names {path} {
    set tag [string toupper $path]
    return [dict create follower MF$tag replica MR$tag feed MG$tag sink MK$tag \
        resistor R$path capacitor C$path input MB$tag starve MS$tag]
}

# Gate-source voltage of units at a current. Above the table's top
# source-bulk voltage the body effect is carried on as a straight line from
# the last two rows, so that a source above the table still gets a gate to
# check against the rail.
proc converter::vgs {table temp vsb current units} {
    set vsbs [dict get $table vsbs]
    set top [lindex $vsbs end]
    if {$vsb <= $top} {
        return [solve::gate $table $temp $vsb $current $units]
    }
    set below [lindex $vsbs end-1]
    set high [solve::gate $table $temp $top $current $units]
    set low [solve::gate $table $temp $below $current $units]
    return [expr {$high + ($vsb - $top) * ($high - $low) / ($top - $below)}]
}

# Temperature factor of the resistor: 1 for the extracted set, which ngspice
# leaves flat; the card's tc1 and tc2 for the card set
proc converter::factor {table temp set} {
    variable tnom
    switch -- $set {
        extracted {return 1.0}
        card {
            set delta [expr {$temp - $tnom}]
            return [expr {1.0 + [dict get $table card_tc1] * $delta + [dict get $table card_tc2] * $delta * $delta}]
        }
    }
    fail "unknown resistor set '$set' (known: extracted card)"
}

proc converter::resistor_length {size} {
    lassign $size type w l segments
    return [expr {$segments * $l + ($segments - 1) * $solve::bend_um}]
}

# Source of the follower: its gate less its own gate-source voltage at the
# current the resistor then draws (resistance ""  holds the current at
# current instead). The gap rises with the source, so bisection finds it;
# the tables' source-bulk grid of 0.1 mV sets the resolution.
proc converter::follower_source {table temp gate units resistance {current ""}} {
    variable tolerance
    set low 0.0
    set high $gate
    if {$high <= 0} {
        fail "the follower's gate is at [format %.3f $gate] V at $temp C"
    }
    while {$high - $low > $tolerance} {
        set source [expr {0.5 * ($low + $high)}]
        set drawn [expr {$resistance eq "" ? $current : $source / $resistance}]
        if {$source + [vgs $table $temp $source $drawn $units] > $gate} {
            set high $source
        } else {
            set low $source
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# One conversion point: voltage in, current and its temperature factor out.
# kind is the converter type; devices the path cell's sizes; bias the
# current source's figures at the same corner, temperature and supply.
proc converter::current {kind path devices folder corner temp vin set bias} {
    variable kinds
    if {$kind ni $kinds} {
        fail "unknown converter '$kind' (known: $kinds)"
    }
    set names [names $path]
    foreach role {follower replica feed sink resistor} {
        set name [dict get $names $role]
        if {![dict exists $devices $name]} {
            fail "the $path path has no $role $name"
        }
        set $role [dict get $devices $name]
    }
    set table [solve::table $folder nfet [lindex $follower 2] $corner]
    set replica_table [solve::table $folder nfet [lindex $replica 2] $corner]
    set resistors [solve::table $folder xhigh_po "" $corner]

    set feed_current [expr {[solve::effective $feed] * [dict get $bias punit]}]
    set sink_current [expr {[solve::effective $sink] * [dict get $bias nunit]}]
    set gate [expr {$vin + [vgs $replica_table $temp $vin $feed_current [solve::effective $replica]]}]

    set flat [solve::resistance $resistors $temp [lindex $resistor 1] [resistor_length $resistor]]
    set factor [factor $resistors $temp $set]
    set resistance [expr {$flat * $factor}]
    set units [solve::effective $follower]
    set source [follower_source $table $temp $gate $units $resistance]
    set current [expr {$source / $resistance}]
    set ic [lindex [solve::operating $table $temp [expr {min($source, [lindex [dict get $table vsbs] end])}] $current $units] 4]
    return [dict create current $current factor $factor resistance $resistance \
        source $source gate $gate replica_current $feed_current \
        injected [expr {$feed_current - $sink_current}] ic $ic]
}
