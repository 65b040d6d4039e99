# settle.tcl: settling time of start-up records

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use settle

# 10 us record in 5 ns steps
set times [support::range 0.0 5e-9 2001]

# Piecewise-linear waveform through the given {time value} corners
proc pwl {times corners} {
    set xs [lmap corner $corners {lindex $corner 0}]
    set ys [lmap corner $corners {lindex $corner 1}]
    lmap time $times {wrdata::interp $xs $ys $time pwl}
}

# Output held at 1.0 V, falling to 0.5 V between 2 and 3 us: it enters
# the 5 mV band at 0.505 V, at 2.99 us
set ramp [pwl $times {{0 1.0} {2e-6 1.0} {3e-6 0.5} {10e-6 0.5}}]
# Output with a 10 mV undershoot at 4 us, back in the band at 4.0025 us
set dip [pwl $times {{0 0.55} {3.995e-6 0.55} {4e-6 0.54} {4.005e-6 0.55} {10e-6 0.55}}]
set flat [lmap time $times {expr {0.25}}]

proc write_start {path times args} {
    support::write $path [concat [list time $times] $args]
}

test settle-1.1 {exponential settling against its closed form} -body {
    set tau 0.5e-6
    set column [lmap t $times {expr {0.55*(1.0 - exp(-$t/$tau))}}]
    set dir [support::scratch]
    write_start [file join $dir start_ramp.dat] $times bbi_p $column
    set final [lindex $column end]
    set expected [expr {-$tau*log((0.55 - $final + 0.005)/0.55)*1e6}]
    support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] $expected 1e-3
} -result ok

test settle-1.2 {last column to settle sets the time, in either column order} -body {
    set result {}
    foreach order {{ramp dip} {dip ramp}} {
        set dir [support::scratch]
        lassign $order first second
        write_start [file join $dir start_ramp.dat] $times bbi_p [set $first] vicm $flat bbq_n [set $second]
        lappend result [support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] 4.0025 1e-6]
    }
    set result
} -result {ok ok}

test settle-1.3 {worst over files, in either file order} -body {
    set result {}
    foreach order {{ramp dip} {dip ramp}} {
        set dir [support::scratch]
        lassign $order first second
        write_start [file join $dir start_a.dat] $times bbi_p [set $first]
        write_start [file join $dir start_b.dat] $times bbi_p [set $second]
        lappend result [support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] 4.0025 1e-6]
    }
    set result
} -result {ok ok}

test settle-1.4 {the ramp alone settles at 2.99 us} -body {
    set dir [support::scratch]
    write_start [file join $dir start_ramp.dat] $times bbi_p $ramp vicm $flat
    support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] 2.99 1e-6
} -result ok

test settle-1.5 {a rising approach settles the same as a falling one} -body {
    set dir [support::scratch]
    write_start [file join $dir start_up.dat] $times bbi_p [lmap v $ramp {expr {1.5 - $v}}]
    support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] 2.99 1e-6
} -result ok

test settle-1.6 {an output still moving in the last 10% counts the full length} -body {
    set dir [support::scratch]
    set late [pwl $times {{0 0.55} {9.5e-6 0.55} {9.6e-6 0.60} {10e-6 0.60}}]
    write_start [file join $dir start_ramp.dat] $times bbi_p $ramp bbi_n $late
    support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] 10.0 1e-9
} -result ok

test settle-1.7 {a record settled from its first sample gives zero} -body {
    set dir [support::scratch]
    write_start [file join $dir start_ramp.dat] $times vicm $flat
    lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1
} -result 0.0

test settle-1.8 {a record starting late is timed from its first sample} -body {
    set dir [support::scratch]
    write_start [file join $dir start_ramp.dat] [lmap t $times {expr {$t + 1e-6}}] bbi_p $ramp
    support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] 2.99 1e-6
} -result ok

test settle-1.9 {non-uniform time steps} -body {
    set sparse [lmap t $times {expr {$t*$t/10e-6}}]
    set column [pwl $sparse {{0 1.0} {2e-6 1.0} {3e-6 0.5} {10e-6 0.5}}]
    set dir [support::scratch]
    write_start [file join $dir start_ramp.dat] $sparse bbi_p $column
    support::near [lindex [settle::measure $dir {settle_us start_*.dat} 5e-3] 1] 2.99 1e-6
} -result ok

# Missing and garbled input

test settle-2.1 {a glob that matches nothing fails} -body {
    settle::measure [support::scratch] {settle_us start_*.dat} 5e-3
} -returnCodes error -match glob -result {no file matches start_\*.dat in *}

test settle-2.2 {no time column} -body {
    set dir [support::scratch]
    support::write [file join $dir start_a.dat] [list t $times bbi_p $ramp]
    settle::measure $dir {settle_us start_*.dat} 5e-3
} -returnCodes error -match glob -result {start_a.dat: no column time *}

test settle-2.3 {time column alone} -body {
    set dir [support::scratch]
    support::write [file join $dir start_a.dat] [list time $times]
    settle::measure $dir {settle_us start_*.dat} 5e-3
} -returnCodes error -result {start_a.dat: no output column beside time}

test settle-2.4 {time running backwards} -body {
    set dir [support::scratch]
    write_start [file join $dir start_a.dat] $times bbi_p $ramp
    support::edit_line [file join $dir start_a.dat] 100 " 1.0e-7 1.0"
    settle::measure $dir {settle_us start_*.dat} 5e-3
} -returnCodes error -result {start_a.dat: time runs backwards at data row 99}

test settle-2.5 {non-numeric field} -body {
    set dir [support::scratch]
    write_start [file join $dir start_a.dat] $times bbi_p $ramp
    support::edit_line [file join $dir start_a.dat] 100 " 4.95e-7 1.0V"
    settle::measure $dir {settle_us start_*.dat} 5e-3
} -returnCodes error -result {start_a.dat: line 100: '1.0V' is not a number}

test settle-2.6 {row of the wrong length} -body {
    set dir [support::scratch]
    write_start [file join $dir start_a.dat] $times bbi_p $ramp vicm $flat
    support::edit_line [file join $dir start_a.dat] 100 " 4.95e-7 1.0"
    settle::measure $dir {settle_us start_*.dat} 5e-3
} -returnCodes error -result {start_a.dat: line 100 has 2 fields, the header has 3}

test settle-2.7 {one empty file among the matches} -body {
    set dir [support::scratch]
    write_start [file join $dir start_a.dat] $times bbi_p $ramp
    support::write_text [file join $dir start_b.dat] ""
    settle::measure $dir {settle_us start_*.dat} 5e-3
} -returnCodes error -result {start_b.dat: empty file}

test settle-2.8 {a record of one instant} -body {
    set dir [support::scratch]
    support::write [file join $dir start_a.dat] {time {0.0 0.0} bbi_p {1.0 1.0}}
    settle::measure $dir {settle_us start_*.dat} 5e-3
} -returnCodes error -result {start_a.dat: the record has no length}

# Command line

test settle-3.1 {run as a program} -body {
    set dir [support::scratch]
    write_start [file join $dir start_ramp.dat] $times bbi_p $ramp
    write_start [file join $dir start_forced.dat] $times bbi_p $dip
    lassign [support::run settle -dir $dir settle_us=start_*.dat] code output errors
    list $code $output
} -result {0 {settle_us = 4.0025}}

test settle-3.2 {the full-length case says so on stderr} -body {
    set dir [support::scratch]
    set late [pwl $times {{0 0.55} {9.5e-6 0.55} {9.6e-6 0.60} {10e-6 0.60}}]
    write_start [file join $dir start_ramp.dat] $times bbi_n $late
    lassign [support::run settle -dir $dir settle_us=start_*.dat] code output errors
    list $code $output [string match "*start_ramp.dat: bbi_n is not settled over the last 10%*" $errors]
} -result {0 {settle_us = 10} 1}

test settle-3.3 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run settle -dir [support::scratch] settle_us=start_*.dat] 0] \
        [lindex [support::run settle -dir /tmp] 0] [lindex [support::run settle -dir /tmp start.dat] 0] \
        [lindex [support::run settle -help] 0] [lindex [support::run settle -band 0 a=b] 0]
} -result {1 2 2 2 2}

support::cleanup
cleanupTests
