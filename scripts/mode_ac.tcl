# Filter shape of every baseband mode through the test path

source [file join [file dirname [file normalize [info script]]] rx_tones.tcl]

namespace eval mode_ac {
    variable usage "tclsh scripts/mode_ac.tcl ?-dir DIR? ?-modes {20 40 80}?"
}

# Droop at B and rejection at 5 B against B/2 for baseband edge B in MHz, the worse of I and Q
proc mode_ac::shape {dir edge} {
    set reference [expr {$edge*0.5e6}]
    set droop [expr {$edge*1e6}]
    set reject [expr {$edge*5e6}]
    set tests [rx_tones::testmode $dir [list $reference $droop $reject] testmode_bw$edge.dat]
    lassign [dict get $tests $reference] refI refQ
    lassign [dict get $tests $droop] droopI droopQ
    lassign [dict get $tests $reject] rejectI rejectQ
    list droop_bw${edge}_db [expr {max($refI - $droopI, $refQ - $droopQ)}] \
        rej_bw${edge}_db [expr {min($refI - $rejectI, $refQ - $rejectQ)}]
}

proc mode_ac::measure {dir modes} {
    set figures [list]
    foreach edge $modes {
        if {![string is integer -strict $edge] || $edge <= 0} {
            wrdata::usage_error "baseband edge '$edge' is not a whole number of MHz"
        }
        lappend figures {*}[shape $dir $edge]
    }
    return $figures
}

proc mode_ac::main {arguments} {
    variable usage
    wrdata::main mode_ac $usage {
        lassign [wrdata::options $arguments {-modes {{20 40 80} numbers}}] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        measure [dict get $options -dir] [dict get $options -modes]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    mode_ac::main $::argv
}
