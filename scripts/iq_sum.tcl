# I/Q gain mismatch from transconductor and test-mode runs

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval iq_sum {
    variable usage "tclsh scripts/iq_sum.tcl ?-dir DIR? ?-fgm HZ? ?-flo HZ? ?-fstatic HZ? ?-ftm HZ?"
}

# Ratio in dB of two magnitudes, larger over smaller
proc iq_sum::spread {a b whatA whatB} {
    expr {abs([wrdata::db $a $whatA] - [wrdata::db $b $whatB])}
}

# Magnitude of a complex sweep at one frequency
proc iq_sum::magnitude {freqs values frequency what} {
    wrdata::cabs [wrdata::interp $freqs $values $frequency $what]
}

proc iq_sum::measure {dir fgm flo fstatic ftm} {
    # Compare the I and Q transconductor currents with the mixers switching
    set gm [wrdata::load [file join $dir gm.dat]]
    lassign [wrdata::require $gm {time ii iq} real] time ii iq
    set record [wrdata::periodic $gm $time [list $fgm $flo] [expr {max($fgm, $flo)}]]
    lassign [wrdata::phasors $record [list $ii $iq] $fgm] phasorI phasorQ
    set currentI [wrdata::cabs $phasorI]
    set currentQ [wrdata::cabs $phasorQ]
    set gmError [spread $currentI $currentQ "I current" "Q current"]

    # Same ratio from the .ac with the LO static, for reading only
    set static [wrdata::load [file join $dir gm_static.dat]]
    lassign [wrdata::require $static frequency real] freqs
    lassign [wrdata::require $static {ii iq} complex] staticI staticQ
    wrdata::ascending $static frequency $freqs
    set staticError [spread \
        [magnitude $freqs $staticI $fstatic "gm_static.dat frequency"] \
        [magnitude $freqs $staticQ $fstatic "gm_static.dat frequency"] \
        "static I current" "static Q current"]

    # Compare the differential test-mode outputs
    set tm [wrdata::load [file join $dir tm.dat]]
    lassign [wrdata::require $tm frequency real] freqs
    lassign [wrdata::require $tm {bbi_p bbi_n bbq_p bbq_n} complex] bbiP bbiN bbqP bbqN
    wrdata::ascending $tm frequency $freqs
    set outI [magnitude $freqs [wrdata::difference $bbiP $bbiN] $ftm "tm.dat frequency"]
    set outQ [magnitude $freqs [wrdata::difference $bbqP $bbqN] $ftm "tm.dat frequency"]
    set tmError [spread $outI $outQ "test-mode BBI" "test-mode BBQ"]

    wrdata::note [format "iq_sum: |ii| %.5g |iq| %.5g, |BBI| %.5g |BBQ| %.5g V" $currentI $currentQ $outI $outQ]
    return [list gain_err_db [expr {$gmError + $tmError}] gm_err_db $gmError tm_err_db $tmError \
        gm_static_err_db $staticError]
}

proc iq_sum::main {arguments} {
    variable usage
    wrdata::main iq_sum $usage {
        lassign [wrdata::options $arguments {-fgm {6.1e9 number} -flo {6e9 number}
            -fstatic {6.02e9 number} -ftm {20e6 number}}] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        measure [dict get $options -dir] [dict get $options -fgm] [dict get $options -flo] \
            [dict get $options -fstatic] [dict get $options -ftm]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    iq_sum::main $::argv
}
