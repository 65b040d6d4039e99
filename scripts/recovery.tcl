# Gain recovery after LO_EN rises

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval recovery {
    variable usage "tclsh scripts/recovery.tcl ?-dir DIR? ?-lo HZ? ?-offset HZ? ?-band DB? ?-final SECONDS? ?-at {NS ...}?"
    variable gates {gip gin gqp gqn}
}

# Moving average over one period, evaluated at each grid time. The record is
# integrated piecewise linearly, so the samples need not be uniform.
proc recovery::smooth {times values period grid} {
    set integral [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5*($v0 + $v1)*($t1 - $t0)}]
        lappend integral $sum
    }
    set half [expr {0.5*$period}]
    lmap time $grid {
        expr {([wrdata::interp $times $integral [expr {$time + $half}] "smoothing"]
               - [wrdata::interp $times $integral [expr {$time - $half}] "smoothing"])/$period}
    }
}

proc recovery::mean {values} {
    expr {[tcl::mathop::+ {*}$values]/double([llength $values])}
}

# First time the column rises through half of its last value
proc recovery::rising_edge {label times column} {
    set level [expr {0.5*[lindex $column end]}]
    if {!($level > 0.0)} {
        wrdata::fail "$label: lo_en does not end high"
    }
    set previous ""
    foreach time $times value $column {
        if {$previous ne "" && $previous < $level && $value >= $level} {
            return [expr {$previousTime + ($time - $previousTime)*($level - $previous)/($value - $previous)}]
        }
        set previous $value
        set previousTime $time
    }
    wrdata::fail "$label: lo_en never rises"
}

# Last time after start that the values lie outside +-band of final, or
# start itself when they never do
proc recovery::last_outside {grid values final band start} {
    set last ""
    set index 0
    foreach time $grid value $values {
        if {$time >= $start && abs($value - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        return $start
    }
    if {$last == [llength $grid] - 1} {
        return [lindex $grid end]
    }

    # Interpolate the return into the band
    set t0 [lindex $grid $last]
    set t1 [lindex $grid $last+1]
    set e0 [expr {abs([lindex $values $last] - $final)}]
    set e1 [expr {abs([lindex $values $last+1] - $final)}]
    expr {$t0 + ($t1 - $t0)*($e0 - $band)/($e0 - $e1)}
}

# Rotation of the baseband phasor in Hz, from its unwrapped phase
proc recovery::rotation {grid is qs} {
    set phases [wrdata::unwrap [lmap i $is q $qs {wrdata::carg [list $i $q]}]]
    set turns [expr {([lindex $phases end] - [lindex $phases 0])/360.0}]
    expr {$turns/([lindex $grid end] - [lindex $grid 0])}
}

# Tone amplitude at the pin over a whole number of its periods at the end of the record
proc recovery::pin_amplitude {data times rf frequency start} {
    set first [lsearch -bisect -real $times $start]
    incr first
    set windowTimes [lrange $times $first end]
    set record [wrdata::periodic $data $windowTimes {} $frequency]
    set dt [dict get $record dt]
    set cycles [expr {floor([dict get $record n]*$dt*$frequency)}]
    if {$cycles < 10} {
        wrdata::fail "[dict get $data label]: fewer than 10 RF periods in the final window"
    }
    dict set record n [expr {int(round($cycles/($frequency*$dt)))}]
    wrdata::cabs [wrdata::phasor $record [lrange $rf $first end] $frequency]
}

proc recovery::write_envelope {path grid rise envelope final vgb gateMeans} {
    set channel [open $path w]
    puts $channel [format "%-12s %-12s %-12s %s" time_ns shortfall_db vgb_v [join $recovery::gates " "]]
    set index 0
    foreach time $grid value $envelope vgbValue $vgb {
        set line [format "%-12.4f %-12.5f %-12.5f" [expr {($time - $rise)*1e9}] \
            [expr {20.0*log10($final/max($value, 1e-30))}] $vgbValue]
        foreach means $gateMeans {
            append line [format " %-10.5f" [lindex $means $index]]
        }
        puts $channel $line
        incr index
    }
    close $channel
}

proc recovery::measure {dir lo offset band finalSpan atTimes} {
    variable gates
    set data [wrdata::load [file join $dir recovery.dat]]
    set label [dict get $data label]
    lassign [wrdata::require $data [concat {time lo_en rf bbi_p bbi_n bbq_p bbq_n vgb} $gates] real] \
        times loEn rf bbiP bbiN bbqP bbqN vgb
    set gateColumns [wrdata::require $data $gates real]
    wrdata::ascending $data time $times
    set rise [rising_edge $label $times $loEn]

    # Grid of four points per LO period, half a period clear of each end
    set period [expr {1.0/$lo}]
    set step [expr {$period/4.0}]
    set first [expr {[lindex $times 0] + 0.5*$period}]
    set count [expr {int(floor(([lindex $times end] - 0.5*$period - $first)/$step)) + 1}]
    set grid [list]
    for {set k 0} {$k < $count} {incr k} {
        lappend grid [expr {$first + $k*$step}]
    }
    set windowStart [expr {[lindex $grid end] - $finalSpan}]
    if {$windowStart <= $rise} {
        wrdata::fail "$label: the final window of [format %g $finalSpan] s starts before LO_EN rises"
    }

    # Baseband phasor I + jQ without the LO ripple
    set is [smooth $times [wrdata::difference $bbiP $bbiN] $period $grid]
    set qs [smooth $times [wrdata::difference $bbqP $bbqN] $period $grid]
    set envelope [lmap i $is q $qs {expr {hypot($i, $q)}}]
    set final [list]
    set window [list]
    foreach time $grid value $envelope i $is q $qs {
        if {$time >= $windowStart} {
            lappend final $value
            lappend window $time $i $q
        }
    }
    set finalEnvelope [mean $final]
    if {!($finalEnvelope > 0.0)} {
        wrdata::fail "$label: no baseband tone in the final window"
    }

    # Bias levels, each averaged over one LO period
    set vgbMean [smooth $times $vgb $period $grid]
    set gateMeans [lmap column $gateColumns {smooth $times $column $period $grid}]
    set finalVgb [mean [lrange $vgbMean end-[expr {[llength $final] - 1}] end]]
    write_envelope [file join $dir envelope.dat] $grid $rise $envelope $finalEnvelope $vgbMean $gateMeans

    # The tone above the LO turns I + jQ clockwise; its image turns it the other way
    set turn [rotation [lmap {t i q} $window {set t}] [lmap {t i q} $window {set i}] [lmap {t i q} $window {set q}]]
    wrdata::note [format "%s: baseband phasor turns at %.4g MHz" $label [expr {$turn*1e-6}]]
    if {abs($turn + $offset) > 0.1*$offset} {
        if {abs($turn - $offset) <= 0.1*$offset} {
            wrdata::fail "$label: the baseband phasor turns at +[format %g $offset] Hz, so the outputs carry the image (I and Q swapped or inverted)"
        }
        wrdata::fail "$label: the baseband phasor turns at [format %.4g $turn] Hz, not at -[format %g $offset] Hz"
    }

    # Final value from the last window, which must be flat itself
    set halves [expr {[llength $final]/2}]
    set early [mean [lrange $final 0 [expr {$halves - 1}]]]
    set late [mean [lrange $final $halves end]]
    set drift [expr {20.0*log10($late/$early)}]
    if {abs($drift) > 0.2*$band} {
        wrdata::fail [format "%s: the envelope still moves by %.3f dB across the final window, not settled" $label $drift]
    }

    # Recovery: last time the gain lies outside the band
    set gains [lmap value $envelope {expr {20.0*log10(max($value, 1e-30)/$finalEnvelope)}}]
    set settled [last_outside $grid $gains 0.0 $band $rise]
    if {$settled >= $windowStart} {
        wrdata::fail [format "%s: the gain leaves the %.2f dB band at %.4g ns, inside the final window, not settled" \
            $label $band [expr {($settled - $rise)*1e9}]]
    }
    set result [list recovery_ns [expr {($settled - $rise)*1e9}]]

    # Shortfall at the given times after the edge
    foreach at $atTimes {
        set time [expr {$rise + $at*1e-9}]
        if {$time > [lindex $grid end]} {
            wrdata::fail "$label: the record ends before [format %g $at] ns after LO_EN rises"
        }
        set value [wrdata::interp $grid $envelope $time "envelope"]
        lappend result shortfall_[format %g $at]ns_db [expr {20.0*log10($finalEnvelope/max($value, 1e-30))}]
    }

    # Gain against the pin, for comparison with rx_tran
    set pin [pin_amplitude $data $times $rf [expr {$lo + $offset}] $windowStart]
    lappend result final_gain_db [expr {[wrdata::db $finalEnvelope "final envelope"] - [wrdata::db $pin "RF pin"]}]

    # Bias levels: last time each leaves 10 mV of its own final value
    lappend result vgb_final_v $finalVgb
    lappend result vgb_10mv_ns [expr {([last_outside $grid $vgbMean $finalVgb 0.01 $rise] - $rise)*1e9}]
    set latest ""
    foreach name $gates means $gateMeans {
        set gateFinal [mean [lrange $means end-[expr {[llength $final] - 1}] end]]
        set time [expr {([last_outside $grid $means $gateFinal 0.01 $rise] - $rise)*1e9}]
        if {$latest eq "" || $time > $latest} {
            set latest $time
        }
    }
    lappend result gate_10mv_ns $latest
    return $result
}

proc recovery::main {arguments} {
    variable usage
    wrdata::main recovery $usage {
        lassign [wrdata::options $arguments {-lo {6e9 number} -offset {20e6 number} -band {0.5 number}
            -final {10e-9 number} -at {{10 20 30 50} numbers}}] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        foreach option {-lo -offset -band -final} {
            if {!([dict get $options $option] > 0.0)} {
                wrdata::usage_error "$option must be positive"
            }
        }
        measure [dict get $options -dir] [dict get $options -lo] [dict get $options -offset] \
            [dict get $options -band] [dict get $options -final] [dict get $options -at]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    recovery::main $::argv
}
