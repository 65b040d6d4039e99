# rx_tones.tcl: conversion gain, filter shape, quadrature, test-mode match

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use rx_tones

# Per offset: RF pin amplitude and phase, then I gain (dB) and phase shift, Q gain and phase shift
set nominal {
    20e6  {2e-3   10  30.0  40  31.0  132}
    40e6  {1.5e-3 -20 29.0  -5  29.5  85}
    200e6 {3e-3   50  8.0  -60  10.0  30}
}
# Test-mode |BBd/tst| in dB at each offset, I then Q
set nominalTest {
    20e6  {5.0 5.0}
    40e6  {4.2 3.9}
    200e6 {-16.0 -16.5}
}
set expected {
    gain_20m_db 30.0 droop_40m_db 1.5 rej_200m_db 21.0 iq_phase_err_deg 2.0
    tm_match_40m_db 0.4 tm_match_200m_db 1.0 gain_20m_i_db 30.0 gain_20m_q_db 31.0
}

# Swap the I and Q entries of a tone or test-mode table
proc swap_iq {table} {
    dict map {offset entry} $table {
        if {[llength $entry] == 6} {
            lassign $entry amplitude phase gI pI gQ pQ
            list $amplitude $phase $gQ $pI $gI $pQ
        } else {
            lreverse $entry
        }
    }
}

# Write tones.dat: RF pin tones at LO+offset plus LO leakage, and each
# differential output around a 0.55 V common mode with LO feedthrough.
# count samples of step seconds from start; qSign -1 swaps BBQ_P and BBQ_N.
proc make_tones {dir table {lo 6e9} {count 2000} {step 25e-12} {start 0.0} {qSign 1}} {
    set times [support::range $start $step $count]
    set rfTones [list [list $lo 0.2 0]]
    set iTones [list]
    set qTones [list]
    dict for {offset entry} $table {
        lassign $entry amplitude phase gI pI gQ pQ
        lappend rfTones [list [expr {$lo + $offset}] $amplitude $phase]
        lappend iTones [list $offset [expr {$amplitude*[support::from_db $gI]}] [expr {$phase + $pI}]]
        lappend qTones [list $offset [expr {$amplitude*[support::from_db $gQ]}] [expr {$phase + $pQ}]]
    }
    set rf [support::cosines $times $rfTones]
    set feed [support::cosines $times [list [list $lo 5e-3 20]] 0.55]
    set leak [support::cosines $times [list [list $lo 1e-3 -70]]]
    set bbi [support::cosines $times $iTones]
    set bbq [support::cosines $times $qTones]
    set columns [list time $times rf $rf \
        bbi_p [lmap c $feed d $bbi l $leak {expr {$c + 0.5*$d + $l}}] \
        bbi_n [lmap c $feed d $bbi {expr {$c - 0.5*$d}}] \
        bbq_p [lmap c $feed d $bbq {expr {$c + 0.5*$qSign*$d}}] \
        bbq_n [lmap c $feed d $bbq {expr {$c - 0.5*$qSign*$d}}]]
    support::write [file join $dir tones.dat] $columns
}

# Write testmode.dat from 20 to 200 MHz in 1 MHz steps. The response runs
# piecewise linear in dB between the table's offsets, with a phase ramp, and
# splits unevenly between P and N.
proc make_testmode {dir table {freqs {}}} {
    if {$freqs eq {}} {
        set freqs [support::range 20e6 1e6 181]
    }
    set anchors [lsort -real [dict keys $table]]
    set tst [lmap f $freqs {support::polar 0.8 30}]
    foreach channel {0 1} name {i q} {
        set levels [lmap anchor $anchors {lindex [dict get $table $anchor] $channel}]
        set p [list]
        set n [list]
        foreach f $freqs t $tst {
            set level [wrdata::interp $anchors $levels $f "test"]
            set response [wrdata::cmul [support::polar [support::from_db $level] [expr {-$f/1e6}]] $t]
            lappend p [wrdata::cscale $response 0.7]
            lappend n [wrdata::cscale $response -0.3]
        }
        set bb${name}_p $p
        set bb${name}_n $n
    }
    support::write [file join $dir testmode.dat] [list frequency $freqs tst $tst \
        bbi_p $bbi_p bbi_n $bbi_n bbq_p $bbq_p bbq_n $bbq_n]
}

proc case {table testTable args} {
    set dir [support::scratch]
    make_tones $dir $table {*}$args
    make_testmode $dir $testTable
    return $dir
}

set base [case $nominal $nominalTest]

# Known answers

test rx_tones-1.1 {every figure from a known three-tone record} -body {
    support::check [rx_tones::measure $base 6e9 {20e6 40e6 200e6}] $expected 1e-4
} -result ok

test rx_tones-1.2 {I and Q swapped: each worst is taken from the other channel} -body {
    set dir [case [swap_iq $nominal] [swap_iq $nominalTest]]
    support::check [rx_tones::measure $dir 6e9 {20e6 40e6 200e6}] \
        [dict merge $expected {gain_20m_i_db 31.0 gain_20m_q_db 30.0}] 1e-4
} -result ok

test rx_tones-1.3 {inclusive last sample gives the same figures} -body {
    set dir [case $nominal $nominalTest 6e9 2001]
    support::check [rx_tones::measure $dir 6e9 {20e6 40e6 200e6}] $expected 1e-4
} -result ok

test rx_tones-1.4 {a window starting after settling gives the same figures} -body {
    set dir [case $nominal $nominalTest 6e9 2001 25e-12 100e-9]
    support::check [rx_tones::measure $dir 6e9 {20e6 40e6 200e6}] $expected 1e-4
} -result ok

test rx_tones-1.5 {Q lagging I by 90 degrees is a 180 degree error} -body {
    set table [dict replace $nominal 20e6 {2e-3 10 30.0 40 31.0 -50}]
    set figures [rx_tones::measure [case $table $nominalTest] 6e9 {20e6 40e6 200e6}]
    support::near [dict get $figures iq_phase_err_deg] 180.0 1e-4
} -result ok

test rx_tones-1.6 {BBQ_P and BBQ_N swapped is a 180 degree error} -body {
    set dir [case $nominal $nominalTest 6e9 2000 25e-12 0.0 -1]
    set figures [rx_tones::measure $dir 6e9 {20e6 40e6 200e6}]
    list [support::near [dict get $figures iq_phase_err_deg] 178.0 1e-4] \
        [support::near [dict get $figures gain_20m_db] 30.0 1e-4]
} -result {ok ok}

test rx_tones-1.7 {Q short of 90 degrees gives the same error size} -body {
    set table [dict replace $nominal 20e6 {2e-3 10 30.0 40 31.0 127}]
    set figures [rx_tones::measure [case $table $nominalTest] 6e9 {20e6 40e6 200e6}]
    support::near [dict get $figures iq_phase_err_deg] 3.0 1e-4
} -result ok

test rx_tones-1.8 {gain is taken against each tone's own pin amplitude} -body {
    set table [dict replace $nominal 40e6 {6e-3 -20 29.0 -5 29.5 85}]
    support::check [rx_tones::measure [case $table $nominalTest] 6e9 {20e6 40e6 200e6}] $expected 1e-4
} -result ok

test rx_tones-1.9 {other LO and offsets through the options} -body {
    set table {10e6 {1e-3 0 20.0 0 21.0 90} 30e6 {1e-3 0 19.0 0 20.5 90} 100e6 {1e-3 0 5.0 0 4.0 90}}
    set dir [support::scratch]
    make_tones $dir $table 5.8e9 4000 25e-12
    make_testmode $dir {10e6 {0.0 0.0} 30e6 {-1.0 -1.5} 100e6 {-15.0 -15.0}} [support::range 10e6 1e6 91]
    support::check [rx_tones::measure $dir 5.8e9 {10e6 30e6 100e6}] {
        gain_20m_db 20.0 droop_40m_db 1.0 rej_200m_db 15.0 iq_phase_err_deg 0.0
        tm_match_40m_db 1.0 tm_match_200m_db 2.0 gain_20m_i_db 20.0 gain_20m_q_db 21.0
    } 1e-4
} -result ok

test rx_tones-1.10 {test-mode response between sweep points is interpolated} -body {
    set dir [support::scratch]
    set freqs {15e6 25e6 35e6 45e6 195e6 205e6}
    set tst [lmap f $freqs {list 0.5 0.0}]
    # response a + b f, exact under linear interpolation
    set response [lmap f $freqs {list [expr {1.0 + $f/1e8}] [expr {-$f/2e8}]}]
    set p [lmap r $response t $tst {wrdata::cmul $r $t}]
    set zero [lmap f $freqs {list 0.0 0.0}]
    support::write [file join $dir testmode.dat] \
        [list frequency $freqs tst $tst bbi_p $p bbi_n $zero bbq_p $zero bbq_n [lmap v $p {wrdata::cscale $v -1.0}]]
    set result [rx_tones::testmode $dir {20e6 40e6 200e6}]
    set problems {}
    foreach f {20e6 40e6 200e6} {
        set level [expr {20*log10(hypot(1.0 + $f/1e8, $f/2e8))}]
        foreach value [dict get $result $f] {
            if {[support::near $value $level 1e-6] ne "ok"} { lappend problems "$f: $value vs $level" }
        }
    }
    set problems
} -result {}

# Missing and garbled input

test rx_tones-2.1 {missing tones.dat} -body {
    set dir [support::scratch]
    make_testmode $dir $nominalTest
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {missing file *tones.dat}

test rx_tones-2.2 {missing testmode.dat} -body {
    set dir [support::scratch]
    make_tones $dir $nominal
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {missing file *testmode.dat}

test rx_tones-2.3 {empty tones.dat} -body {
    set dir [case $nominal $nominalTest]
    support::write_text [file join $dir tones.dat] ""
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -result {tones.dat: empty file}

test rx_tones-2.4 {tones.dat without bbq_n} -body {
    set dir [support::scratch]
    set times [support::range 0.0 25e-12 2000]
    support::write [file join $dir tones.dat] [list time $times rf $times bbi_p $times bbi_n $times bbq_p $times]
    make_testmode $dir $nominalTest
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {tones.dat: no column bbq_n *}

test rx_tones-2.5 {non-numeric field in tones.dat} -body {
    set dir [case $nominal $nominalTest]
    support::edit_line [file join $dir tones.dat] 500 " 1.2e-08 0.1 0.2 0.3 0.4 ?"
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -result {tones.dat: line 500: '?' is not a number}

test rx_tones-2.6 {row of the wrong length in tones.dat} -body {
    set dir [case $nominal $nominalTest]
    support::edit_line [file join $dir tones.dat] 500 " 1.2e-08 0.1 0.2 0.3 0.4"
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -result {tones.dat: line 500 has 5 fields, the header has 6}

test rx_tones-2.7 {record short of a whole period of 20 MHz} -body {
    rx_tones::measure [case $nominal $nominalTest 6e9 1996] 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {tones.dat: *not a whole number of periods*}

test rx_tones-2.8 {record sampled too slowly for the 6.2 GHz tone} -body {
    rx_tones::measure [case $nominal $nominalTest 6e9 1000 50e-12] 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {tones.dat: *fewer than 4 samples per period of 6.2e+09 Hz}

test rx_tones-2.9 {record not uniformly sampled} -body {
    set dir [case $nominal $nominalTest]
    support::edit_line [file join $dir tones.dat] 800 " 1.99900000e-08 0 0 0 0 0"
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {tones.dat: time not uniformly sampled*}

test rx_tones-2.10 {test-mode sweep that stops short of 200 MHz} -body {
    set dir [support::scratch]
    make_tones $dir $nominal
    make_testmode $dir $nominalTest [support::range 20e6 1e6 150]
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {testmode.dat frequency: 2e+08 lies outside*}

test rx_tones-2.11 {test-mode sweep written with real columns} -body {
    set dir [support::scratch]
    make_tones $dir $nominal
    set freqs [support::range 20e6 1e6 181]
    support::write [file join $dir testmode.dat] [list frequency $freqs tst $freqs bbi_p $freqs \
        bbi_n $freqs bbq_p $freqs bbq_n $freqs]
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -result {testmode.dat: column tst is real, complex expected}

test rx_tones-2.12 {no output at the reference offset} -body {
    set table [dict replace $nominal 20e6 {2e-3 10 -400.0 40 31.0 132}]
    set dir [case $table $nominalTest]
    # the generator cannot write an exact zero, so zero the differential by hand
    set data [wrdata::load [file join $dir tones.dat]]
    lassign [wrdata::require $data {time rf bbi_p bbq_p bbq_n} real] time rf p qp qn
    support::write [file join $dir tones.dat] [list time $time rf $rf bbi_p $p bbi_n $p bbq_p $qp bbq_n $qn]
    rx_tones::measure $dir 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {BBI at 2e+07 Hz is zero*}

# Command line

test rx_tones-3.1 {run as a program: only figure lines on stdout} -body {
    lassign [support::run rx_tones -dir $base] code output errors
    list $code [support::check [support::figures $output] $expected 1e-4] [llength [split $output \n]]
} -result {0 ok 8}

test rx_tones-3.2 {SIGNOFF_DIR is the default directory} -body {
    set ::env(SIGNOFF_DIR) $base
    lassign [support::run rx_tones] code output errors
    unset ::env(SIGNOFF_DIR)
    list $code [support::check [support::figures $output] $expected 1e-4]
} -result {0 ok}

test rx_tones-3.3 {missing file exits 1 with a message} -body {
    lassign [support::run rx_tones -dir [support::scratch]] code output errors
    list $code $output [string match "rx_tones: missing file *tones.dat*" $errors]
} -result {1 {} 1}

test rx_tones-3.4 {garbled file exits 1 and prints no figure} -body {
    set dir [case $nominal $nominalTest]
    support::edit_line [file join $dir testmode.dat] 3 " 2.1e7 x"
    lassign [support::run rx_tones -dir $dir] code output errors
    list $code $output
} -result {1 {}}

test rx_tones-3.5 {-help prints the usage and exits 2} -body {
    lassign [support::run rx_tones -help] code output errors
    list $code $output [string match "usage: tclsh scripts/rx_tones.tcl*" $errors]
} -result {2 {} 1}

test rx_tones-3.6 {unknown option, stray argument and two offsets exit 2} -body {
    list [lindex [support::run rx_tones -dir $base -window 3] 0] \
        [lindex [support::run rx_tones -dir $base extra] 0] \
        [lindex [support::run rx_tones -dir $base -offsets {20e6 40e6}] 0]
} -result {2 2 2}

test rx_tones-3.7 {in BW20 the tones sit at 10, 20 and 100 MHz and the figures name the mode} -body {
    set table {
        10e6  {2e-3   10  30.0  40  31.0  132}
        20e6  {1.5e-3 -20 29.0  -5  29.5  85}
        100e6 {3e-3   50  8.0  -60  10.0  30}
    }
    set dir [support::scratch]
    make_tones $dir $table 6e9 4000
    make_testmode $dir {10e6 {5.0 5.0} 20e6 {4.2 3.9} 100e6 {-16.0 -16.5}} [support::range 10e6 1e6 91]
    set ::env(SIGNOFF_BW) 20.0
    lassign [support::run rx_tones -dir $dir] code output errors
    unset ::env(SIGNOFF_BW)
    list $code [support::check [support::figures $output] {
        gain_bw20_db 30.0 droop_bw20_db 1.5 rej_bw20_db 21.0 iq_phase_err_bw20_deg 2.0
        tm_match_bw20_b_db 0.4 tm_match_bw20_5b_db 1.0 gain_bw20_i_db 30.0 gain_bw20_q_db 31.0
    } 1e-4] [string match "*gain_20m_db*" $output]
} -result {0 ok 0}

test rx_tones-3.8 {the default mode keeps its names, and an unknown mode exits 2} -body {
    set ::env(SIGNOFF_BW) 40.0
    lassign [support::run rx_tones -dir $base] code output errors
    unset ::env(SIGNOFF_BW)
    list $code [support::check [support::figures $output] $expected 1e-4] \
        [lindex [support::run rx_tones -dir $base -bw 30] 0] [lindex [support::run rx_tones -dir $base -bw x] 0]
} -result {0 ok 2 2}

support::cleanup
cleanupTests
