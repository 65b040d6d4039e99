# s11.tcl: input reflection from the source and pin voltages

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use s11

# Pin voltage for a given input impedance behind 50 ohm, source vs
proc pin_voltage {vs impedance} {
    wrdata::cmul $vs [wrdata::cdiv $impedance [wrdata::cadd $impedance {50.0 0.0}]]
}

proc reflection_db {impedance} {
    set gamma [wrdata::cdiv [wrdata::csub $impedance {50.0 0.0}] [wrdata::cadd $impedance {50.0 0.0}]]
    expr {20.0*log10([wrdata::cabs $gamma])}
}

# A parallel RLC input, resonant near 6 GHz, swept 4 to 8 GHz in 10 MHz steps
proc rlc {frequency} {
    set w [expr {2.0*acos(-1.0)*$frequency}]
    set admittance [list [expr {1.0/38.0}] [expr {$w*1.005e-12 - 1.0/($w*0.7e-9)}]]
    wrdata::cdiv {1.0 0.0} $admittance
}

proc make_s11 {dir freqs impedance {vs {2.0 0.6}}} {
    set source [lmap f $freqs {set vs}]
    set pin [lmap f $freqs {pin_voltage $vs [{*}$impedance $f]}]
    support::write [file join $dir s11.dat] [list frequency $freqs vs $source vpin $pin]
    return $dir
}

set freqs [support::range 4e9 10e6 401]
set base [make_s11 [support::scratch] $freqs rlc]
set expected [list s11_5g2_db [reflection_db [rlc 5.2e9]] s11_6g0_db [reflection_db [rlc 6.0e9]] \
    s11_6g8_db [reflection_db [rlc 6.8e9]]]

test s11-1.1 {S11 of a known RLC input at the three frequencies} -body {
    support::check [s11::measure $base] $expected 1e-5
} -result ok

test s11-1.2 {expected values differ enough to catch a swapped frequency} -body {
    lassign $expected - a - b - c
    expr {abs($a - $b) > 0.5 && abs($b - $c) > 0.5 && abs($a - $c) > 0.5}
} -result 1

test s11-1.3 {a near match gives a deep null, a short gives 0 dB} -body {
    proc near_match {f} { list [expr {50.01 + ($f - 6.0e9)*1e-8}] 0.0 }
    proc shorted {f} { list 0.0 0.0 }
    set a [s11::measure [make_s11 [support::scratch] $freqs near_match]]
    set b [s11::measure [make_s11 [support::scratch] $freqs shorted {1.0 0.0}]]
    list [support::near [dict get $a s11_6g0_db] [reflection_db [near_match 6.0e9]] 0.01] \
        [expr {[dict get $a s11_6g0_db] < -70}] [support::near [dict get $b s11_6g8_db] 0.0 1e-9]
} -result {ok 1 ok}

test s11-1.4 {an exact match is floored at -300 dB} -body {
    proc exact {f} { list 50.0 0.0 }
    dict get [s11::measure [make_s11 [support::scratch] $freqs exact {1.0 0.0}]] s11_5g2_db
} -result -300.0

test s11-1.5 {complex S11 interpolated between coarse points} -body {
    # S11 linear in frequency, so linear interpolation is exact
    set coarse {5.0e9 5.5e9 6.1e9 6.5e9 7.0e9}
    set vs {1.0 -1.0}
    set pin [lmap f $coarse {
        set gamma [list [expr {0.2 + ($f - 5e9)*1e-10}] [expr {-0.4 + ($f - 5e9)*2e-10}]]
        wrdata::cscale [wrdata::cmul $vs [wrdata::cadd $gamma {1.0 0.0}]] 0.5
    }]
    set dir [support::scratch]
    support::write [file join $dir s11.dat] [list frequency $coarse vs [lmap f $coarse {set vs}] vpin $pin]
    set result {}
    foreach {name f} {s11_5g2_db 5.2e9 s11_6g0_db 6.0e9 s11_6g8_db 6.8e9} {
        set level [expr {20.0*log10(hypot(0.2 + ($f - 5e9)*1e-10, -0.4 + ($f - 5e9)*2e-10))}]
        lappend result [support::near [dict get [s11::measure $dir] $name] $level 1e-6]
    }
    set result
} -result {ok ok ok}

# Missing and garbled input

test s11-2.1 {missing s11.dat} -body {
    s11::measure [support::scratch]
} -returnCodes error -match glob -result {missing file *s11.dat}

test s11-2.2 {sweep that starts above 5.2 GHz} -body {
    s11::measure [make_s11 [support::scratch] [support::range 5.5e9 10e6 200] rlc]
} -returnCodes error -match glob -result {s11.dat frequency: 5.2e+09 lies outside*}

test s11-2.3 {sweep that stops below 6.8 GHz} -body {
    s11::measure [make_s11 [support::scratch] [support::range 5e9 10e6 150] rlc]
} -returnCodes error -match glob -result {s11.dat frequency: 6.8e+09 lies outside*}

test s11-2.4 {vs written as a real column} -body {
    set dir [support::scratch]
    support::write [file join $dir s11.dat] [list frequency $freqs vs $freqs vpin [lmap f $freqs {list 1.0 0.0}]]
    s11::measure $dir
} -returnCodes error -result {s11.dat: column vs is real, complex expected}

test s11-2.5 {no vpin column} -body {
    set dir [support::scratch]
    support::write [file join $dir s11.dat] [list frequency $freqs vs [lmap f $freqs {list 1.0 0.0}]]
    s11::measure $dir
} -returnCodes error -match glob -result {s11.dat: no column vpin *}

test s11-2.6 {zero source voltage} -body {
    set dir [support::scratch]
    support::write [file join $dir s11.dat] [list frequency $freqs vs [lmap f $freqs {list 0.0 0.0}] \
        vpin [lmap f $freqs {list 1.0 0.0}]]
    s11::measure $dir
} -returnCodes error -result {division by a zero complex value}

test s11-2.7 {frequency out of order} -body {
    set dir [make_s11 [support::scratch] $freqs rlc]
    support::edit_line [file join $dir s11.dat] 10 " 3.0e9 1 0 1 0"
    s11::measure $dir
} -returnCodes error -result {s11.dat: frequency not increasing at data row 9}

test s11-2.8 {garbled row} -body {
    set dir [make_s11 [support::scratch] $freqs rlc]
    support::edit_line [file join $dir s11.dat] 10 " 4.09e9 1 0 1"
    s11::measure $dir
} -returnCodes error -result {s11.dat: line 10 has 4 fields, the header has 5}

# Command line

test s11-3.1 {run as a program} -body {
    lassign [support::run s11 -dir $base] code output errors
    list $code [support::check [support::figures $output] $expected 1e-4] [llength [split $output \n]]
} -result {0 ok 3}

test s11-3.2 {missing file exits 1, usage exits 2} -body {
    list [lindex [support::run s11 -dir [support::scratch]] 0] [lindex [support::run s11 -help] 0] \
        [lindex [support::run s11 -dir $base -f 6e9] 0]
} -result {1 2 2}

support::cleanup
cleanupTests
