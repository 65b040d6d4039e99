# Out-of-band IIP3 from two blocker tones

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval iip3 {
    variable usage "tclsh scripts/iip3.tcl ?-dir DIR? ?-lo HZ? ?-offsets {F1 F2}? ?-pin_dbm DBM?"
}

# Amplitude at the pin in volts to dBm into 50 ohm
proc iip3::dbm {amplitude} {
    if {!($amplitude > 0.0)} {
        wrdata::fail "zero amplitude, no dBm value"
    }
    expr {10.0*log10($amplitude*$amplitude/(2.0*50.0)/1e-3)}
}

# Split the complex baseband I + jQ at f into its two senses of rotation.
# Q leads I for RF above the LO (the Q LO is a quarter period late), so the
# upper sideband turns I + jQ backwards and the image turns it forwards.
proc iip3::sidebands {i q} {
    set jq [wrdata::cmul {0.0 1.0} $q]
    list [expr {[wrdata::cabs [wrdata::csub $i $jq]]/2.0}] [expr {[wrdata::cabs [wrdata::cadd $i $jq]]/2.0}]
}

proc iip3::measure {dir lo offsets available} {
    if {[llength $offsets] != 2} {
        wrdata::usage_error "-offsets needs two blocker frequencies"
    }
    lassign $offsets f1 f2
    set fim [expr {2.0*$f1 - $f2}]
    if {!($fim > 0.0)} {
        wrdata::usage_error "2*F1-F2 must be a positive offset"
    }

    # Read the reference at the image and the blockers from one record
    set data [wrdata::load [file join $dir iip3.dat]]
    lassign [wrdata::require $data {time rf bbi_p bbi_n bbq_p bbq_n} real] \
        time rf bbiP bbiN bbqP bbqN
    set rfFreqs [list [expr {$lo - $fim}] [expr {$lo + $f1}] [expr {$lo + $f2}]]
    set record [wrdata::periodic $data $time [concat $rfFreqs $fim] [tcl::mathfunc::max {*}$rfFreqs]]
    lassign [lmap frequency $rfFreqs {wrdata::cabs [wrdata::phasor $record $rf $frequency]}] \
        pinRef pin1 pin2
    lassign [wrdata::phasors $record \
        [list [wrdata::difference $bbiP $bbiN] [wrdata::difference $bbqP $bbqN]] $fim] i q
    lassign [sidebands $i $q] im3Out refOut

    # Check the tones, treating one more than 120 dB under its reference as missing
    set input [expr {($pin1 + $pin2)/2.0}]
    foreach pin [list $pin1 $pin2] frequency [lrange $rfFreqs 1 2] {
        if {!($pin > $pinRef)} {
            wrdata::fail "iip3.dat: the blocker at [format %g $frequency] Hz is not above the reference tone at the pin"
        }
    }
    if {!($pinRef > 1e-6*$input)} {
        wrdata::fail "iip3.dat: no reference tone at the pin at [format %g [lindex $rfFreqs 0]] Hz"
    }
    if {!($refOut > 1e-6*$pinRef)} {
        wrdata::fail "iip3.dat: no image output at [format %g $fim] Hz"
    }
    if {!($im3Out > 1e-6*$refOut)} {
        wrdata::fail "iip3.dat: no IM3 product at [format %g $fim] Hz"
    }

    # Refer the IM3 product to the pin through the image gain, extrapolate at 3:1
    set gain [expr {$refOut/$pinRef}]
    set im3 [expr {$im3Out/$gain}]
    if {!($im3 < $input)} {
        wrdata::fail [format "iip3.dat: IM3 product %.2f dBm at the pin is not below the blockers' %.2f dBm (I and Q swapped?)" \
            [dbm $im3] [dbm $input]]
    }
    set intercept [dbm [expr {$input*sqrt($input/$im3)}]]
    wrdata::note [format "iip3: gain %.4f dB at the image, blockers %.4f dBm at the pin, IM3 %.4f dBm at the pin, IIP3 %.3f dBm" \
        [wrdata::db $gain] [dbm $input] [dbm $im3] $intercept]
    if {$available ne ""} {
        wrdata::note [format "iip3: %.2f dBm available per blocker, %.2f dBm measured at the pin" $available [dbm $input]]
    }
    return [list iip3_dbm $intercept]
}

proc iip3::main {arguments} {
    variable usage
    wrdata::main iip3 $usage {
        lassign [wrdata::options $arguments {-lo {6e9 number} -offsets {{180e6 340e6} numbers} -pin_dbm {{} number}}] \
            options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        measure [dict get $options -dir] [dict get $options -lo] [dict get $options -offsets] \
            [dict get $options -pin_dbm]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    iip3::main $::argv
}
