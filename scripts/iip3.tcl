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

# Read a transient record and return the pin tone amplitudes at LO+offset
# for each RF offset, then the differential I and Q phasors at baseband.
proc iip3::tones {path lo rfOffsets bbFreq extra} {
    set data [wrdata::load $path]
    lassign [wrdata::require $data {time rf bbi_p bbi_n bbq_p bbq_n} real] \
        time rf bbiP bbiN bbqP bbqN
    set rfFreqs [lmap offset $rfOffsets {expr {$lo + $offset}}]
    set record [wrdata::periodic $data $time [concat $rfFreqs $bbFreq $extra] \
        [tcl::mathfunc::max {*}$rfFreqs]]
    set pins [lmap frequency $rfFreqs {wrdata::cabs [wrdata::phasor $record $rf $frequency]}]
    set outputs [wrdata::phasors $record \
        [list [wrdata::difference $bbiP $bbiN] [wrdata::difference $bbqP $bbqN]] $bbFreq]
    return [list $pins [lmap output $outputs {wrdata::cabs $output}]]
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

    # Take the in-band voltage gain from the pin at the IM3 frequency
    lassign [tones [file join $dir ref.dat] $lo [list $fim] $fim {}] pins outputs
    set pinRef [lindex $pins 0]
    set gains [lmap output $outputs {expr {$output/$pinRef}}]

    # Refer the IM3 product to the pin and extrapolate at 3:1
    lassign [tones [file join $dir iip3.dat] $lo [list $f1 $f2] $fim [list $f1 $f2]] pins outputs
    set input [expr {([lindex $pins 0] + [lindex $pins 1])/2.0}]
    set results [list]
    foreach channel {I Q} gain $gains output $outputs {
        if {!($gain > 0.0)} {
            wrdata::fail "ref.dat: no $channel output at [format %g $fim] Hz"
        }
        if {!($output > 0.0)} {
            wrdata::fail "iip3.dat: no $channel IM3 product at [format %g $fim] Hz"
        }
        set im3 [expr {$output/$gain}]
        set intercept [expr {$input*sqrt($input/$im3)}]
        lappend results [dbm $intercept]
        wrdata::note [format "iip3: %s gain %.4f dB, blockers %.4f dBm at the pin, IM3 %.4f dBm at the pin, IIP3 %.3f dBm" \
            $channel [wrdata::db $gain] [dbm $input] [dbm $im3] [lindex $results end]]
    }
    if {$available ne ""} {
        wrdata::note [format "iip3: %.2f dBm available per blocker, %.2f dBm measured at the pin" $available [dbm $input]]
    }
    return [list iip3_dbm [tcl::mathfunc::min {*}$results]]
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
