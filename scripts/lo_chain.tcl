# Switch gate levels, duty and overlap

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval lo_chain {
    variable usage "tclsh scripts/lo_chain.tcl ?-dir DIR? ?-lo HZ? ?-vicm VOLTS? ?-threshold VOLTS?"
    variable mixers {{gip gin} {gqp gqn}}
}

# Share of one sample step that a linear segment spends above level, as {start end} fractions
proc lo_chain::above {v0 v1 level} {
    if {$v0 > $level && $v1 > $level} {
        return {0.0 1.0}
    }
    if {$v0 <= $level && $v1 <= $level} {
        return {}
    }
    set crossing [expr {($level - $v0)/($v1 - $v0)}]
    if {$v0 > $level} {
        return [list 0.0 $crossing]
    }
    return [list $crossing 1.0]
}

proc lo_chain::intersection {a b} {
    if {[llength $a] == 0 || [llength $b] == 0} {
        return {}
    }
    set from [expr {max([lindex $a 0], [lindex $b 0])}]
    set to [expr {min([lindex $a 1], [lindex $b 1])}]
    if {$to <= $from} {
        return {}
    }
    list $from $to
}

# Split each sample step at the LO period boundaries: one {period from to} piece per
# period that the step touches, in fractions of the step
proc lo_chain::pieces {record lo} {
    set dt [dict get $record dt]
    set n [dict get $record n]
    set count [expr {int(round($n*$dt*$lo))}]
    set tolerance 1e-9
    set result [list]
    for {set k 0} {$k < $n} {incr k} {
        set start [expr {$k*$dt*$lo}]
        set end [expr {($k + 1)*$dt*$lo}]
        set first [expr {min($count - 1, int(floor($start + $tolerance)))}]
        set last [expr {min($count - 1, int(floor($end - $tolerance)))}]
        if {$last > $first} {
            set boundary [expr {($first + 1 - $start)/($end - $start)}]
            lappend result [list [list $first 0.0 $boundary] [list $last $boundary 1.0]]
        } else {
            lappend result [list [list $first 0.0 1.0]]
        }
    }
    return [list $count $result]
}

# Add the time of a span within one step to the periods it falls in
proc lo_chain::spread {binsName pieces span dt} {
    upvar 1 $binsName bins
    if {[llength $span] != 2} {
        return
    }
    lassign $span from to
    foreach piece $pieces {
        lassign $piece period start end
        set length [expr {min($to, $end) - max($from, $start)}]
        if {$length > 0.0} {
            lset bins $period [expr {[lindex $bins $period] + $length*$dt}]
        }
    }
}

proc lo_chain::measure {dir lo vicm threshold} {
    variable mixers
    set data [wrdata::load [file join $dir lo_chain.dat]]
    set gates [concat {*}$mixers]
    lassign [wrdata::require $data time real] times
    set columns [wrdata::require $data [concat $gates vgb] real]
    foreach name [concat $gates vgb] column $columns {
        set value($name) $column
    }
    set record [wrdata::periodic $data $times [list $lo] $lo]
    set dt [dict get $record dt]
    set n [dict get $record n]
    set samples [llength $times]
    lassign [pieces $record $lo] count steps
    set period [expr {1.0/$lo}]
    set on [expr {$vicm + $threshold}]

    # Find each gate's swing, and its peak and trough in every period
    set highest ""
    set lowest ""
    foreach gate $gates {
        set column [lrange $value($gate) 0 [expr {$n - 1}]]
        set top($gate) [tcl::mathfunc::max {*}$column]
        set bottom($gate) [tcl::mathfunc::min {*}$column]
        set swing [expr {$top($gate) - $bottom($gate)}]
        wrdata::note [format "%s: %.4f to %.4f V" $gate $bottom($gate) $top($gate)]
        if {$swing < 0.01} {
            wrdata::fail [format "%s does not switch, its swing is %.3g mV" $gate [expr {$swing*1e3}]]
        }
        set peaks [lrepeat $count -Inf]
        set troughs [lrepeat $count Inf]
        set k 0
        foreach step $steps {
            set p [lindex $step 0 0]
            set v [lindex $column $k]
            incr k
            if {$v > [lindex $peaks $p]} {
                lset peaks $p $v
            }
            if {$v < [lindex $troughs $p]} {
                lset troughs $p $v
            }
        }
        foreach peak $peaks trough $troughs {
            if {$highest eq "" || $peak < $highest} {
                set highest $peak
            }
            if {$lowest eq "" || $trough > $lowest} {
                set lowest $trough
            }
        }
    }

    # Time each gate spends above the middle of its own swing, per period
    set duty ""
    foreach gate $gates {
        set middle [expr {($top($gate) + $bottom($gate))/2.0}]
        set high [lrepeat $count 0.0]
        set k 0
        foreach step $steps {
            set next [expr {$k + 1 < $samples ? $k + 1 : 0}]
            set span [above [lindex $value($gate) $k] [lindex $value($gate) $next] $middle]
            spread high $step $span $dt
            incr k
        }
        set shares [lmap time $high {expr {100.0*$time/$period}}]
        wrdata::note [format "%s: duty %.2f to %.2f %% about %.4f V" $gate \
            [tcl::mathfunc::min {*}$shares] [tcl::mathfunc::max {*}$shares] $middle]
        foreach share $shares {
            if {$duty eq "" || abs($share - 50.0) > abs($duty - 50.0)} {
                set duty $share
            }
        }
    }

    # Time both gates of a mixer spend above the switch-on level, per period
    set longest 0.0
    foreach pair $mixers {
        lassign $pair positive negative
        set both [lrepeat $count 0.0]
        set k 0
        foreach step $steps {
            set next [expr {$k + 1 < $samples ? $k + 1 : 0}]
            set spanP [above [lindex $value($positive) $k] [lindex $value($positive) $next] $on]
            set spanN [above [lindex $value($negative) $k] [lindex $value($negative) $next] $on]
            spread both $step [intersection $spanP $spanN] $dt
            incr k
        }
        set worst [tcl::mathfunc::max {*}$both]
        wrdata::note [format "%s and %s: both above %.3f V for up to %.2f ps a period" \
            $positive $negative $on [expr {$worst*1e12}]]
        set longest [expr {max($longest, $worst)}]
    }

    set bias [expr {[::tcl::mathop::+ {*}[lrange $value(vgb) 0 [expr {$n - 1}]]]/$n}]
    return [list \
        gate_high_v $highest \
        gate_low_v $lowest \
        duty_pct $duty \
        overlap_ps [expr {$longest*1e12}] \
        vgb_v $bias]
}

proc lo_chain::main {arguments} {
    variable usage
    wrdata::main lo_chain $usage {
        # The default threshold is the kit's for one 2 um switch finger at tt with its source
        # at VICM, read from the PSP model at 100 nA times W/L.
        lassign [wrdata::options $arguments {-lo {6e9 number} -vicm {0.25 number} -threshold {0.47 number}}] \
            options positional
        if {[llength $positional] > 0} {
            wrdata::usage_error "unexpected argument [lindex $positional 0]"
        }
        if {!([dict get $options -lo] > 0.0)} {
            wrdata::usage_error "-lo must be positive"
        }
        measure [dict get $options -dir] [dict get $options -lo] [dict get $options -vicm] \
            [dict get $options -threshold]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    lo_chain::main $::argv
}
