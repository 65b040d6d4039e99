# mode_step.tcl: settling after each change of baseband mode

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use mode_step

# Seven 200 ns dwells in 0.25 ns steps, modes in the bench's order
set dwell 200e-9
set step 0.25e-9
set sequence {40 20 40 80 20 80 40}
set times [support::range 0.0 $step 5601]

# Levels of each mode: BW80 moves the differential output by 1% and the common mode by 4 mV,
# more than the band, so a step judged against another step's level never settles
set dmLevel {20 {-40e-3 -38e-3} 40 {-40e-3 -38e-3} 80 {-40.4e-3 -38.38e-3}}
set cmLevel {20 0.55 40 0.55 80 0.546}

# A line edge is a 0.4 ns ramp, so it crosses half of VDD 0.2 ns after it starts. Each change
# is counted from there.
set vdd 1.2
set ramp 0.4e-9
set cross 0.2e-9

proc line_value {time edges} {
    global ramp
    set value 0.0
    foreach edge $edges {
        lassign $edge start from to
        if {$time >= $start} {
            set value [expr {$from + ($to - $from)*min(1.0, ($time - $start)/$ramp)}]
        }
    }
    return $value
}

# Disturbance of one kick {quantity kind amplitude parameter} at the given time after its change:
# exp decays with time constant parameter, ring is a sine at frequency parameter that never
# decays, and bump is a 4 ns triangle centred parameter after the change
proc kick_value {kind amplitude parameter after} {
    switch -- $kind {
        exp {
            expr {$amplitude*exp(-$after/$parameter)}
        }
        ring {
            expr {$amplitude*sin(2.0*acos(-1.0)*$parameter*$after)}
        }
        bump {
            expr {$amplitude*max(0.0, 1.0 - abs($after - $parameter)/2e-9)}
        }
    }
}

# Channel record. kicks maps a change number (1 for the first) to its kicks, skew delays the
# rising line where both lines switch, stop ends the record early and skip leaves columns out.
proc record {path args} {
    global dwell sequence times vdd cross dmLevel cmLevel
    set options [dict merge [dict create kicks {} skew 0.1e-9 stop "" skip {} sequence $sequence] $args]
    set modes [dict get $options sequence]
    set kicks [dict get $options kicks]

    # Edges of both lines, and the instant of each change
    set edges20 [list]
    set edges80 [list]
    set instants [list]
    for {set k 1} {$k < [llength $modes]} {incr k} {
        set from [lindex $modes $k-1]
        set to [lindex $modes $k]
        set start [expr {$k*$dwell}]
        set both [expr {($from == 20 || $to == 20) && ($from == 80 || $to == 80)}]
        set delay [expr {$both ? [dict get $options skew] : 0.0}]
        if {$from == 20 || $to == 20} {
            set begin [expr {$to == 20 ? $start + $delay : $start}]
            lappend edges20 [list $begin [expr {$from == 20 ? $vdd : 0.0}] [expr {$to == 20 ? $vdd : 0.0}]]
        }
        if {$from == 80 || $to == 80} {
            set begin [expr {$to == 80 ? $start + $delay : $start}]
            lappend edges80 [list $begin [expr {$from == 80 ? $vdd : 0.0}] [expr {$to == 80 ? $vdd : 0.0}]]
        }
        lappend instants [expr {$start + $cross}]
    }

    # Outputs of each path from the levels of the current mode and the kicks of its change
    set columns [dict create]
    foreach name {time vdd bw20 bw80 bbi_p bbi_n bbq_p bbq_n} {
        dict set columns $name [list]
    }
    set stop [dict get $options stop]
    foreach time $times {
        if {$stop ne "" && $time > $stop} {
            break
        }
        set change 0
        foreach instant $instants {
            if {$time >= $instant} {
                incr change
            }
        }
        set mode [lindex $modes $change]
        lassign [dict get $dmLevel $mode] dmI dmQ
        set cmI [dict get $cmLevel $mode]
        set cmQ $cmI
        if {$change > 0 && [dict exists $kicks $change]} {
            set after [expr {$time - [lindex $instants $change-1]}]
            foreach kick [dict get $kicks $change] {
                lassign $kick quantity kind amplitude parameter
                set $quantity [expr {[set $quantity] + [kick_value $kind $amplitude $parameter $after]}]
            }
        }
        dict lappend columns time $time
        dict lappend columns vdd $vdd
        dict lappend columns bw20 [line_value $time $edges20]
        dict lappend columns bw80 [line_value $time $edges80]
        dict lappend columns bbi_p [expr {$cmI + 0.5*$dmI}]
        dict lappend columns bbi_n [expr {$cmI - 0.5*$dmI}]
        dict lappend columns bbq_p [expr {$cmQ + 0.5*$dmQ}]
        dict lappend columns bbq_n [expr {$cmQ - 0.5*$dmQ}]
    }
    set list [list]
    dict for {name values} $columns {
        if {$name ni [dict get $options skip]} {
            lappend list $name $values
        }
    }
    support::write $path $list
}

# One exponential kick on each change, each with its own settling time
set kicks {
    1 {{cmI exp 20e-3 3e-9}}
    2 {{dmQ exp -2e-3 2e-9}}
    3 {{cmQ exp 30e-3 4e-9}}
    4 {{dmI exp 5e-3 5e-9}}
    5 {{cmI exp -10e-3 6e-9}}
    6 {{cmQ exp 40e-3 2.5e-9}}
}

# Closed form in ns: tau ln(|A|/band), with the band 1% of the smaller differential level
proc expected {amplitude tau mode {fraction 0.01}} {
    global dmLevel
    set band [expr {$fraction*min(abs([lindex [dict get $dmLevel $mode] 0]), abs([lindex [dict get $dmLevel $mode] 1]))}]
    expr {$tau*log(abs($amplitude)/$band)*1e9}
}

set known [list \
    settle_40_to_20_ns [expected 20e-3 3e-9 20] \
    settle_20_to_40_ns [expected 2e-3 2e-9 40] \
    settle_40_to_80_ns [expected 30e-3 4e-9 80] \
    settle_80_to_20_ns [expected 5e-3 5e-9 20] \
    settle_20_to_80_ns [expected 10e-3 6e-9 80] \
    settle_80_to_40_ns [expected 40e-3 2.5e-9 40]]

proc case {args} {
    set dir [support::scratch]
    record [file join $dir mode_step.dat] {*}$args
    return $dir
}

proc measured {dir {fraction 0.01}} {
    dict create {*}[mode_step::measure $dir $fraction]
}

# Known answers

test mode_step-1.1 {each change against its closed form} -body {
    support::check [measured [case kicks $kicks]] $known 0.01
} -result ok

test mode_step-1.2 {the worst change, first or last in the record} -body {
    set result {}
    foreach {change amplitude mode} {1 40e-3 20 6 60e-3 40} {
        set heavy [dict replace $kicks $change [list [list cmI exp $amplitude 8e-9]]]
        set figures [measured [case kicks $heavy]]
        lappend result [support::near [dict get $figures mode_settle_ns] [expected $amplitude 8e-9 $mode] 0.01]
    }
    set result
} -result {ok ok}

test mode_step-1.3 {the later of two quantities in one step, in either order} -body {
    set result {}
    foreach {tauI tauQ} {3e-9 5e-9 5e-9 3e-9} {
        set pair [dict replace $kicks 1 [list [list cmI exp 20e-3 $tauI] [list dmQ exp -5e-3 $tauQ]]]
        set worst [expr {max([expected 20e-3 $tauI 20], [expected 5e-3 $tauQ 20])}]
        lappend result [support::near [dict get [measured [case kicks $pair]] settle_40_to_20_ns] $worst 0.01]
    }
    set result
} -result {ok ok}

test mode_step-1.4 {a wider band shortens every change by tau ln 2} -body {
    set figures [measured [case kicks $kicks] 0.02]
    list [support::near [dict get $figures settle_40_to_80_ns] [expected 30e-3 4e-9 80 0.02] 0.01] \
        [support::near [dict get $figures settle_40_to_80_ns] [expr {[dict get $known settle_40_to_80_ns] - 4*log(2)}] 0.01]
} -result {ok ok}

test mode_step-1.5 {a change that never leaves the band settles at once} -body {
    set figures [measured [case kicks [dict remove $kicks 2]]]
    dict get $figures settle_20_to_40_ns
} -result 0.0

test mode_step-1.6 {levels of each mode and their spread} -body {
    set figures [measured [case kicks $kicks]]
    set magnitudes {40e-3 38e-3 40e-3 38e-3 40e-3 38e-3 40e-3 38e-3 40.4e-3 38.38e-3 40.4e-3 38.38e-3}
    set spread [expr {100.0*(40.4e-3 - 38e-3)/([tcl::mathop::+ {*}$magnitudes]/12.0)}]
    support::check $figures [list dm_bw20_mv -39.0 dm_bw40_mv -39.0 dm_bw80_mv -39.39 \
        cm_bw20_v 0.55 cm_bw80_v 0.546 level_spread_pct $spread] 1e-4
} -result ok

test mode_step-1.7 {lines that cross 1.5 ns apart make one change} -body {
    set figures [measured [case kicks $kicks skew 1.5e-9]]
    support::check $figures $known 0.01
} -result ok

# Records that cannot be judged

test mode_step-2.1 {no record} -body {
    mode_step::measure [support::scratch] 0.01
} -returnCodes error -match glob -result {missing file */mode_step.dat}

test mode_step-2.2 {a field that is not a number} -body {
    set dir [case kicks $kicks]
    support::edit_line [file join $dir mode_step.dat] 400 " 9.9e-08 1.2 0.0 0.0 0.53 0.57 x 0.57"
    mode_step::measure $dir 0.01
} -returnCodes error -result {mode_step.dat: line 400: 'x' is not a number}

test mode_step-2.3 {a row cut short} -body {
    set dir [case kicks $kicks]
    support::edit_line [file join $dir mode_step.dat] 400 " 9.9e-08 1.2 0.0 0.0 0.53"
    mode_step::measure $dir 0.01
} -returnCodes error -result {mode_step.dat: line 400 has 5 fields, the header has 8}

test mode_step-2.4 {an empty record} -body {
    set dir [support::scratch]
    support::write_text [file join $dir mode_step.dat] ""
    mode_step::measure $dir 0.01
} -returnCodes error -result {mode_step.dat: empty file}

test mode_step-2.5 {a missing output} -body {
    mode_step::measure [case kicks $kicks skip bbq_n] 0.01
} -returnCodes error -result {mode_step.dat: no column bbq_n (has time, vdd, bw20, bw80, bbi_p, bbi_n, bbq_p)}

test mode_step-2.6 {time that runs backwards} -body {
    set dir [case kicks $kicks]
    support::edit_line [file join $dir mode_step.dat] 400 " 1e-08 1.2 0.0 0.0 0.53 0.57 0.531 0.569"
    mode_step::measure $dir 0.01
} -returnCodes error -result {mode_step.dat: time not increasing at data row 399}

test mode_step-2.7 {an output that rings to the end of its step} -body {
    mode_step::measure [case kicks [dict replace $kicks 3 {{cmQ ring 5e-3 50e6}}]] 0.01
} -returnCodes error -result {mode_step.dat: cm_q never enters the 0.384 mV band in the 200 ns step 40_to_80}

test mode_step-2.8 {a late excursion in the second half of a step} -body {
    mode_step::measure [case kicks [dict replace $kicks 4 {{dmI bump 2e-3 150e-9}}]] 0.01
} -returnCodes error -result {mode_step.dat: the 200 ns step 80_to_20 is too short to judge, dm_i settles only at 151.6 ns}

test mode_step-2.9 {a record that ends soon after its last change} -body {
    mode_step::measure [case kicks $kicks stop [expr {6*$dwell + 15e-9}]] 0.01
} -returnCodes error -match glob -result {mode_step.dat: the 14.8 ns step 80_to_40 is too short to judge, cm_q settles only at * ns}

test mode_step-2.10 {lines that cross 5 ns apart make two short steps} -body {
    mode_step::measure [case kicks $kicks skew 5e-9] 0.01
} -returnCodes error -match glob -result {mode_step.dat: * step 80_to_40 is too short to judge*}

test mode_step-2.11 {static mode lines} -body {
    mode_step::measure [case sequence {40 40}] 0.01
} -returnCodes error -result {mode_step.dat: the mode lines never change}

test mode_step-2.12 {a record without two of the changes} -body {
    mode_step::measure [case sequence {40 20 40 80 40 20 40}] 0.01
} -returnCodes error -result {mode_step.dat: the record has no change from 20 MHz to 80 MHz}

test mode_step-2.13 {both lines high} -body {
    set dir [case kicks $kicks]
    set path [file join $dir mode_step.dat]
    set data [wrdata::load $path]
    set bw80 [lmap time [dict get $data columns time] value [dict get $data columns bw80] {
        expr {$time > 250e-9 && $time < 300e-9 ? 1.2 : $value}
    }]
    dict set data columns bw80 $bw80
    set columns [list]
    foreach name [dict get $data names] {
        lappend columns $name [dict get $data columns $name]
    }
    support::write $path $columns
    mode_step::measure $dir 0.01
} -returnCodes error -result {mode_step.dat: BW20 and BW80 are both high after the change at 250.1 ns}

# Command line

test mode_step-3.1 {run as a program} -body {
    lassign [support::run mode_step -dir [case kicks $kicks]] code output errors
    set figures [support::figures $output]
    list $code [support::check $figures $known 0.01] [dict size $figures] \
        [string match "*40_to_20 at 200.2 ns settles in*" $errors]
} -result {0 ok 14 1}

test mode_step-3.2 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run mode_step -dir [support::scratch]] 0] \
        [lindex [support::run mode_step -dir [case kicks $kicks] -band 0] 0] \
        [lindex [support::run mode_step -dir [case kicks $kicks] -band 1.5] 0] \
        [lindex [support::run mode_step -dir /tmp extra] 0] \
        [lindex [support::run mode_step -help] 0]
} -result {1 2 2 2 2}

support::cleanup
cleanupTests
