# Input match from the rx_s11 sweep

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval s11 {
    variable usage "tclsh scripts/s11.tcl ?-dir DIR?"
    variable points {s11_5g2_db 5.2e9 s11_6g0_db 6.0e9 s11_6g8_db 6.8e9}
}

# Complex S11 = 2 vpin/vs - 1 at every sweep point: {freqs reflections}
proc s11::sweep {dir} {
    set sweep [wrdata::load [file join $dir s11.dat]]
    lassign [wrdata::require $sweep frequency real] freqs
    lassign [wrdata::require $sweep {vs vpin} complex] source pin
    wrdata::ascending $sweep frequency $freqs
    set reflection [lmap vs $source vpin $pin {
        wrdata::csub [wrdata::cscale [wrdata::cdiv $vpin $vs] 2.0] {1.0 0.0}
    }]
    return [list $freqs $reflection]
}

# Read S11 at each figure's frequency
proc s11::measure {dir} {
    variable points
    lassign [sweep $dir] freqs reflection
    set result [list]
    foreach {name frequency} $points {
        set value [wrdata::interp $freqs $reflection $frequency "s11.dat frequency"]

        # Floor an exact match at -300 dB rather than fail on log of zero
        lappend result $name [wrdata::db [expr {max([wrdata::cabs $value], 1e-15)}]]
    }
    return $result
}

proc s11::main {arguments} {
    variable usage
    wrdata::main s11 $usage {
        lassign [wrdata::options $arguments {}] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        measure [dict get $options -dir]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    s11::main $::argv
}
