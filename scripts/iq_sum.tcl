# I/Q gain mismatch from transconductor and test-mode runs

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval iq_sum {
    variable usage "tclsh scripts/iq_sum.tcl ?-dir DIR? ?-fgm HZ? ?-ftm HZ?"
}

proc iq_sum::measure {dir fgm ftm} {
    # Compare the I and Q transconductor currents
    set gm [wrdata::load [file join $dir gm.dat]]
    lassign [wrdata::require $gm frequency real] freqs
    lassign [wrdata::require $gm {ii iq} complex] ii iq
    wrdata::ascending $gm frequency $freqs
    set currentI [wrdata::cabs [wrdata::interp $freqs $ii $fgm "gm.dat frequency"]]
    set currentQ [wrdata::cabs [wrdata::interp $freqs $iq $fgm "gm.dat frequency"]]
    set gmError [expr {abs([wrdata::db $currentI "I current"] - [wrdata::db $currentQ "Q current"])}]

    # Compare the differential test-mode outputs
    set tm [wrdata::load [file join $dir tm.dat]]
    lassign [wrdata::require $tm frequency real] freqs
    lassign [wrdata::require $tm {bbi_p bbi_n bbq_p bbq_n} complex] bbiP bbiN bbqP bbqN
    wrdata::ascending $tm frequency $freqs
    set outI [wrdata::cabs [wrdata::interp $freqs [wrdata::difference $bbiP $bbiN] $ftm "tm.dat frequency"]]
    set outQ [wrdata::cabs [wrdata::interp $freqs [wrdata::difference $bbqP $bbqN] $ftm "tm.dat frequency"]]
    set tmError [expr {abs([wrdata::db $outI "test-mode BBI"] - [wrdata::db $outQ "test-mode BBQ"])}]

    wrdata::note [format "iq_sum: |ii| %.5g |iq| %.5g A, |BBI| %.5g |BBQ| %.5g V" $currentI $currentQ $outI $outQ]
    return [list gain_err_db [expr {$gmError + $tmError}] gm_err_db $gmError tm_err_db $tmError]
}

proc iq_sum::main {arguments} {
    variable usage
    wrdata::main iq_sum $usage {
        lassign [wrdata::options $arguments {-fgm {6.02e9 number} -ftm {20e6 number}}] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        measure [dict get $options -dir] [dict get $options -fgm] [dict get $options -ftm]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    iq_sum::main $::argv
}
