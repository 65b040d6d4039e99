# Model parameters from block runs, model against transistors

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] rx_tones.tcl]

namespace eval model_check {
    variable usage "tclsh scripts/model_check.tcl ?-dir DIR? ?-settle SECONDS?"
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    # EMF amplitudes of the compression run, volts peak
    variable amplitudes {2m 0.1 0.2 0.3 0.45 0.7}

    # order of the parameters in model.params and in the printout
    variable parameters {GM_S FG_HZ MIX_GAIN V1DB_V ZT_OHM F0_HZ Q FZ1_HZ FZ2_HZ TEST_ZT_OHM TEST_F0_HZ TEST_Q RT_OHM VN_V_RTHZ}

    # TIA parameters, which the model holds once per baseband mode
    variable tia_parameters {ZT_OHM F0_HZ Q FZ1_HZ FZ2_HZ TEST_ZT_OHM TEST_F0_HZ TEST_Q}

    # baseband edge B in MHz of each mode and the prefix of its TIA parameters
    variable modes {20 BW20_ 40 {} 80 BW80_}

    # RF offsets of the front-end fit; the transconductors do not change with the mode
    variable front_offsets {20e6 40e6 200e6}
}

# Baseband mode

# Baseband edge in MHz from a value such as signoff's 20.0; anything but 20, 40 or 80 fails
proc model_check::mode_edge {text} {
    variable modes
    if {[wrdata::is_number $text]} {
        foreach edge [dict keys $modes] {
            if {$text == $edge} {
                return $edge
            }
        }
    }
    wrdata::fail "baseband mode '$text' is none of [join [dict keys $modes] {, }] MHz"
}

# Mode of the run: SIGNOFF_BW when signoff sets it (--at bw=N), else the default mode
proc model_check::run_edge {} {
    if {[info exists ::env(SIGNOFF_BW)]} {
        return [mode_edge $::env(SIGNOFF_BW)]
    }
    return 40
}

# Names of the model parameters in one mode, in the order of parameters
proc model_check::parameter_names {edge} {
    variable parameters
    variable tia_parameters
    variable modes
    set prefix [dict get $modes [mode_edge $edge]]
    lmap name $parameters {expr {$name in $tia_parameters ? "$prefix$name" : $name}}
}

# Frequencies, windows and figure names of a mode, scaled from the baseband edge B. The mixer
# run leaves 3 B out, because the second-order products of its tones fall on the same B/2 grid
# and 3 B would collect the most of them (1.5 B + 1.5 B, 2 B + B). The test-path lowpass is
# fitted up to 1.5 B only, since the OTA adds poles above it. The switch gate coupling does
# not scale with B, so no mode settles for less than 30 ns.
proc model_check::plan {edge} {
    set edge [mode_edge $edge]
    set b [expr {$edge*1e6}]
    set offsets [list [expr {0.5*$b}] $b [expr {5.0*$b}]]
    if {$edge == 40} {
        set figures {gain_err_db gain_err_40m_db gain_err_200m_db}
    } else {
        set tag bw$edge
        set figures [list gain_err_db gain_err_${tag}_b_db gain_err_${tag}_5b_db]
    }
    dict create edge $edge offsets $offsets \
        names [lmap offset $offsets {format %gm [expr {$offset/1e6}]}] \
        figures $figures \
        injected [list [expr {0.5*$b}] $b [expr {1.5*$b}] [expr {5.0*$b}]] \
        passband [list [expr {0.5*$b}] [expr {1.5*$b}]] \
        mixer_offset [expr {2.0*$b}] \
        fit_band [list [expr {$b/40.0}] [expr {1.5*$b}]] \
        window [expr {2.0/$b}] \
        settle [expr {30e-9*max(1.0, 40.0/$edge)}]
}

# Deck tokens of a mode: the mode parameter, the mixer's tones and its run time
proc model_check::mode_tokens {plan} {
    set tokens [list @BW@ [dict get $plan edge] @MIXOFFSET@ [number [dict get $plan mixer_offset]] \
        @MIXSTOP@ [number [expr {[dict get $plan settle] + [dict get $plan window]}]] \
        @MIXSETTLE@ [number [dict get $plan settle]]]
    foreach frequency [dict get $plan injected] index {1 2 3 4} {
        lappend tokens @INJECT$index@ [number $frequency]
    }
    foreach frequency [dict get $plan offsets] index {1 2 3} {
        lappend tokens @TONE$index@ [number $frequency]
    }
    return $tokens
}

# A number as a deck reads it, without an exponent's plus sign
proc model_check::number {value} {
    string map {e+ e} [format %.10g $value]
}

# Decks

# Write a deck from its template in bench/, with the run's header and netlist
proc model_check::fill {dir name tokens} {
    variable root
    set template [file join $root bench $name.sp]
    if {![file exists $template]} {
        wrdata::fail "missing deck template $template"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map [concat [list @ROOT@ $root] $tokens] $text]
    if {[regexp {@[A-Z][A-Z0-9]*@} $text token]} {
        wrdata::fail "$name.sp: token $token left unfilled"
    }
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Osdi models and one thread for every ngspice run in the folder
proc model_check::spiceinit {dir} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set models [lsort [glob -nocomplain -directory $kit *.osdi]]
    if {[llength $models] == 0} {
        wrdata::fail "no osdi models in $kit"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach model $models {
        puts $channel "osdi '$model'"
    }
    close $channel
}

# First line of an ngspice log that reports an error or an aborted analysis. A singular-matrix
# warning on the first operating-point attempt is followed by gmin stepping, and a failed source
# stepping by a transient operating point, so neither counts once the analysis goes on.
proc model_check::log_error {text} {
    foreach pattern {{(?i)^\s*error\M[^\n]*} {(?i)[^\n]*timestep too small[^\n]*}
            {(?i)[^\n]*simulation\(s\) aborted[^\n]*} {(?i)[^\n]*transient op failed[^\n]*}} {
        if {[regexp -line $pattern $text line]} {
            return [string trim $line]
        }
    }
    if {[regexp -line {(?i)[^\n]*source stepping failed[^\n]*} $text line]
            && ![regexp {(?i)transient op finished successfully} $text]} {
        return [string trim $line]
    }
    return ""
}

# Start one deck in batch mode, its log beside it
proc model_check::spice_start {deck} {
    set log [file rootname $deck].log
    wrdata::note "ngspice [file tail $deck]"
    # The decks run at a lower priority than the channel transients that the sign-off runs beside
    # them, because those are single runs of the same length and would otherwise end last.
    if {[catch {open [list |nice -n 5 ngspice -b [file tail $deck] >& $log] w} channel]} {
        wrdata::fail "ngspice could not run [file tail $deck]: $channel"
    }
    return $channel
}

# Wait for a started deck and reject a run that reported an error
proc model_check::spice_finish {deck channel} {
    set log [file rootname $deck].log
    set status [catch {close $channel} message]
    if {![file exists $log]} {
        wrdata::fail "ngspice left no log for [file tail $deck]: $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set line [log_error $text]
    if {$line ne ""} {
        wrdata::fail "[file tail $deck]: $line (see [file tail $log])"
    }
    if {$status} {
        wrdata::fail "ngspice exited with an error on [file tail $deck] (see [file tail $log])"
    }
}

proc model_check::spice {dir deck} {
    spice_finish $deck [spice_start $deck]
}

# Wait for every started deck, then report the first failure, so that no run is left behind
proc model_check::finish_all {started} {
    set failures [list]
    foreach {deck channel} $started {
        if {[catch {spice_finish $deck $channel} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures] > 0} {
        wrdata::fail [lindex $failures 0]
    }
}

# Front end

# Tap current per pin volt at frequency, I and Q
proc model_check::transconductance {path frequency} {
    set data [wrdata::load $path]
    lassign [wrdata::require $data frequency real] freqs
    wrdata::ascending $data frequency $freqs
    lassign [wrdata::require $data {rf ii iq} complex] rf ii iq
    set pin [wrdata::interp $freqs $rf $frequency [dict get $data label]]
    set gmI [expr {[wrdata::cabs [wrdata::interp $freqs $ii $frequency [dict get $data label]]]/[wrdata::cabs $pin]}]
    set gmQ [expr {[wrdata::cabs [wrdata::interp $freqs $iq $frequency [dict get $data label]]]/[wrdata::cabs $pin]}]
    if {!($gmI > 0.0) || !($gmQ > 0.0)} {
        wrdata::fail "[dict get $data label]: no tap current"
    }
    dict create i $gmI q $gmQ pin [wrdata::cabs $pin]
}

# Phasors of a column at each frequency, with the column's linear drift over the record taken
# out first. The record must hold whole periods of every frequency and the column no other
# tone of note. A TIA still settling after the operating point drifts by tens of millivolts over
# the window, and a drift leaks into every bin as 1/f. The drift is fitted jointly with the tones:
# with r the centred ramp, b = (<r,y> - n/2 sum P(y).P(r))/(<r,r> - n/2 sum |P(r)|^2).
proc model_check::steady_phasors {record column freqs} {
    set n [dict get $record n]
    set ramp [list]
    for {set k 0} {$k < $n} {incr k} {
        lappend ramp [expr {($k - 0.5*($n - 1))/$n}]
    }
    set values [lrange $column 0 [expr {$n - 1}]]
    set numerator [dot $ramp $values]
    set denominator [dot $ramp $ramp]
    set pairs [list]
    foreach frequency $freqs {
        lassign [wrdata::phasors $record [list $values $ramp] $frequency] p r
        set numerator [expr {$numerator - 0.5*$n*([lindex $p 0]*[lindex $r 0] + [lindex $p 1]*[lindex $r 1])}]
        set denominator [expr {$denominator - 0.5*$n*([lindex $r 0]*[lindex $r 0] + [lindex $r 1]*[lindex $r 1])}]
        lappend pairs $p $r
    }
    set drift [expr {$numerator/$denominator}]
    lmap {p r} $pairs {wrdata::csub $p [wrdata::cscale $r $drift]}
}

# Corner of a first-order lowpass of the envelope, |1/(1 + j offset/fg)|, that takes the tap
# current per pin volt from its value at the lowest offset to its value at the highest, I and Q
# averaged. The transconductors fall with the RF frequency above the LO.
proc model_check::front_pole {path lo offsets} {
    set low [tcl::mathfunc::min {*}$offsets]
    set high [tcl::mathfunc::max {*}$offsets]
    set near [transconductance $path [expr {$lo + $low}]]
    set far [transconductance $path [expr {$lo + $high}]]
    set ratio [expr {([dict get $far i] + [dict get $far q])/([dict get $near i] + [dict get $near q])}]
    set rise [expr {1.0/($ratio*$ratio)}]
    set numerator [expr {$high*$high - $rise*$low*$low}]
    if {!($ratio < 1.0) || !($numerator > 0.0)} {
        wrdata::fail [format "%s: tap current at +%g Hz is %.4f of its value at +%g Hz, no lowpass" \
            [file tail $path] $high $ratio $low]
    }
    expr {sqrt($numerator/($rise - 1.0))}
}

# Mixer run: the I mixer's Norton current per pin volt at offset, and the Q TIA's
# transimpedance vod/(i_p - i_n) at each injected frequency with the Q mixer as its source
proc model_check::mixer {path lo offset injected} {
    set data [wrdata::load $path]
    set label [dict get $data label]
    lassign [wrdata::require $data {time rf ibi iinj vodq} real] time rf ibi iinj vodq
    set rfFreq [expr {$lo + $offset}]
    set record [wrdata::periodic $data $time [concat [list $offset $rfFreq $lo] $injected] $rfFreq]
    set pin [wrdata::cabs [wrdata::phasor $record $rf $rfFreq]]
    if {!($pin > 0.0)} {
        wrdata::fail "$label: no tone at the pin"
    }
    set gc [expr {[wrdata::cabs [lindex [steady_phasors $record $ibi [list $offset]] 0]]/$pin}]

    # The Q output also carries the offset tone through the Q mixer
    set outputs [steady_phasors $record $vodq [concat $injected [list $offset]]]
    set response [list]
    foreach frequency $injected out [lrange $outputs 0 end-1] {
        set in [wrdata::phasor $record $iinj $frequency]
        if {!([wrdata::cabs $in] > 0.0)} {
            wrdata::fail "$label: no injected current at [format %g $frequency] Hz"
        }
        # the floating source drives i into the P input and out of the N input, so i_p - i_n = 2i
        lappend response [wrdata::cdiv $out [wrdata::cscale $in 2.0]]
    }
    dict create gc $gc response $response
}

# Level at which a gain has fallen by 1 dB from its value at the first level,
# from {level gain} pairs of ascending level
proc model_check::one_db_point {pairs what} {
    if {[llength $pairs] < 3} {
        wrdata::fail "$what: [llength $pairs] levels, at least 3 needed"
    }
    set previousLevel 0.0
    foreach pair $pairs {
        lassign $pair level gain
        if {!($level > 0.0) || !($gain > 0.0)} {
            wrdata::fail "$what: no signal at [format %g $level] V"
        }
        if {$level <= $previousLevel} {
            wrdata::fail "$what: levels not ascending"
        }
        set previousLevel $level
    }
    set previousLevel ""
    foreach pair $pairs {
        lassign $pair level gain
        if {$previousLevel eq ""} {
            set small $gain
            set previousLevel $level
            set previousDrop 0.0
            continue
        }
        set drop [expr {-20.0*log10($gain/$small)}]
        if {$drop >= 1.0} {
            # the drop in dB grows nearly as the square of the level
            set fraction [expr {(1.0 - $previousDrop)/($drop - $previousDrop)}]
            return [expr {sqrt($previousLevel*$previousLevel + $fraction*($level*$level - $previousLevel*$previousLevel))}]
        }
        set previousLevel $level
        set previousDrop $drop
    }
    wrdata::fail [format "%s: gain fell by %.3f dB at most, never 1 dB, up to %.4g V" \
        $what $previousDrop $previousLevel]
}

# Input 1 dB compression amplitude at the pin from {pin current} pairs of
# ascending amplitude; the first pair stands for small signal
proc model_check::compression {pairs} {
    one_db_point [lmap pair $pairs {
        lassign $pair pin current
        list $pin [expr {$pin > 0.0 ? $current/$pin : 0.0}]
    }] compression
}

# Pin and tap current amplitudes of one compression record, worse of I and Q
proc model_check::compression_point {path frequency} {
    set data [wrdata::load $path]
    lassign [wrdata::require $data {time rf ii iq} real] time rf ii iq
    set record [wrdata::periodic $data $time [list $frequency] $frequency]
    lassign [wrdata::phasors $record [list $rf $ii $iq] $frequency] pin currentI currentQ
    list [wrdata::cabs $pin] [wrdata::cabs $currentI] [wrdata::cabs $currentQ]
}

# TIA

# Least-squares fit of the inverse response 1/H = c0 + c1 s' + ... + cN s'^N over a band, with
# s' = s/w_ref and w_ref the band's upper edge, so that the normal equations stay well scaled.
# The rows are H (c0 + c1 s' + ...) = 1, so each point counts by its relative error. Returns
# {w_ref c0 c1 ... cN}.
proc model_check::inverse_fit {freqs response band order minimum} {
    variable pi
    lassign $band low high
    set size [expr {$order + 1}]
    set reference [expr {2.0*$pi*$high}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set count 0
    foreach f $freqs h $response {
        if {$f < $low || $f > $high} {
            continue
        }
        set x [expr {double($f)/$high}]

        # rows split into real and imaginary parts; j^n cycles through 1, j, -1, -j
        set rowRe [list]
        set rowIm [list]
        for {set n 0} {$n < $size} {incr n} {
            lassign [wrdata::cmul $h [lindex {{1.0 0.0} {0.0 1.0} {-1.0 0.0} {0.0 -1.0}} [expr {$n % 4}]]] a b
            set power [expr {pow($x, $n)}]
            lappend rowRe [expr {$a*$power}]
            lappend rowIm [expr {$b*$power}]
        }
        foreach row [list $rowRe $rowIm] y {1.0 0.0} {
            for {set i 0} {$i < $size} {incr i} {
                for {set j 0} {$j < $size} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i]*[lindex $row $j]}]
                }
                lset right $i [expr {[lindex $right $i] + [lindex $row $i]*$y}]
            }
        }
        incr count
    }
    if {$count < $minimum} {
        wrdata::fail "lowpass fit: $count points between [format %g $low] and [format %g $high] Hz, at least $minimum needed"
    }
    concat [list $reference] [solve $normal $right]
}

# Solve a small linear system by Gaussian elimination with partial pivoting
proc model_check::solve {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {!(abs([lindex $matrix $pivot $column]) > 1e-13*$scale)} {
            wrdata::fail "lowpass fit: singular normal equations"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column]/[lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor*[lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor*[lindex $right $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k]*[lindex $solution $k]}]
        }
        lset solution $row [expr {$sum/[lindex $matrix $row $row]}]
    }
    return $solution
}

# Reject a fit that misses any point of the band by more than 1 dB
proc model_check::check_fit {freqs response band fitted} {
    lassign $band low high
    foreach f $freqs h $response gain $fitted {
        if {$f < $low || $f > $high} {
            continue
        }
        set miss [expr {abs(20.0*log10($gain/[wrdata::cabs $h]))}]
        if {$miss > 1.0} {
            wrdata::fail [format "lowpass fit: misses the response by %.2f dB at %g Hz" $miss $f]
        }
    }
}

# Fit K/(1 + s/(Q w0) + (s/w0)^2) to a complex response over a band
proc model_check::lowpass {freqs response band {minimum 5}} {
    variable pi
    lassign [inverse_fit $freqs $response $band 2 $minimum] reference c0 c1 c2
    if {!($c0*$c2 > 0.0) || !($c0*$c1 > 0.0)} {
        wrdata::fail "lowpass fit: no stable second-order lowpass (coefficients [format {%g %g %g} $c0 $c1 $c2])"
    }
    set w0 [expr {$reference*sqrt($c0/$c2)}]
    set k [expr {1.0/$c0}]
    set f0 [expr {$w0/(2.0*$pi)}]
    set q [expr {sqrt($c0*$c2)/abs($c1)}]
    check_fit $freqs $response $band [lmap f $freqs {lowpass_gain $f $k $f0 $q}]
    list $k $f0 $q
}

# Fit K (1 + s/wz1)(1 + s/wz2)/(1 + s/(Q w0) + (s/w0)^2) to a complex response at a few points.
# Above the passband the OTA's loop gain runs out and the response falls more slowly than a
# second-order lowpass, with little change of phase, which a pair of real zeros describes. The
# fit starts from the second-order lowpass of the passband with one zero in each half plane,
# then minimises the complex log error of every point (Levenberg-Marquardt, a fixed number of
# rounds). A negative zero frequency is a zero in the right half plane. fz1 is the zero with
# the larger 1/fz, so a left-half-plane zero comes before a right-half-plane one.
proc model_check::shaped_lowpass {freqs response passband {minimum 3}} {
    if {[llength $freqs] < 4} {
        wrdata::fail "lowpass fit: [llength $freqs] points, at least 4 needed for the zeros"
    }
    set high [tcl::mathfunc::max {*}$freqs]
    lassign [lowpass $freqs $response $passband $minimum] k f0 q

    # parameters: ln|K|, ln f0, ln Q, high/fz1, high/fz2
    set sign [expr {$k < 0.0 ? -1.0 : 1.0}]
    set theta [list [expr {log(abs($k))}] [expr {log($f0)}] [expr {log($q)}] 0.5 -0.5]
    set residual [shape_residual $freqs $response $sign $high $theta]
    set cost [dot $residual $residual]
    set damping 1e-3
    for {set round 0} {$round < 100} {incr round} {
        # Jacobian by forward differences
        set columns [list]
        foreach index {0 1 2 3 4} {
            set moved [lreplace $theta $index $index [expr {[lindex $theta $index] + 1e-6}]]
            lappend columns [lmap a [shape_residual $freqs $response $sign $high $moved] b $residual {
                expr {($a - $b)/1e-6}
            }]
        }
        set normal [lmap u $columns {lmap v $columns {dot $u $v}}]
        set gradient [lmap u $columns {expr {-[dot $u $residual]}}]

        # Raise the damping until a step lowers the error
        set improved 0
        for {set attempt 0} {$attempt < 12} {incr attempt} {
            set damped $normal
            foreach index {0 1 2 3 4} {
                lset damped $index $index [expr {[lindex $normal $index $index]*(1.0 + $damping) + 1e-12}]
            }
            set trial [lmap t $theta d [solve $damped $gradient] {expr {$t + $d}}]
            set trialResidual [shape_residual $freqs $response $sign $high $trial]
            set trialCost [dot $trialResidual $trialResidual]
            if {$trialCost < $cost} {
                set theta $trial
                set residual $trialResidual
                set cost $trialCost
                set damping [expr {max($damping/10.0, 1e-9)}]
                set improved 1
                break
            }
            set damping [expr {$damping*10.0}]
        }
        if {!$improved} {
            break
        }
    }
    lassign $theta lnK lnF0 lnQ zeta1 zeta2
    if {$zeta1 == 0.0 || $zeta2 == 0.0} {
        wrdata::fail "lowpass fit: a zero at infinity"
    }
    set k [expr {$sign*exp($lnK)}]
    set f0 [expr {exp($lnF0)}]
    set q [expr {exp($lnQ)}]
    lassign [lsort -real -decreasing [list $zeta1 $zeta2]] zeta1 zeta2
    set fz1 [expr {$high/$zeta1}]
    set fz2 [expr {$high/$zeta2}]
    check_fit $freqs $response [list [tcl::mathfunc::min {*}$freqs] $high] \
        [lmap f $freqs {shaped_gain $f $k $f0 $q $fz1 $fz2}]
    list $k $f0 $q $fz1 $fz2
}

# Real and imaginary parts of ln(H_fit/H) at every point, for shaped_lowpass's parameters
proc model_check::shape_residual {freqs response sign high theta} {
    lassign $theta lnK lnF0 lnQ zeta1 zeta2
    set f0 [expr {exp($lnF0)}]
    set q [expr {exp($lnQ)}]
    set k [expr {$sign*exp($lnK)}]
    set result [list]
    foreach f $freqs h $response {
        set x [expr {double($f)/$f0}]
        set y [expr {double($f)/$high}]
        set zeros [wrdata::cmul [list 1.0 [expr {$zeta1*$y}]] [list 1.0 [expr {$zeta2*$y}]]]
        set fit [wrdata::cdiv [wrdata::cscale $zeros $k] [list [expr {1.0 - $x*$x}] [expr {$x/$q}]]]
        set ratio [wrdata::cdiv $fit $h]
        lappend result [expr {log([wrdata::cabs $ratio])}] [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]
    }
    return $result
}

# Scalar product of two lists
proc model_check::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x*$y}]
    }
    return $sum
}

# |K (1 + s/wz1)(1 + s/wz2)/(1 + s/(Q w0) + (s/w0)^2)| at f
proc model_check::shaped_gain {f k f0 q fz1 fz2} {
    expr {[lowpass_gain $f $k $f0 $q]*hypot(1.0, double($f)/$fz1)*hypot(1.0, double($f)/$fz2)}
}

# |K/(1 + s/(Q w0) + (s/w0)^2)| at f
proc model_check::lowpass_gain {f k f0 q} {
    set x [expr {double($f)/$f0}]
    expr {abs($k)/hypot(1.0 - $x*$x, $x/$q)}
}

# TIA input and output levels of the test-path run, I then Q, each P and N; a collapsed
# operating point fails
proc model_check::levels {path} {
    if {![file exists $path]} {
        wrdata::fail "missing file $path"
    }
    set channel [open $path r]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $values] != 8} {
        wrdata::fail "[file tail $path]: [llength $values] values, 8 expected"
    }
    foreach value $values node {"I input P" "I input N" "I output P" "I output N"
            "Q input P" "Q input N" "Q output P" "Q output N"} index {0 1 2 3 4 5 6 7} {
        lassign [expr {$index % 4 < 2 ? {0.15 0.35} : {0.35 0.75}}] low high
        if {![wrdata::is_number $value] || $value < $low || $value > $high} {
            wrdata::fail "[file tail $path]: $node at '$value' V lies outside $low to $high V"
        }
    }
}

# One TIA through the test path: fitted gain, f0 and Q of vod/tst, the test-path
# resistance from the tester EMF to the TIA input at the first point, and the
# passband transimpedance that follows from both
proc model_check::tia {path band} {
    set data [wrdata::load $path]
    set label [dict get $data label]
    lassign [wrdata::require $data frequency real] freqs
    wrdata::ascending $data frequency $freqs
    lassign [wrdata::require $data {tst vid idiff vod} complex] tst vid idiff vod
    set response [lmap out $vod in $tst {wrdata::cdiv $out $in}]
    lassign [lowpass $freqs $response $band] k f0 q
    set rt [lindex [wrdata::cdiv [wrdata::csub [lindex $tst 0] [lindex $vid 0]] [lindex $idiff 0]] 0]
    if {!($rt > 0.0)} {
        wrdata::fail "$label: test-path resistance [format %g $rt] ohm is not positive"
    }
    wrdata::note [format "%s: K %.4f, f0 %.3f MHz, Q %.4f, R_T %.1f ohm" $label $k [expr {$f0/1e6}] $q $rt]
    dict create k [expr {abs($k)}] f0 $f0 q $q rt $rt zt [expr {abs($k)*$rt}]
}

# Noise

# The one value of a single-point .noise record
proc model_check::spot {path column} {
    set data [wrdata::load $path]
    lassign [wrdata::require $data [list $column] real] values
    if {[llength $values] != 1 || !([lindex $values 0] > 0.0)} {
        wrdata::fail "[dict get $data label]: one positive $column value expected"
    }
    lindex $values 0
}

# Input-referred density of each envelope component at the pin. The tap noise
# current around the LO folds from both sidebands, the TIA noise is referred
# back through the conversion and the TIA at 10 MHz.
proc model_check::input_noise {tapNoise gm tiaNoise conversion transimpedance} {
    expr {sqrt(2.0*pow($tapNoise/$gm, 2) + pow($tiaNoise/($conversion*$transimpedance), 2))}
}

# Model

# Full path of a program on PATH, looked up anew each time
proc model_check::program {name} {
    foreach directory [split $::env(PATH) :] {
        set path [file join $directory $name]
        if {$directory ne "" && [file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    return ""
}

# Build the model testbench with the given parameters into dir
proc model_check::build {dir parameters} {
    variable root
    if {[program verilator] eq ""} {
        wrdata::fail "verilator is not on PATH"
    }
    # Write exponents without their plus sign, which would end Verilator's +define+ argument
    set defines [join [lmap {name value} $parameters {
        format ".%s(%s)" $name [string map {e+ e} [format %.10g $value]]
    }] ,]
    set objects [file join $dir model_obj]
    file delete -force $objects
    wrdata::note "verilator: building the model in $objects"
    if {[catch {exec verilator --binary --timing -Wall -j 1 -Mdir $objects --top-module midband_rx_tb \
            +define+MODEL_PARAMS=$defines \
            [file join $root model midband_rx.sv] [file join $root model midband_rx_tb.sv] \
            > [file join $dir verilator.log] 2>@1} message]} {
        wrdata::fail "verilator build failed (see [file join $dir verilator.log])"
    }
    set binary [file join $objects Vmidband_rx_tb]
    if {![file executable $binary]} {
        wrdata::fail "verilator wrote no $binary"
    }
    return $binary
}

# Run the model testbench once; options are plusargs without the plus
proc model_check::simulate {binary dir name options} {
    set out [file join $dir $name.dat]
    file delete -force $out
    set arguments [list +out=$out]
    dict for {key value} $options {
        lappend arguments +$key=$value
    }
    if {[catch {exec $binary {*}$arguments > [file join $dir $name.log] 2>@1} message]} {
        wrdata::fail "model run $name failed (see [file join $dir $name.log])"
    }
    return $out
}

# Gain in dB of bbi and bbq against the input column at frequency
proc model_check::model_gain {path input frequency} {
    set data [wrdata::load $path]
    lassign [wrdata::require $data [list time $input bbi bbq] real] time in bbi bbq
    set record [wrdata::periodic $data $time [list $frequency] $frequency]
    lassign [wrdata::phasors $record [list $in $bbi $bbq] $frequency] pin outI outQ
    set reference [wrdata::db [wrdata::cabs $pin] "$input at [format %g $frequency] Hz"]
    list [expr {[wrdata::db [wrdata::cabs $outI] "bbi at [format %g $frequency] Hz"] - $reference}] \
        [expr {[wrdata::db [wrdata::cabs $outQ] "bbq at [format %g $frequency] Hz"] - $reference}]
}

# Largest difference of the model gain from the transistor I and Q gains
proc model_check::gain_error {model transistorI transistorQ} {
    expr {max(abs($model - $transistorI), abs($model - $transistorQ))}
}

# Write parameters as NAME = value lines, read them back with the names of one mode
proc model_check::write_params {path parameters} {
    set channel [open $path w]
    foreach {name value} $parameters {
        puts $channel [format "%s = %.10g" $name $value]
    }
    close $channel
}

proc model_check::read_params {path {edge 40}} {
    if {![file exists $path]} {
        wrdata::fail "missing parameter file $path (run model_check at this corner first)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] || ![wrdata::is_number $value]} {
            wrdata::fail "[file tail $path]: line $number is not NAME = number"
        }
        dict set result $name $value
    }
    foreach name [concat [parameter_names $edge] PIN_PER_EMF] {
        if {![dict exists $result $name]} {
            wrdata::fail "[file tail $path]: no $name"
        }
    }
    return $result
}

# Whole check

# Pin amplitude at each RF tone of the channel record
proc model_check::channel_pins {path lo offsets} {
    set tones [wrdata::load $path]
    lassign [wrdata::require $tones {time rf} real] time rf
    set rfFreqs [lmap offset $offsets {expr {$lo + $offset}}]
    set record [wrdata::periodic $tones $time [concat $offsets $rfFreqs] [tcl::mathfunc::max {*}$rfFreqs]]
    set pins [lmap rfFreq $rfFreqs {wrdata::cabs [wrdata::phasor $record $rf $rfFreq]}]

    # The tones are equal at the source, so one far below the others is missing
    set largest [tcl::mathfunc::max {*}$pins]
    foreach pin $pins rfFreq $rfFreqs {
        if {!($pin > 0.01*$largest)} {
            wrdata::fail "[dict get $tones label]: no tone at the pin at [format %g $rfFreq] Hz"
        }
    }
    return $pins
}

# TIA through the test path, then its noise behind the same source resistance
proc model_check::test_path {dir tokens band} {
    spice $dir [fill $dir model_tia $tokens]
    levels [file join $dir levels.txt]
    set tiaI [tia [file join $dir tia_i.dat] $band]
    set tiaQ [tia [file join $dir tia_q.dat] $band]
    foreach key {zt f0 q rt} {
        dict set result test_$key [expr {([dict get $tiaI $key] + [dict get $tiaQ $key])/2.0}]
    }
    spice $dir [fill $dir model_noise [concat $tokens [list @RS@ [format %.1f [dict get $result test_rt]]]]]
    dict set result tiaNoise [spot [file join $dir tia_noise.dat] vn_out]
    return $result
}

# Figures of a run: the gain errors at B/2, B and 5 B under the mode's names, the gains at
# B/2, then every parameter under its lower-case name. errors holds {error gainI gainQ model}
# under each file name of the plan.
proc model_check::summary {plan errors values} {
    set result [list]
    foreach name [dict get $plan names] figure [dict get $plan figures] {
        if {![dict exists $errors $name]} {
            wrdata::fail "no model gain at $name"
        }
        lappend result $figure [lindex [dict get $errors $name] 0]
    }
    lassign [dict get $errors [lindex [dict get $plan names] 0]] - gainI gainQ modelGain
    lappend result gain_tran_i_db $gainI gain_tran_q_db $gainQ gain_model_db $modelGain
    foreach {name value} $values {
        lappend result [string tolower $name] $value
    }
    return $result
}

proc model_check::measure {dir settle} {
    variable amplitudes
    variable front_offsets
    if {![info exists ::env(SIGNOFF_HEADER)] || ![info exists ::env(SIGNOFF_NETLIST)]} {
        wrdata::usage_error "SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's header and netlist"
    }
    set plan [plan [run_edge]]
    set edge [dict get $plan edge]
    set offsets [dict get $plan offsets]
    set injected [dict get $plan injected]
    set mixerOffset [dict get $plan mixer_offset]
    if {$settle eq ""} {
        set settle [dict get $plan settle]
    }
    wrdata::note [format "model_check: baseband edge %d MHz, tones at %s MHz, %g ns window after %g ns" \
        $edge [join [lmap offset $offsets {format %g [expr {$offset/1e6}]}] {, }] \
        [expr {[dict get $plan window]*1e9}] [expr {$settle*1e9}]]

    # The header sets bw before ports.inc sets its own, so each deck sets it again last
    set tokens [concat [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST)] [mode_tokens $plan]]
    spiceinit $dir
    set here [pwd]
    cd $dir
    set status [catch {
        # The two transients and the front end share no results, so they run side by side
        # while the test-path decks run here.
        set frontDeck [fill $dir model_front [concat $tokens [list @AMPLITUDES@ $amplitudes]]]
        set mixerDeck [fill $dir model_mixer $tokens]
        set channelDeck [fill $dir model_channel [concat $tokens [list @SETTLE@ [format %g $settle] \
            @STOP@ [format %g [expr {$settle + [dict get $plan window]}]]]]]
        set background [list]
        foreach deck [list $channelDeck $mixerDeck $frontDeck] {
            if {[catch {spice_start $deck} channel startOptions]} {
                catch {finish_all $background}
                return -options $startOptions $channel
            }
            lappend background $deck $channel
        }
        if {[catch {test_path $dir $tokens [dict get $plan fit_band]} testPath testOptions]} {
            catch {finish_all $background}
            return -options $testOptions $testPath
        }
        finish_all $background
        dict with testPath {}

        # front end: tap current, its noise, compression
        set gm [transconductance [file join $dir gm.dat] 6.02e9]
        set fg [front_pole [file join $dir gm.dat] 6e9 $front_offsets]
        set gmS [expr {([dict get $gm i] + [dict get $gm q])/2.0*hypot(1.0, 20e6/$fg)}]
        set pinPerEmf [dict get $gm pin]
        set pairsI [list]
        set pairsQ [list]
        foreach amplitude $amplitudes {
            lassign [compression_point [file join $dir comp_$amplitude.dat] 6e9] pin currentI currentQ
            lappend pairsI [list $pin $currentI]
            lappend pairsQ [list $pin $currentQ]
        }
        set v1db [expr {min([compression $pairsI], [compression $pairsQ])}]
        set tapNoise [spot [file join $dir tap_noise.dat] in_tap]
        wrdata::note [format "front end: G_m I %.3f mS, Q %.3f mS, falling with the RF offset as a %.0f MHz lowpass, pin %.4f V per EMF volt, V1dB %.4f V, tap noise %.3g A/rtHz" \
            [expr {[dict get $gm i]*1e3}] [expr {[dict get $gm q]*1e3}] [expr {$fg/1e6}] $pinPerEmf $v1db $tapNoise]

        # mixer with the LO running: Norton current, and the TIA with the mixer as its source
        set mixer [mixer [file join $dir mixer.dat] 6e9 $mixerOffset $injected]
        set gc [dict get $mixer gc]
        set mixGain [expr {$gc/$gmS*hypot(1.0, $mixerOffset/$fg)}]
        lassign [shaped_lowpass $injected [dict get $mixer response] [dict get $plan passband]] k f0 q fz1 fz2
        set zt [expr {abs($k)}]
        wrdata::note [format "mixer: G_c %.3f mS, commutation factor %.4f, TIA with the mixer: Z_T %.1f ohm, f0 %.3f MHz, Q %.4f, zeros %.1f and %.1f MHz" \
            [expr {$gc*1e3}] $mixGain $zt [expr {$f0/1e6}] $q [expr {$fz1/1e6}] [expr {$fz2/1e6}]]

        set vn [input_noise $tapNoise $gmS $tiaNoise $gc [shaped_gain 1e7 $zt $f0 $q $fz1 $fz2]]
        wrdata::note [format "noise estimate from .noise: tap %.3g A/rtHz at 6.01 GHz, TIA output %.3g V/rtHz at 10 MHz" \
            $tapNoise $tiaNoise]

        # parameters under the names of this mode
        set values [list]
        foreach name [parameter_names $edge] value [list $gmS $fg $mixGain $v1db $zt $f0 $q $fz1 $fz2 \
                $test_zt $test_f0 $test_q $test_rt $vn] {
            lappend values $name $value
        }
        write_params [file join $dir model.params] [concat $values [list PIN_PER_EMF $pinPerEmf]]

        # transistor channel at every offset
        set gains [rx_tones::conversion $dir 6e9 $offsets]
        set pins [channel_pins [file join $dir tones.dat] 6e9 $offsets]

        # model at the same tones in the same mode, one run each
        set binary [build $dir $values]
        set errors [dict create]
        foreach offset $offsets pin $pins name [dict get $plan names] {
            lassign [dict get $gains $offset] gainI - gainQ -
            set path [simulate $binary $dir model_$name [dict create mode rf bw $edge f1 $offset a1 $pin settle 200e-9 window 1e-6]]
            lassign [model_gain $path rf_re $offset] modelI modelQ
            set modelGain [expr {min($modelI, $modelQ)}]
            dict set errors $name [list [gain_error $modelGain $gainI $gainQ] $gainI $gainQ $modelGain]
            wrdata::note [format "%g MHz gain: transistors I %.3f dB, Q %.3f dB, model %.3f dB" \
                [expr {$offset/1e6}] $gainI $gainQ $modelGain]
        }
    } message options]
    cd $here
    if {$status} {
        return -options $options $message
    }
    summary $plan $errors $values
}

proc model_check::main {arguments} {
    variable usage
    wrdata::main model_check $usage {
        lassign [wrdata::options $arguments {-settle {"" number}}] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        measure [file normalize [dict get $options -dir]] [dict get $options -settle]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    model_check::main $::argv
}
