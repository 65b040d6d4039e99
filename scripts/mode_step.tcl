# Settling after each change of baseband mode

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval mode_step {
    variable usage "tclsh scripts/mode_step.tcl ?-dir DIR? ?-band FRACTION?"
    variable changes {{40 20} {20 40} {40 80} {80 40} {20 80} {80 20}}
    variable modes {20 40 80}

    # Line crossings closer than merge are one change, because rx_ctrl switches both lines
    # from one register. A step is judged up to guard before the next change, because the
    # lines start to move about half a nanosecond before they cross half of VDD.
    variable merge 2e-9
    variable guard 1e-9
}

# Baseband edge in MHz that the two lines select, or both when both are high
proc mode_step::decode {bw20 bw80 vdd} {
    set high20 [expr {$bw20 > 0.5*$vdd}]
    set high80 [expr {$bw80 > 0.5*$vdd}]
    if {$high20 && $high80} {
        return both
    }
    if {$high20} {
        return 20
    }
    if {$high80} {
        return 80
    }
    return 40
}

# Times and sample indices at which a line crosses half of VDD
proc mode_step::crossings {times line vdd} {
    set result [list]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set before [expr {[lindex $line $index-1] - 0.5*[lindex $vdd $index-1]}]
        set after [expr {[lindex $line $index] - 0.5*[lindex $vdd $index]}]
        if {($before <= 0.0) == ($after <= 0.0)} {
            continue
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        lappend result [list [expr {$t0 + ($t1 - $t0)*$before/($before - $after)}] $index]
    }
    return $result
}

# Mode changes as {instant from to firstIndex}, from the crossings of both lines
proc mode_step::changes {label times bw20 bw80 vdd} {
    variable merge
    set first [decode [lindex $bw20 0] [lindex $bw80 0] [lindex $vdd 0]]
    if {$first eq "both"} {
        wrdata::fail "$label: BW20 and BW80 are both high at the start of the record"
    }
    set edges [lsort -real -index 0 [concat [crossings $times $bw20 $vdd] [crossings $times $bw80 $vdd]]]

    # Group crossings into changes
    set groups [list]
    foreach edge $edges {
        lassign $edge time index
        if {[llength $groups] > 0 && $time - [lindex $groups end 0] <= $merge} {
            lset groups end 2 [expr {max([lindex $groups end 2], $index)}]
        } else {
            lappend groups [list $time $index $index]
        }
    }

    # Decode the mode on either side of each change
    set result [list]
    set mode $first
    foreach group $groups {
        lassign $group instant firstIndex lastIndex
        set next [decode [lindex $bw20 $lastIndex] [lindex $bw80 $lastIndex] [lindex $vdd $lastIndex]]
        set at [format %.4g [expr {$instant*1e9}]]
        if {$next eq "both"} {
            wrdata::fail "$label: BW20 and BW80 are both high after the change at $at ns"
        }
        if {$next eq $mode} {
            wrdata::fail "$label: the mode lines pulse at $at ns and leave the mode at $mode MHz"
        }
        lappend result [list $instant $mode $next $firstIndex]
        set mode $next
    }
    if {[llength $result] == 0} {
        wrdata::fail "$label: the mode lines never change"
    }
    return $result
}

# Time average over the last tenth of a step, integrated piecewise linearly
proc mode_step::level {times values first last} {
    set start [lindex $times $first]
    set span [expr {[lindex $times $last] - $start}]
    set from [expr {[lindex $times $last] - 0.1*$span}]
    set sum 0.0
    set width 0.0
    set samples 0
    for {set index $first} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        if {$t0 < $from} {
            continue
        }
        set t1 [lindex $times $index+1]
        set sum [expr {$sum + 0.5*([lindex $values $index] + [lindex $values $index+1])*($t1 - $t0)}]
        set width [expr {$width + $t1 - $t0}]
        incr samples
    }
    list [expr {$width > 0.0 ? $sum/$width : 0.0}] $samples
}

# Last return into +-band of level after the change, in seconds from instant. Returns
# never when the last sample of the step is still outside.
proc mode_step::settled {times values first last instant level band} {
    set outside -1
    for {set index $first} {$index <= $last} {incr index} {
        if {abs([lindex $values $index] - $level) > $band} {
            set outside $index
        }
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == $last} {
        return never
    }
    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set e0 [expr {abs([lindex $values $outside] - $level)}]
    set e1 [expr {abs([lindex $values $outside+1] - $level)}]
    expr {$t0 + ($t1 - $t0)*($e0 - $band)/($e0 - $e1) - $instant}
}

# Settling time of one step, with its levels, as a dict. span runs from the change to the next
# change or the end of the record.
proc mode_step::step {label times quantities first last instant span fraction name} {
    set length [format %.4g [expr {$span*1e9}]]
    if {$last - $first < 20} {
        wrdata::fail "$label: the step $name is too short to judge ([expr {$last - $first + 1}] samples)"
    }

    # Levels at the end of the step. The band is a fraction of the smaller differential level,
    # 1% by default, which is 0.09 dB of gain and under a third of the 0.3 dB I/Q gain mismatch
    # limit. The output common mode is held to the same band in mV.
    set levels [dict create]
    foreach {quantity values} $quantities {
        lassign [level $times $values $first $last] value samples
        if {$samples < 5} {
            wrdata::fail "$label: the step $name is too short to judge ($samples samples in its last tenth)"
        }
        dict set levels $quantity $value
    }
    set band [expr {$fraction*min(abs([dict get $levels dm_i]), abs([dict get $levels dm_q]))}]
    if {!($band > 0.0)} {
        wrdata::fail "$label: no differential output at the end of the step $name, so no band"
    }

    # Latest return into the band over both paths
    set worst 0.0
    set latest ""
    foreach {quantity values} $quantities {
        set time [settled $times $values $first $last $instant [dict get $levels $quantity] $band]
        if {$time eq "never"} {
            wrdata::fail [format "%s: %s never enters the %.3g mV band in the %s ns step %s" \
                $label $quantity [expr {$band*1e3}] $length $name]
        }
        if {$time > $worst} {
            set worst $time
            set latest $quantity
        }
    }
    # Fail a step that settles in its second half, because its end level may still be moving
    if {$worst > 0.5*$span} {
        wrdata::fail [format "%s: the %s ns step %s is too short to judge, %s settles only at %.4g ns" \
            $label $length $name $latest [expr {$worst*1e9}]]
    }
    set which [expr {$latest eq "" ? "none outside" : "last $latest"}]
    wrdata::note [format "%s: %s at %.4g ns settles in %.4g ns (%s), band %.3g mV, I %.3f mV %.2f mV, Q %.3f mV %.2f mV" \
        $label $name [expr {$instant*1e9}] [expr {$worst*1e9}] $which [expr {$band*1e3}] \
        [expr {[dict get $levels dm_i]*1e3}] [expr {[dict get $levels cm_i]*1e3}] \
        [expr {[dict get $levels dm_q]*1e3}] [expr {[dict get $levels cm_q]*1e3}]]
    dict set levels settle $worst
    return $levels
}

proc mode_step::measure {dir fraction} {
    variable changes
    variable modes
    variable guard
    set data [wrdata::load [file join $dir mode_step.dat]]
    set label [dict get $data label]
    lassign [wrdata::require $data {time vdd bw20 bw80 bbi_p bbi_n bbq_p bbq_n} real] \
        times vdd bw20 bw80 bbiP bbiN bbqP bbqN
    wrdata::ascending $data time $times

    # Differential output and output common mode of each path
    set quantities [list \
        dm_i [lmap p $bbiP n $bbiN {expr {$p - $n}}] \
        cm_i [lmap p $bbiP n $bbiN {expr {0.5*($p + $n)}}] \
        dm_q [lmap p $bbqP n $bbqN {expr {$p - $n}}] \
        cm_q [lmap p $bbqP n $bbqN {expr {0.5*($p + $n)}}]]

    # Judge each step from its change to just before the next
    set found [changes $label $times $bw20 $bw80 $vdd]
    set settle [dict create]
    set levels [dict create]
    set count [llength $found]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $found $k] instant from to first
        if {$k + 1 < $count} {
            set next [lindex $found $k+1 0]
            set last [lsearch -bisect -real $times [expr {$next - $guard}]]
        } else {
            set next [lindex $times end]
            set last [expr {[llength $times] - 1}]
        }
        set name "${from}_to_$to"
        set result [step $label $times $quantities $first $last $instant [expr {$next - $instant}] $fraction $name]
        set time [dict get $result settle]
        if {![dict exists $settle $name] || $time > [dict get $settle $name]} {
            dict set settle $name $time
        }
        dict lappend levels $to [list [dict get $result dm_i] [dict get $result cm_i] \
            [dict get $result dm_q] [dict get $result cm_q]]
    }

    # Every change once at least, then the worst
    set figures [list]
    set worst 0.0
    foreach change $changes {
        lassign $change from to
        set name "${from}_to_$to"
        if {![dict exists $settle $name]} {
            wrdata::fail "$label: the record has no change from $from MHz to $to MHz"
        }
        set time [dict get $settle $name]
        lappend figures settle_${name}_ns [expr {$time*1e9}]
        set worst [expr {max($worst, $time)}]
    }
    lappend figures mode_settle_ns [expr {$worst*1e9}]

    # Output levels of each mode, over both paths and every step that ends in it
    set magnitudes [list]
    foreach mode $modes {
        set dm [list]
        set cm [list]
        foreach entry [dict get $levels $mode] {
            lassign $entry dmI cmI dmQ cmQ
            lappend dm $dmI $dmQ
            lappend cm $cmI $cmQ
            lappend magnitudes [expr {abs($dmI)}] [expr {abs($dmQ)}]
        }
        lappend figures dm_bw${mode}_mv [expr {[tcl::mathop::+ {*}$dm]/[llength $dm]*1e3}]
        lappend figures cm_bw${mode}_v [expr {[tcl::mathop::+ {*}$cm]/[llength $cm]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$magnitudes]/[llength $magnitudes]}]
    set spread [expr {[tcl::mathfunc::max {*}$magnitudes] - [tcl::mathfunc::min {*}$magnitudes]}]
    lappend figures level_spread_pct [expr {100.0*$spread/$mean}]
    return $figures
}

proc mode_step::main {arguments} {
    variable usage
    wrdata::main mode_step $usage {
        lassign [wrdata::options $arguments {-band {0.01 number}}] options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        set fraction [dict get $options -band]
        if {!($fraction > 0.0 && $fraction < 1.0)} {
            wrdata::usage_error "-band must be a fraction between 0 and 1"
        }
        measure [dict get $options -dir] $fraction
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    mode_step::main $::argv
}
