# iq_sum.tcl: I/Q gain mismatch from transconductor and test-mode runs

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use iq_sum

# gm.dat at one point: I and Q currents in A
proc make_gm {dir ii iq {freqs {6.02e9}}} {
    support::write [file join $dir gm.dat] [list frequency $freqs \
        ii [lmap f $freqs {set ii}] iq [lmap f $freqs {set iq}]]
}

# tm.dat at 20 MHz: differential outputs split unevenly between P and N
proc make_tm {dir outI outQ {freqs {20e6}}} {
    support::write [file join $dir tm.dat] [list frequency $freqs \
        bbi_p [lmap f $freqs {wrdata::cscale $outI 0.8}] bbi_n [lmap f $freqs {wrdata::cscale $outI -0.2}] \
        bbq_p [lmap f $freqs {wrdata::cscale $outQ 0.4}] bbq_n [lmap f $freqs {wrdata::cscale $outQ -0.6}]]
}

proc case {ii iq outI outQ} {
    set dir [support::scratch]
    make_gm $dir $ii $iq
    make_tm $dir $outI $outQ
    return $dir
}

set gmError [expr {20.0*log10(1.03)}]
set tmError [expr {20.0*log10(1.0/0.985)}]
set expected [list gain_err_db [expr {$gmError + $tmError}] gm_err_db $gmError tm_err_db $tmError]

test iq_sum-1.1 {known currents and outputs} -body {
    set dir [case [support::polar 10.3e-3 20] [support::polar 10e-3 110] \
        [support::polar 0.985 -10] [support::polar 1.0 80]]
    support::check [iq_sum::measure $dir 6.02e9 20e6] $expected 1e-6
} -result ok

test iq_sum-1.2 {the larger side swapped in both parts gives the same figures} -body {
    set dir [case [support::polar 10e-3 20] [support::polar 10.3e-3 110] \
        [support::polar 1.0 -10] [support::polar 0.985 80]]
    support::check [iq_sum::measure $dir 6.02e9 20e6] $expected 1e-6
} -result ok

test iq_sum-1.3 {opposite signs of the two parts still add} -body {
    set dir [case [support::polar 10.3e-3 0] [support::polar 10e-3 0] \
        [support::polar 1.0 0] [support::polar 0.985 0]]
    support::check [iq_sum::measure $dir 6.02e9 20e6] $expected 1e-6
} -result ok

test iq_sum-1.4 {values read between sweep points} -body {
    set dir [support::scratch]
    set freqs {5.9e9 6.0e9 6.04e9 6.1e9}
    # currents linear in frequency, exact under interpolation
    set ii [lmap f $freqs {list [expr {10e-3 + ($f - 6e9)*5e-11}] 0.0}]
    set iq [lmap f $freqs {list [expr {10e-3 - ($f - 6e9)*5e-11}] 0.0}]
    support::write [file join $dir gm.dat] [list frequency $freqs ii $ii iq $iq]
    make_tm $dir {1.0 0.0} {1.0 0.0} {10e6 30e6}
    set level [expr {20.0*log10(11e-3/9e-3)}]
    support::check [iq_sum::measure $dir 6.02e9 20e6] [list gm_err_db $level tm_err_db 0.0] 1e-6
} -result ok

# Missing and garbled input

test iq_sum-2.1 {missing gm.dat} -body {
    set dir [support::scratch]
    make_tm $dir {1.0 0.0} {1.0 0.0}
    iq_sum::measure $dir 6.02e9 20e6
} -returnCodes error -match glob -result {missing file *gm.dat}

test iq_sum-2.2 {missing tm.dat} -body {
    set dir [support::scratch]
    make_gm $dir {1.0 0.0} {1.0 0.0}
    iq_sum::measure $dir 6.02e9 20e6
} -returnCodes error -match glob -result {missing file *tm.dat}

test iq_sum-2.3 {gm.dat at the wrong frequency} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    make_gm $dir {1.0 0.0} {1.0 0.0} {6.0e9}
    iq_sum::measure $dir 6.02e9 20e6
} -returnCodes error -match glob -result {gm.dat frequency: 6.02e+09 lies outside*}

test iq_sum-2.4 {tm.dat without bbq_n} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    support::write [file join $dir tm.dat] {frequency {20e6} bbi_p {{1 0}} bbi_n {{1 0}} bbq_p {{1 0}}}
    iq_sum::measure $dir 6.02e9 20e6
} -returnCodes error -match glob -result {tm.dat: no column bbq_n *}

test iq_sum-2.5 {no Q current} -body {
    iq_sum::measure [case {1.0 0.0} {0.0 0.0} {1.0 0.0} {1.0 0.0}] 6.02e9 20e6
} -returnCodes error -result {Q current is zero, no dB value}

test iq_sum-2.6 {garbled gm.dat} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    support::write_text [file join $dir gm.dat] " frequency ii ii iq iq\n 6.02e9 1 0 1\n"
    iq_sum::measure $dir 6.02e9 20e6
} -returnCodes error -result {gm.dat: line 2 has 4 fields, the header has 5}

# Command line

test iq_sum-3.1 {run as a program} -body {
    set dir [case [support::polar 10.3e-3 20] [support::polar 10e-3 110] \
        [support::polar 0.985 -10] [support::polar 1.0 80]]
    lassign [support::run iq_sum -dir $dir] code output errors
    list $code [support::check [support::figures $output] $expected 1e-5] [llength [split $output \n]]
} -result {0 ok 3}

test iq_sum-3.2 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run iq_sum -dir [support::scratch]] 0] [lindex [support::run iq_sum -help] 0] \
        [lindex [support::run iq_sum -dir /tmp -fgm x] 0] [lindex [support::run iq_sum -dir /tmp stray] 0]
} -result {1 2 2 2}

support::cleanup
cleanupTests
