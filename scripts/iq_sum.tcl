# I/Q gain mismatch from transconductor and test-mode runs

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval iq_sum {
    variable usage "tclsh scripts/iq_sum.tcl ?-dir DIR? ?-fgm HZ? ?-ftm HZ? | -switching ?-dir DIR? ?-fgm HZ? ?-flo HZ?"
}

# Ratio in dB of two magnitudes, larger over smaller
proc iq_sum::spread {a b whatA whatB} {
    expr {abs([wrdata::db $a $whatA] - [wrdata::db $b $whatB])}
}

# Magnitude of a complex sweep at one frequency
proc iq_sum::magnitude {freqs values frequency what} {
    wrdata::cabs [wrdata::interp $freqs $values $frequency $what]
}

# Frequencies and complex columns of one sweep file
proc iq_sum::pair {dir file columns} {
    set data [wrdata::load [file join $dir $file]]
    lassign [wrdata::require $data frequency real] freqs
    set values [wrdata::require $data $columns complex]
    wrdata::ascending $data frequency $freqs
    return [list $freqs $values]
}

proc iq_sum::measure {dir fgm ftm} {
    # Compare the I and Q transconductor currents into the AC-grounded taps
    lassign [pair $dir gm.dat {ii iq}] freqs values
    lassign $values ii iq
    set currentI [magnitude $freqs $ii $fgm "gm.dat frequency"]
    set currentQ [magnitude $freqs $iq $fgm "gm.dat frequency"]
    set gmError [spread $currentI $currentQ "I current" "Q current"]

    # Compare the differential test-mode outputs
    lassign [pair $dir tm.dat {bbi_p bbi_n bbq_p bbq_n}] freqs values
    lassign $values bbiP bbiN bbqP bbqN
    set outI [magnitude $freqs [wrdata::difference $bbiP $bbiN] $ftm "tm.dat frequency"]
    set outQ [magnitude $freqs [wrdata::difference $bbqP $bbqN] $ftm "tm.dat frequency"]
    set tmError [spread $outI $outQ "test-mode BBI" "test-mode BBQ"]

    wrdata::note [format "iq_sum: |ii| %.5g |iq| %.5g A, |BBI| %.5g |BBQ| %.5g V" $currentI $currentQ $outI $outQ]
    return [list gain_err_db [expr {$gmError + $tmError}] gm_err_db $gmError tm_err_db $tmError]
}

# The same currents read with the mixers switching, as the voltage across each coupling capacitor
proc iq_sum::switching {dir fgm flo} {
    set gm [wrdata::load [file join $dir gm_switch.dat]]
    lassign [wrdata::require $gm {time ii iq} real] time ii iq
    set record [wrdata::periodic $gm $time [list $fgm $flo] [expr {max($fgm, $flo)}]]
    lassign [wrdata::phasors $record [list $ii $iq] $fgm] phasorI phasorQ
    set currentI [wrdata::cabs $phasorI]
    set currentQ [wrdata::cabs $phasorQ]
    wrdata::note [format "iq_sum: switching |vi| %.5g |vq| %.5g V" $currentI $currentQ]
    return [list gm_switch_err_db [spread $currentI $currentQ "I current" "Q current"]]
}

proc iq_sum::main {arguments} {
    variable usage
    wrdata::main iq_sum $usage {
        set switching [expr {[lindex $arguments 0] eq "-switching"}]
        if {$switching} {
            set arguments [lrange $arguments 1 end]
            set spec {-fgm {6.1e9 number} -flo {6e9 number}}
        } else {
            set spec {-fgm {6.02e9 number} -ftm {20e6 number}}
        }
        lassign [wrdata::options $arguments $spec] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        if {$switching} {
            switching [dict get $options -dir] [dict get $options -fgm] [dict get $options -flo]
        } else {
            measure [dict get $options -dir] [dict get $options -fgm] [dict get $options -ftm]
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    iq_sum::main $::argv
}
