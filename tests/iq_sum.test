# iq_sum.tcl: I/Q gain mismatch from transconductor and test-mode runs

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use iq_sum

# gm.dat: 10 ns record at 2.5 ps, the tones at 6.1 GHz under a large LO leak at 6.0 GHz
proc make_gm {dir ampI phaseI ampQ phaseQ {stop 10e-9}} {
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
    support::write [file join $dir gm.dat] [list time $times ii $ii iq $iq]
}

# gm_static.dat at one point: I and Q currents from the .ac
proc make_static {dir ii iq {freqs {6.02e9}}} {
    support::write [file join $dir gm_static.dat] [list frequency $freqs \
        ii [lmap f $freqs {set ii}] iq [lmap f $freqs {set iq}]]
}

# tm.dat at 20 MHz: differential outputs split unevenly between P and N
proc make_tm {dir outI outQ {freqs {20e6}}} {
    support::write [file join $dir tm.dat] [list frequency $freqs \
        bbi_p [lmap f $freqs {wrdata::cscale $outI 0.8}] bbi_n [lmap f $freqs {wrdata::cscale $outI -0.2}] \
        bbq_p [lmap f $freqs {wrdata::cscale $outQ 0.4}] bbq_n [lmap f $freqs {wrdata::cscale $outQ -0.6}]]
}

proc case {ampI ampQ outI outQ} {
    set dir [support::scratch]
    make_gm $dir $ampI 20 $ampQ 110
    make_static $dir {2.0 0.0} {1.0 0.0}
    make_tm $dir $outI $outQ
    return $dir
}

proc measure {dir} {
    iq_sum::measure $dir 6.1e9 6e9 6.02e9 20e6
}

set gmError [expr {20.0*log10(1.03)}]
set tmError [expr {20.0*log10(1.0/0.985)}]
set staticError [expr {20.0*log10(2.0)}]
set expected [list gain_err_db [expr {$gmError + $tmError}] gm_err_db $gmError tm_err_db $tmError \
    gm_static_err_db $staticError]

test iq_sum-1.1 {known currents and outputs} -body {
    set dir [case 10.3e-3 10e-3 [support::polar 0.985 -10] [support::polar 1.0 80]]
    support::check [measure $dir] $expected 1e-6
} -result ok

test iq_sum-1.2 {the larger side swapped in both parts gives the same figures} -body {
    set dir [case 10e-3 10.3e-3 [support::polar 1.0 -10] [support::polar 0.985 80]]
    support::check [measure $dir] $expected 1e-6
} -result ok

test iq_sum-1.3 {opposite signs of the two parts still add} -body {
    set dir [case 10.3e-3 10e-3 [support::polar 1.0 0] [support::polar 0.985 0]]
    support::check [measure $dir] $expected 1e-6
} -result ok

test iq_sum-1.4 {a factor of two in one current reads 6.02 dB} -body {
    set dir [case 20e-3 10e-3 {1.0 0.0} {1.0 0.0}]
    support::check [measure $dir] [list gm_err_db [expr {20.0*log10(2.0)}] tm_err_db 0.0] 1e-6
} -result ok

test iq_sum-1.5 {static currents read between sweep points} -body {
    set dir [case 10e-3 10e-3 {1.0 0.0} {1.0 0.0}]
    set freqs {5.9e9 6.0e9 6.04e9 6.1e9}
    # currents linear in frequency, exact under interpolation
    set ii [lmap f $freqs {list [expr {10e-3 + ($f - 6e9)*5e-11}] 0.0}]
    set iq [lmap f $freqs {list [expr {10e-3 - ($f - 6e9)*5e-11}] 0.0}]
    support::write [file join $dir gm_static.dat] [list frequency $freqs ii $ii iq $iq]
    support::check [measure $dir] [list gm_static_err_db [expr {20.0*log10(11e-3/9e-3)}] gm_err_db 0.0] 1e-6
} -result ok

# Missing and garbled input

test iq_sum-2.1 {missing gm.dat} -body {
    set dir [support::scratch]
    make_static $dir {1.0 0.0} {1.0 0.0}
    make_tm $dir {1.0 0.0} {1.0 0.0}
    measure $dir
} -returnCodes error -match glob -result {missing file *gm.dat}

test iq_sum-2.2 {missing tm.dat} -body {
    set dir [support::scratch]
    make_gm $dir 1.0 0 1.0 0
    make_static $dir {1.0 0.0} {1.0 0.0}
    measure $dir
} -returnCodes error -match glob -result {missing file *tm.dat}

test iq_sum-2.3 {missing gm_static.dat} -body {
    set dir [support::scratch]
    make_gm $dir 1.0 0 1.0 0
    make_tm $dir {1.0 0.0} {1.0 0.0}
    measure $dir
} -returnCodes error -match glob -result {missing file *gm_static.dat}

test iq_sum-2.4 {gm.dat not a whole number of periods} -body {
    set dir [case 1.0 1.0 {1.0 0.0} {1.0 0.0}]
    make_gm $dir 1.0 0 1.0 0 9e-9
    measure $dir
} -returnCodes error -match glob -result {*not a whole number of periods*}

test iq_sum-2.5 {gm_static.dat at the wrong frequency} -body {
    set dir [case 1.0 1.0 {1.0 0.0} {1.0 0.0}]
    make_static $dir {1.0 0.0} {1.0 0.0} {6.0e9}
    measure $dir
} -returnCodes error -match glob -result {gm_static.dat frequency: 6.02e+09 lies outside*}

test iq_sum-2.6 {tm.dat without bbq_n} -body {
    set dir [case 1.0 1.0 {1.0 0.0} {1.0 0.0}]
    support::write [file join $dir tm.dat] {frequency {20e6} bbi_p {{1 0}} bbi_n {{1 0}} bbq_p {{1 0}}}
    measure $dir
} -returnCodes error -match glob -result {tm.dat: no column bbq_n *}

test iq_sum-2.7 {a dead Q transconductor reads far above any limit} -body {
    expr {[dict get [measure [case 1.0 0.0 {1.0 0.0} {1.0 0.0}]] gm_err_db] > 100.0}
} -result 1

test iq_sum-2.8 {garbled gm.dat} -body {
    set dir [case 1.0 1.0 {1.0 0.0} {1.0 0.0}]
    support::write_text [file join $dir gm.dat] " time ii iq\n 0 1 0\n 2.5e-12 1\n"
    measure $dir
} -returnCodes error -result {gm.dat: line 3 has 2 fields, the header has 3}

# Command line

test iq_sum-3.1 {run as a program} -body {
    set dir [case 10.3e-3 10e-3 [support::polar 0.985 -10] [support::polar 1.0 80]]
    lassign [support::run iq_sum -dir $dir] code output errors
    list $code [support::check [support::figures $output] $expected 1e-5] [llength [split $output \n]]
} -result {0 ok 4}

test iq_sum-3.2 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run iq_sum -dir [support::scratch]] 0] [lindex [support::run iq_sum -help] 0] \
        [lindex [support::run iq_sum -dir /tmp -fgm x] 0] [lindex [support::run iq_sum -dir /tmp stray] 0]
} -result {1 2 2 2}

support::cleanup
cleanupTests
