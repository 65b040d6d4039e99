# recovery.tcl: gain recovery after LO_EN rises

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use recovery

# 60 ns at 16 samples per 6 GHz period, LO_EN rising at 5 ns
set lo 6e9
set offset 20e6
set rise 5e-9
set times [support::range 0.0 [expr {1.0/($lo*16)}] 5761]
set pi [expr {acos(-1.0)}]

# Channel record: the tone's envelope follows amplitude {t}, a proc of the time
# after LO_EN rises. Q leads I by 90 degrees unless sign is -1. Each output
# carries LO ripple, and the gates swing 0.5 V around VGB.
proc record {path amplitude args} {
    global times lo offset rise pi
    set options [dict merge {sign 1 skip {} vgbtau {2e-9 2e-9 2e-9 2e-9 2e-9}} $args]
    set sign [dict get $options sign]
    lassign [dict get $options vgbtau] vgbTau gipTau ginTau gqpTau gqnTau
    set columns [dict create time $times]
    foreach name {lo_en rf bbi_p bbi_n bbq_p bbq_n vgb gip gin gqp gqn} {
        dict set columns $name [list]
    }
    foreach time $times {
        set after [expr {$time - $rise}]
        set level [expr {$after < 0 ? 0.0 : [$amplitude $after]}]
        set phase [expr {2.0*$pi*$offset*$time}]
        set ripple [expr {0.02*sin(2.0*$pi*$lo*$time)}]
        set bbi [expr {$level*cos($phase) + $ripple}]
        set bbq [expr {$sign*$level*cos($phase + 0.5*$pi) + $ripple}]
        dict lappend columns lo_en [expr {$after < 0 ? 0.0 : min(1.2, 1.2*$after/50e-12)}]
        dict lappend columns rf [expr {2e-3*cos(2.0*$pi*($lo + $offset)*$time)}]
        dict lappend columns bbi_p [expr {0.55 + 0.5*$bbi}]
        dict lappend columns bbi_n [expr {0.55 - 0.5*$bbi}]
        dict lappend columns bbq_p [expr {0.55 + 0.5*$bbq}]
        dict lappend columns bbq_n [expr {0.55 - 0.5*$bbq}]
        set swing [expr {0.5*sin(2.0*$pi*$lo*$time)}]
        foreach name {vgb gip gin gqp gqn} tau [list $vgbTau $gipTau $ginTau $gqpTau $gqnTau] {
            set bias [expr {$after < 0 ? 0.0 : 0.9*(1.0 - exp(-$after/$tau))}]
            dict lappend columns $name [expr {$name eq "vgb" ? $bias : $bias + $swing}]
        }
    }
    set list [list]
    dict for {name values} $columns {
        if {$name ni [dict get $options skip]} {
            lappend list $name $values
        }
    }
    support::write $path $list
}

# Exponential approach scaled to reach its final value 40 ns after the edge,
# and its closed-form time to 0.5 dB short
proc approach {tau after} {
    expr {0.03*min(1.0, (1.0 - exp(-$after/$tau))/(1.0 - exp(-40e-9/$tau)))}
}
proc approach_time {tau gain} {
    expr {-$tau*log(1.0 - $gain*(1.0 - exp(-40e-9/$tau)))*1e9}
}
proc exponential {after} {
    approach 4e-9 $after
}
proc slower {after} {
    approach 8e-9 $after
}

# Linear rise over the whole record
proc ramp {after} {
    expr {0.01 + 0.02*$after/55e-9}
}

# Approach still 0.2 dB short across the final window
proc unfinished {after} {
    expr {0.03*(1.0 - exp(-$after/20e-9))}
}

# 6 dB step at 12 ns
proc step {after} {
    expr {$after < 12e-9 ? 0.015 : 0.03}
}
set band [expr {pow(10.0, -0.5/20.0)}]
set expected [approach_time 4e-9 $band]

proc run_case {amplitude args} {
    set dir [support::scratch]
    record [file join $dir recovery.dat] $amplitude {*}$args
    return $dir
}

test recovery-1.1 {exponential approach against its closed form} -body {
    set figures [recovery::measure [run_case exponential] $lo $offset 0.5 10e-9 {10 20 30 50}]
    support::check $figures [list recovery_ns $expected] 0.05
} -result ok

test recovery-1.2 {twice the time constant, nearly twice the recovery} -body {
    set figures [recovery::measure [run_case slower] $lo $offset 0.5 10e-9 {10 20 30 50}]
    support::check $figures [list recovery_ns [approach_time 8e-9 $band]] 0.05
} -result ok

test recovery-1.3 {shortfall at given times after the edge} -body {
    set figures [recovery::measure [run_case exponential] $lo $offset 0.5 10e-9 {10 20 30}]
    set short10 [expr {-20.0*log10([approach 4e-9 10e-9]/0.03)}]
    set short20 [expr {-20.0*log10([approach 4e-9 20e-9]/0.03)}]
    support::check $figures [list shortfall_10ns_db $short10 shortfall_20ns_db $short20] 0.01
} -result ok

test recovery-1.4 {a 6 dB step is timed at the step, and the final gain is read against the pin} -body {
    set figures [recovery::measure [run_case step] $lo $offset 0.5 10e-9 {10}]
    support::check $figures [list recovery_ns 12.0 shortfall_10ns_db 6.0206 \
        final_gain_db [expr {20.0*log10(0.03/2e-3)}]] 0.1
} -result ok

test recovery-1.5 {VGB and the latest gate within 10 mV, in either gate order} -body {
    set result {}
    foreach taus {{2e-9 1.5e-9 4e-9 1.5e-9 1.5e-9} {2e-9 1.5e-9 1.5e-9 1.5e-9 4e-9}} {
        set figures [recovery::measure [run_case exponential vgbtau $taus] $lo $offset 0.5 10e-9 {10}]
        lappend result [support::check $figures [list vgb_final_v 0.9 \
            vgb_10mv_ns [expr {2.0*log(90.0)}] gate_10mv_ns [expr {4.0*log(90.0)}]] 0.05]
    }
    set result
} -result {ok ok}

test recovery-1.6 {the envelope is written beside the record} -body {
    set dir [run_case exponential]
    recovery::measure $dir $lo $offset 0.5 10e-9 {10}
    set data [wrdata::load [file join $dir envelope.dat]]
    dict get $data names
} -result {time_ns shortfall_db vgb_v gip gin gqp gqn}

# Records that must fail

test recovery-2.1 {swapped I/Q sign turns the tone into its image} -body {
    recovery::measure [run_case exponential sign -1] $lo $offset 0.5 10e-9 {10}
} -returnCodes error -match glob -result {*turns at +2e+07 Hz, so the outputs carry the image*}

test recovery-2.2 {a gain that never settles} -body {
    recovery::measure [run_case ramp] $lo $offset 0.5 10e-9 {10}
} -returnCodes error -match glob -result {*not settled}

test recovery-2.3 {a gain still creeping up through the final window} -body {
    recovery::measure [run_case unfinished] $lo $offset 0.5 10e-9 {10}
} -returnCodes error -match glob -result {recovery.dat: the envelope still moves by 0.1* dB across the final window, not settled}

test recovery-2.4 {a missing output column} -body {
    recovery::measure [run_case exponential skip bbq_n] $lo $offset 0.5 10e-9 {10}
} -returnCodes error -match glob -result {recovery.dat: no column bbq_n *}

test recovery-2.5 {a missing gate column} -body {
    recovery::measure [run_case exponential skip gqp] $lo $offset 0.5 10e-9 {10}
} -returnCodes error -match glob -result {recovery.dat: no column gqp *}

test recovery-2.6 {no record} -body {
    recovery::measure [support::scratch] $lo $offset 0.5 10e-9 {10}
} -returnCodes error -match glob -result {missing file */recovery.dat}

test recovery-2.7 {LO_EN that never rises} -body {
    set dir [run_case exponential]
    set path [file join $dir recovery.dat]
    set data [wrdata::load $path]
    set columns [list]
    foreach name [dict get $data names] {
        set values [dict get $data columns $name]
        if {$name eq "lo_en"} {
            set values [lrepeat [llength $values] 1.2]
        }
        lappend columns $name $values
    }
    support::write $path $columns
    recovery::measure $dir $lo $offset 0.5 10e-9 {10}
} -returnCodes error -result {recovery.dat: lo_en never rises}

test recovery-2.8 {a time after the edge beyond the record} -body {
    recovery::measure [run_case exponential] $lo $offset 0.5 10e-9 {10 80}
} -returnCodes error -result {recovery.dat: the record ends before 80 ns after LO_EN rises}

test recovery-2.9 {a final window reaching back before the edge} -body {
    recovery::measure [run_case exponential] $lo $offset 0.5 58e-9 {10}
} -returnCodes error -match glob -result {recovery.dat: the final window of 5.8e-08 s starts before LO_EN rises}

test recovery-2.10 {a garbled line} -body {
    set dir [run_case exponential]
    support::edit_line [file join $dir recovery.dat] 100 " 1.0e-9 x"
    recovery::measure $dir $lo $offset 0.5 10e-9 {10}
} -returnCodes error -match glob -result {recovery.dat: line 100 has 2 fields, the header has 12}

# Command line

test recovery-3.1 {run as a program} -body {
    set dir [run_case exponential]
    lassign [support::run recovery -dir $dir -at {10 20}] code output errors
    set figures [support::figures $output]
    list $code [lsort [dict keys $figures]] [support::near [dict get $figures recovery_ns] $expected 0.05]
} -result {0 {final_gain_db gate_10mv_ns recovery_ns shortfall_10ns_db shortfall_20ns_db vgb_10mv_ns vgb_final_v} ok}

test recovery-3.2 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run recovery -dir [support::scratch]] 0] \
        [lindex [support::run recovery -dir /tmp extra] 0] \
        [lindex [support::run recovery -band 0] 0] \
        [lindex [support::run recovery -help] 0]
} -result {1 2 2 2}

support::cleanup
cleanupTests
