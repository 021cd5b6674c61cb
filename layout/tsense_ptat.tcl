source [file join [file dirname [file normalize [info script]]] cells.tcl]

draw_cell tsense_ptat [lindex $argv end]
quit -noprompt
