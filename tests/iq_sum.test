# iq_sum.tcl: I/Q gain mismatch from transconductor and test-mode runs

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use iq_sum

# gm.dat from the .ac: I and Q tap currents, flat unless a slope is given
proc make_gm {dir ii iq {freqs {6.01e9 6.02e9 6.03e9}}} {
    support::write [file join $dir gm.dat] [list frequency $freqs \
        ii [lmap f $freqs {set ii}] iq [lmap f $freqs {set iq}]]
}

# tm.dat at 20 MHz: differential outputs split unevenly between P and N
proc make_tm {dir outI outQ {freqs {19e6 20e6 21e6}}} {
    support::write [file join $dir tm.dat] [list frequency $freqs \
        bbi_p [lmap f $freqs {wrdata::cscale $outI 0.8}] bbi_n [lmap f $freqs {wrdata::cscale $outI -0.2}] \
        bbq_p [lmap f $freqs {wrdata::cscale $outQ 0.4}] bbq_n [lmap f $freqs {wrdata::cscale $outQ -0.6}]]
}

# gm_switch.dat: 10 ns record at 2.5 ps, the tones at 6.1 GHz under a large LO leak at 6.0 GHz
proc make_switch {dir ampI phaseI ampQ phaseQ {stop 10e-9}} {
    set pi [expr {acos(-1.0)}]
    set times [list]
    set ii [list]
    set iq [list]
    for {set k 0} {$k*2.5e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k*2.5e-12}]
        lappend times $t
        set leak [expr {0.2*cos(2.0*$pi*6e9*$t)}]
        lappend ii [expr {$ampI*cos(2.0*$pi*6.1e9*$t + $phaseI*$pi/180.0) + $leak}]
        lappend iq [expr {$ampQ*cos(2.0*$pi*6.1e9*$t + $phaseQ*$pi/180.0) - $leak}]
    }
    support::write [file join $dir gm_switch.dat] [list time $times ii $ii iq $iq]
}

proc case {ii iq outI outQ} {
    set dir [support::scratch]
    make_gm $dir $ii $iq
    make_tm $dir $outI $outQ
    return $dir
}

proc measure {dir} {
    iq_sum::measure $dir 6.02e9 20e6
}

set gmError [expr {20.0*log10(1.03)}]
set tmError [expr {20.0*log10(1.0/0.985)}]
set expected [list gain_err_db [expr {$gmError + $tmError}] gm_err_db $gmError tm_err_db $tmError]

test iq_sum-1.1 {known currents and outputs} -body {
    set dir [case [support::polar 10.3e-3 20] [support::polar 10e-3 110] \
        [support::polar 0.985 -10] [support::polar 1.0 80]]
    support::check [measure $dir] $expected 1e-6
} -result ok

test iq_sum-1.2 {the larger side swapped in both parts gives the same figures} -body {
    set dir [case [support::polar 10e-3 20] [support::polar 10.3e-3 110] \
        [support::polar 1.0 -10] [support::polar 0.985 80]]
    support::check [measure $dir] $expected 1e-6
} -result ok

test iq_sum-1.3 {opposite signs of the two parts still add} -body {
    set dir [case {10.3e-3 0.0} {10e-3 0.0} {1.0 0.0} {0.985 0.0}]
    support::check [measure $dir] $expected 1e-6
} -result ok

test iq_sum-1.4 {a factor of two in one current reads 6.02 dB} -body {
    set dir [case {20e-3 0.0} {10e-3 0.0} {1.0 0.0} {1.0 0.0}]
    support::check [measure $dir] [list gm_err_db [expr {20.0*log10(2.0)}] tm_err_db 0.0] 1e-6
} -result ok

test iq_sum-1.5 {currents read between sweep points} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    set freqs {5.9e9 6.0e9 6.04e9 6.1e9}
    # currents linear in frequency, exact under interpolation
    set ii [lmap f $freqs {list [expr {10e-3 + ($f - 6e9)*5e-11}] 0.0}]
    set iq [lmap f $freqs {list [expr {10e-3 - ($f - 6e9)*5e-11}] 0.0}]
    support::write [file join $dir gm.dat] [list frequency $freqs ii $ii iq $iq]
    support::check [measure $dir] [list gm_err_db [expr {20.0*log10(11e-3/9e-3)}]] 1e-6
} -result ok

test iq_sum-1.6 {switching currents from a transient record} -body {
    set dir [support::scratch]
    make_switch $dir 10.3e-3 20 10e-3 110
    support::check [iq_sum::switching $dir 6.1e9 6e9] [list gm_switch_err_db $gmError] 1e-6
} -result ok

test iq_sum-1.7 {switching record with the larger side swapped} -body {
    set dir [support::scratch]
    make_switch $dir 10e-3 20 10.3e-3 110
    support::check [iq_sum::switching $dir 6.1e9 6e9] [list gm_switch_err_db $gmError] 1e-6
} -result ok

# Missing and garbled input

test iq_sum-2.1 {missing gm.dat} -body {
    set dir [support::scratch]
    make_tm $dir {1.0 0.0} {1.0 0.0}
    measure $dir
} -returnCodes error -match glob -result {missing file *gm.dat}

test iq_sum-2.2 {missing tm.dat} -body {
    set dir [support::scratch]
    make_gm $dir {1.0 0.0} {1.0 0.0}
    measure $dir
} -returnCodes error -match glob -result {missing file *tm.dat}

test iq_sum-2.3 {gm.dat at the wrong frequency} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    make_gm $dir {1.0 0.0} {1.0 0.0} {6.0e9 6.01e9}
    measure $dir
} -returnCodes error -match glob -result {gm.dat frequency: 6.02e+09 lies outside*}

test iq_sum-2.4 {tm.dat without bbq_n} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    support::write [file join $dir tm.dat] {frequency {20e6} bbi_p {{1 0}} bbi_n {{1 0}} bbq_p {{1 0}}}
    measure $dir
} -returnCodes error -match glob -result {tm.dat: no column bbq_n *}

test iq_sum-2.5 {a dead Q transconductor fails} -body {
    measure [case {1.0 0.0} {0.0 0.0} {1.0 0.0} {1.0 0.0}]
} -returnCodes error -result {Q current is zero, no dB value}

test iq_sum-2.6 {garbled gm.dat} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    support::write_text [file join $dir gm.dat] " frequency ii ii iq iq\n 6.01e9 1 0 1 0\n 6.02e9 1 0\n"
    measure $dir
} -returnCodes error -result {gm.dat: line 3 has 3 fields, the header has 5}

test iq_sum-2.7 {gm.dat with real currents is refused} -body {
    set dir [case {1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}]
    support::write [file join $dir gm.dat] {frequency {6.01e9 6.03e9} ii {1 1} iq {1 1}}
    measure $dir
} -returnCodes error -match glob -result {gm.dat: *}

test iq_sum-2.8 {switching record not a whole number of periods} -body {
    set dir [support::scratch]
    make_switch $dir 1.0 0 1.0 0 9e-9
    iq_sum::switching $dir 6.1e9 6e9
} -returnCodes error -match glob -result {*not a whole number of periods*}

test iq_sum-2.9 {missing gm_switch.dat} -body {
    iq_sum::switching [support::scratch] 6.1e9 6e9
} -returnCodes error -match glob -result {missing file *gm_switch.dat}

# Command line

test iq_sum-3.1 {run as a program} -body {
    set dir [case [support::polar 10.3e-3 20] [support::polar 10e-3 110] \
        [support::polar 0.985 -10] [support::polar 1.0 80]]
    lassign [support::run iq_sum -dir $dir] code output errors
    list $code [support::check [support::figures $output] $expected 1e-5] [llength [split $output \n]]
} -result {0 ok 3}

test iq_sum-3.2 {switching mode as a program} -body {
    set dir [support::scratch]
    make_switch $dir 10.3e-3 20 10e-3 110
    lassign [support::run iq_sum -switching -dir $dir] code output errors
    list $code [support::check [support::figures $output] [list gm_switch_err_db $gmError] 1e-5]
} -result {0 ok}

test iq_sum-3.3 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run iq_sum -dir [support::scratch]] 0] [lindex [support::run iq_sum -help] 0] \
        [lindex [support::run iq_sum -dir /tmp -fgm x] 0] [lindex [support::run iq_sum -dir /tmp stray] 0] \
        [lindex [support::run iq_sum -switching -dir /tmp -ftm 1] 0]
} -result {1 2 2 2 2}

support::cleanup
cleanupTests
