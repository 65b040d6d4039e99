# Model sweeps: gain against offset, out-of-band IIP3 and desensitisation, noise

source [file join [file dirname [file normalize [info script]]] model_check.tcl]

namespace eval model_runs {
    variable usage "tclsh scripts/model_runs.tcl gain|iip3|noise -corner NAME -params FILE ?-bw MHZ? ?-out DIR?"

    # baseband edge of the runs in MHz (-bw), 40 for the default mode
    variable edge 40

    # offsets of the gain sweep, Hz; a 1 us window holds whole periods of each
    variable offsets {1e6 2e6 5e6 10e6 15e6 20e6 25e6 30e6 35e6 40e6 50e6 60e6 80e6 100e6
        120e6 150e6 160e6 200e6 250e6 300e6}
    variable window 1e-6
    variable settle 500e-9

    # wanted tone about -50 dBm at the pin, blockers swept in dBm at the pin
    variable wanted 1e-3
    variable two_tone_dbm -25.0
    variable blocker_dbm {-40 -30 -25 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10}
}

# Pin amplitude in volts for a power in dBm into 50 ohm, and back
proc model_runs::volts {dbm} {
    expr {sqrt(2.0*50.0*1e-3*pow(10.0, $dbm/10.0))}
}

proc model_runs::dbm {volts} {
    if {!($volts > 0.0)} {
        wrdata::fail "zero amplitude, no dBm value"
    }
    expr {10.0*log10($volts*$volts/(2.0*50.0)/1e-3)}
}

# Name of a corner's files, with the mode added outside the default mode
proc model_runs::tag {corner} {
    variable edge
    expr {$edge == 40 ? $corner : "${corner}_bw$edge"}
}

# One model run in the mode of the sweep
proc model_runs::simulate {binary dir name options} {
    variable edge
    model_check::simulate $binary $dir $name [dict merge $options [dict create bw $edge]]
}

# Amplitudes of the input column and of bbi and bbq at each frequency: {in outI outQ} per frequency
proc model_runs::amplitudes {path input freqs} {
    set data [wrdata::load $path]
    lassign [wrdata::require $data [list time $input bbi bbq] real] time in bbi bbq
    set record [wrdata::periodic $data $time $freqs [tcl::mathfunc::max {*}$freqs]]
    lmap frequency $freqs {
        lmap phasor [wrdata::phasors $record [list $in $bbi $bbq] $frequency] {wrdata::cabs $phasor}
    }
}

# Conversion gain against offset, worse of I and Q
proc model_runs::gain {binary dir corner out} {
    variable offsets
    variable window
    variable settle
    variable wanted
    variable edge
    set path [file join $out gain_[tag $corner].dat]
    set mode [expr {$edge == 40 ? "" : ", BW$edge mode"}]
    set channel [open $path w]
    puts $channel "# offset_hz gain_db: model conversion gain, worse of I and Q, corner $corner$mode, written by scripts/model_runs.tcl"
    foreach offset $offsets {
        set record [simulate $binary $dir gain \
            [dict create mode rf f1 $offset a1 $wanted settle $settle window $window]]
        lassign [model_check::model_gain $record rf_re $offset] gainI gainQ
        puts $channel [format "%.6g %.4f" $offset [expr {min($gainI, $gainQ)}]]
        wrdata::note [format "gain %s: %g Hz %.3f dB" [tag $corner] $offset [expr {min($gainI, $gainQ)}]]
    }
    close $channel
    wrdata::note "wrote $path"

    # reference at B/2
    set half [expr {$edge*0.5e6}]
    set reference [lindex [model_check::model_gain [simulate $binary $dir gain \
        [dict create mode rf f1 $half a1 $wanted settle $settle window $window]] rf_re $half] 0]
    set name [expr {$edge == 40 ? "gain_20m_db" : [format "gain_bw%d_%gm_db" $edge [expr {$half/1e6}]]}]
    list $name $reference
}

# Two tones at f1 and f2 whose third-order product lands at 2 f1 - f2; IIP3 at the pin, worse of I and Q
proc model_runs::intercept {binary dir f1 f2} {
    variable window
    variable settle
    variable wanted
    variable two_tone_dbm
    set fim [expr {2.0*$f1 - $f2}]
    lassign [lindex [amplitudes [simulate $binary $dir iip3_ref \
        [dict create mode rf f1 $fim a1 $wanted settle $settle window $window]] rf_re [list $fim]] 0] pin outI outQ
    set gains [list [expr {$outI/$pin}] [expr {$outQ/$pin}]]
    set amplitude [volts $two_tone_dbm]
    lassign [amplitudes [simulate $binary $dir iip3 \
        [dict create mode rf f1 $f1 a1 $amplitude f2 $f2 a2 $amplitude settle $settle window $window]] \
        rf_re [list $f1 $f2 $fim]] tone1 tone2 product
    set input [expr {([lindex $tone1 0] + [lindex $tone2 0])/2.0}]
    set results [list]
    foreach gain $gains output [lrange $product 1 2] {
        set im3 [expr {$output/$gain}]
        if {!($im3 > 0.0)} {
            wrdata::fail "no third-order product at [format %g $fim] Hz"
        }
        lappend results [dbm [expr {$input*sqrt($input/$im3)}]]
    }
    tcl::mathfunc::min {*}$results
}

# Blocker level at the pin that takes 1 dB off a wanted tone at 20 MHz, worse of I and Q
proc model_runs::desensitisation {binary dir blocker} {
    variable window
    variable settle
    variable wanted
    variable blocker_dbm
    set pairsI [list]
    set pairsQ [list]
    foreach level $blocker_dbm {
        lassign [amplitudes [simulate $binary $dir desense \
            [dict create mode rf f1 20e6 a1 $wanted f2 $blocker a2 [volts $level] settle $settle window $window]] \
            rf_re {20e6}] wantedTone
        lassign $wantedTone pin outI outQ
        lappend pairsI [list [volts $level] [expr {$outI/$pin}]]
        lappend pairsQ [list [volts $level] [expr {$outQ/$pin}]]
    }
    set what "desensitisation by a blocker at [format %g $blocker] Hz"
    dbm [expr {min([model_check::one_db_point $pairsI $what], [model_check::one_db_point $pairsQ $what])}]
}

proc model_runs::iip3 {binary dir corner out} {
    set result [list \
        iip3_160m_dbm [intercept $binary $dir 160e6 300e6] \
        iip3_200m_dbm [intercept $binary $dir 200e6 380e6] \
        desense_160m_dbm [desensitisation $binary $dir 160e6] \
        desense_200m_dbm [desensitisation $binary $dir 200e6]]
    write_figures [file join $out iip3_[tag $corner].txt] [tag $corner] $result \
        "model out-of-band IIP3 (tones at 160 and 300 MHz, 200 and 380 MHz) and 1 dB desensitisation by one blocker, dBm at the pin"
    return $result
}

# Output noise density around 10 MHz with no input, referred to the pin by the gain at 10 MHz
proc model_runs::noise {binary dir corner out} {
    variable settle
    variable wanted
    set window 5e-6
    set pi [expr {acos(-1.0)}]
    set gain [lindex [model_check::model_gain [simulate $binary $dir noise_gain \
        [dict create mode rf f1 10e6 a1 $wanted settle $settle window 1e-6]] rf_re 10e6] 0]
    set path [simulate $binary $dir noise [dict create mode rf f1 10e6 a1 0.0 settle $settle window $window]]
    set data [wrdata::load $path]
    lassign [wrdata::require $data {time bbi bbq} real] time bbi bbq

    # average periodogram over 5 to 15 MHz; |P|^2 T/2 is the one-sided density of a bin
    set bins [lmap k [support_range 25 75] {expr {$k/$window}}]
    set record [wrdata::periodic $data $time $bins [lindex $bins end]]
    set sum 0.0
    foreach frequency $bins {
        foreach phasor [wrdata::phasors $record [list $bbi $bbq] $frequency] {
            set sum [expr {$sum + pow([wrdata::cabs $phasor], 2)*$window/2.0}]
        }
    }
    set density [expr {sqrt($sum/(2.0*[llength $bins]))}]
    set result [list vn_out_10m_nv [expr {$density*1e9}] vn_in_10m_nv [expr {$density/pow(10.0, $gain/20.0)*1e9}]]
    write_figures [file join $out noise_[tag $corner].txt] [tag $corner] $result \
        "model noise at 10 MHz, output nV/rtHz and referred to the pin; an estimate, the model's density comes from .noise"
    return $result
}

proc model_runs::support_range {first last} {
    set result [list]
    for {set k $first} {$k <= $last} {incr k} {
        lappend result $k
    }
    return $result
}

proc model_runs::write_figures {path corner figures title} {
    set channel [open $path w]
    puts $channel "# $title, corner $corner, written by scripts/model_runs.tcl"
    foreach {name value} $figures {
        puts $channel [wrdata::figure $name $value]
    }
    close $channel
    wrdata::note "wrote $path"
}

proc model_runs::main {arguments} {
    variable usage
    wrdata::main model_runs $usage {
        lassign [wrdata::options $arguments {-corner {"" name} -params {"" text} -bw {40 number} -out {build/model text}}] \
            options positional
        if {[llength $positional] != 1 || [lindex $positional 0] ni {gain iip3 noise}} {
            wrdata::usage_error "name one run: gain, iip3 or noise"
        }
        set corner [dict get $options -corner]
        if {$corner eq ""} {
            wrdata::usage_error "-corner is needed"
        }
        set model_runs::edge [model_check::mode_edge [dict get $options -bw]]
        set params [model_check::read_params [dict get $options -params] $model_runs::edge]
        set out [file normalize [dict get $options -out]]
        set dir [file join $out [model_runs::tag $corner]]
        file mkdir $dir
        set values [list]
        foreach name [model_check::parameter_names $model_runs::edge] {
            lappend values $name [dict get $params $name]
        }
        set binary [model_check::build $dir $values]
        model_runs::[lindex $positional 0] $binary $dir $corner $out
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    model_runs::main $::argv
}
