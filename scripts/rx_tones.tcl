# Channel gain, filter shape and quadrature

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval rx_tones {
    variable usage "tclsh scripts/rx_tones.tcl ?-dir DIR? ?-lo HZ? ?-bw 20|40|80? ?-offsets {F_REF F_DROOP F_REJECT}?"
}

# Gain in dB and phase in degrees of each differential output against the
# RF pin, one entry per offset: {offset {gainI phaseI gainQ phaseQ}}
proc rx_tones::conversion {dir lo offsets} {
    set tones [wrdata::load [file join $dir tones.dat]]
    lassign [wrdata::require $tones {time rf bbi_p bbi_n bbq_p bbq_n} real] \
        time rf bbiP bbiN bbqP bbqN
    set rfFreqs [lmap offset $offsets {expr {$lo + $offset}}]
    set record [wrdata::periodic $tones $time [concat $offsets $rfFreqs] \
        [tcl::mathfunc::max {*}$rfFreqs]]

    # Correlate the pin at each RF tone and the outputs at each offset
    set bbi [wrdata::difference $bbiP $bbiN]
    set bbq [wrdata::difference $bbqP $bbqN]
    set result [dict create]
    foreach offset $offsets rfFreq $rfFreqs {
        set pin [wrdata::cabs [wrdata::phasor $record $rf $rfFreq]]
        lassign [wrdata::phasors $record [list $bbi $bbq] $offset] outI outQ
        set what "[format %g $offset] Hz"
        set gainI [expr {[wrdata::db [wrdata::cabs $outI] "BBI at $what"] - [wrdata::db $pin "RF pin at LO+$what"]}]
        set gainQ [expr {[wrdata::db [wrdata::cabs $outQ] "BBQ at $what"] - [wrdata::db $pin "RF pin at LO+$what"]}]
        dict set result $offset [list $gainI [wrdata::carg $outI] $gainQ [wrdata::carg $outQ]]
        wrdata::note [format "tones: %g Hz  pin %.4g V  gain I %.4f dB  Q %.4f dB" \
            $offset $pin $gainI $gainQ]
    }
    return $result
}

# Test-mode response |BBd/tst| in dB at each offset: {offset {tI tQ}}
proc rx_tones::testmode {dir offsets {name testmode.dat}} {
    set testmode [wrdata::load [file join $dir $name]]
    lassign [wrdata::require $testmode frequency real] freqs
    lassign [wrdata::require $testmode {tst bbi_p bbi_n bbq_p bbq_n} complex] \
        tst bbiP bbiN bbqP bbqN
    wrdata::ascending $testmode frequency $freqs

    # Form the differential responses, then read them at each offset
    set responseI [lmap out [wrdata::difference $bbiP $bbiN] in $tst {wrdata::cdiv $out $in}]
    set responseQ [lmap out [wrdata::difference $bbqP $bbqN] in $tst {wrdata::cdiv $out $in}]
    set result [dict create]
    foreach offset $offsets {
        set what "$name frequency"
        set tI [wrdata::db [wrdata::cabs [wrdata::interp $freqs $responseI $offset $what]] "test-mode BBI"]
        set tQ [wrdata::db [wrdata::cabs [wrdata::interp $freqs $responseQ $offset $what]] "test-mode BBQ"]
        dict set result $offset [list $tI $tQ]
        wrdata::note [format "testmode: %g Hz  I %.4f dB  Q %.4f dB" $offset $tI $tQ]
    }
    return $result
}

proc rx_tones::measure {dir lo offsets} {
    if {[llength $offsets] != 3} {
        wrdata::usage_error "-offsets needs three frequencies (reference, droop, rejection)"
    }
    lassign $offsets fRef fDroop fReject
    set gains [conversion $dir $lo $offsets]
    set tests [testmode $dir $offsets]

    lassign [dict get $gains $fRef] gRefI phaseI gRefQ phaseQ
    lassign [dict get $gains $fDroop] gDroopI - gDroopQ -
    lassign [dict get $gains $fReject] gRejectI - gRejectQ -
    lassign [dict get $tests $fRef] tRefI tRefQ
    lassign [dict get $tests $fDroop] tDroopI tDroopQ
    lassign [dict get $tests $fReject] tRejectI tRejectQ

    # Q leads I by 90 degrees for RF above the LO with the Q LO a quarter period late
    set iqError [expr {abs([wrdata::wrap [expr {$phaseQ - $phaseI - 90.0}]])}]

    set matchDroop [expr {max(abs(($tDroopI - $tRefI) - ($gDroopI - $gRefI)),
                              abs(($tDroopQ - $tRefQ) - ($gDroopQ - $gRefQ)))}]
    set matchReject [expr {max(abs(($tRejectI - $tRefI) - ($gRejectI - $gRefI)),
                               abs(($tRejectQ - $tRefQ) - ($gRejectQ - $gRefQ)))}]
    return [list \
        gain_20m_db [expr {min($gRefI, $gRefQ)}] \
        droop_40m_db [expr {max($gRefI - $gDroopI, $gRefQ - $gDroopQ)}] \
        rej_200m_db [expr {min($gRefI - $gRejectI, $gRefQ - $gRejectQ)}] \
        iq_phase_err_deg $iqError \
        tm_match_40m_db $matchDroop \
        tm_match_200m_db $matchReject \
        gain_20m_i_db $gRefI \
        gain_20m_q_db $gRefQ]
}

# Figure names in baseband mode bw (MHz): the default mode keeps the names of its rows, the
# other modes name the mode and read B/2, B and 5 B
proc rx_tones::mode_names {figures bw} {
    if {$bw == 40} {
        return $figures
    }
    set names {gain_20m_db gain_bw@_db droop_40m_db droop_bw@_db rej_200m_db rej_bw@_db
        iq_phase_err_deg iq_phase_err_bw@_deg tm_match_40m_db tm_match_bw@_b_db
        tm_match_200m_db tm_match_bw@_5b_db gain_20m_i_db gain_bw@_i_db gain_20m_q_db gain_bw@_q_db}
    set result [list]
    foreach {name value} $figures {
        if {![dict exists $names $name]} {
            wrdata::fail "no mode name for figure $name"
        }
        lappend result [string map [list @ $bw] [dict get $names $name]] $value
    }
    return $result
}

proc rx_tones::main {arguments} {
    variable usage
    wrdata::main rx_tones $usage {
        set bw 40
        if {[info exists ::env(SIGNOFF_BW)] && $::env(SIGNOFF_BW) ne ""} {
            set bw $::env(SIGNOFF_BW)
        }
        lassign [wrdata::options $arguments [list -lo {6e9 number} -offsets {{} numbers} -bw [list $bw number]]] \
            options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        set bw [dict get $options -bw]
        if {!([wrdata::is_number $bw] && ($bw == 20 || $bw == 40 || $bw == 80))} {
            wrdata::usage_error "baseband mode '$bw' is not 20, 40 or 80 MHz"
        }
        set bw [expr {int($bw)}]
        set offsets [dict get $options -offsets]
        if {$offsets eq ""} {
            set offsets [list [expr {$bw*0.5e6}] [expr {$bw*1e6}] [expr {$bw*5e6}]]
        }
        mode_names [measure [dict get $options -dir] [dict get $options -lo] $offsets] $bw
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    rx_tones::main $::argv
}
