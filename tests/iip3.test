# iip3.tcl: out-of-band IIP3 from the one-run image reference and two blockers

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use iip3

set lo 6e9

# Pin amplitude in V of a power in dBm into 50 ohm
proc amplitude {dbm} {
    expr {sqrt(2.0*50.0*1e-3*pow(10.0, $dbm/10.0))}
}

# Write a record: rf tones {frequency amplitude degrees}, and the I and Q
# differential tones, around a 0.55 V common mode; step 25 ps from zero
proc write_record {path rfTones iTones qTones {count 2000} {step 25e-12}} {
    set times [support::range 0.0 $step $count]
    set rf [support::cosines $times [concat $rfTones [list [list $::lo 0.1 0]]]]
    set bbi [support::cosines $times $iTones]
    set bbq [support::cosines $times $qTones]
    support::write $path [list time $times rf $rf \
        bbi_p [lmap d $bbi {expr {0.55 + 0.5*$d}}] bbi_n [lmap d $bbi {expr {0.55 - 0.5*$d}}] \
        bbq_p [lmap d $bbq {expr {0.55 + 0.5*$d}}] bbq_n [lmap d $bbq {expr {0.55 - 0.5*$d}}]]
}

# Build iip3.dat for I and Q gains in dB and an IIP3 target in dBm. The
# reference at LO - 20 MHz turns I + jQ forwards (Q lags I), the IM3 product
# at LO + 20 MHz backwards (Q leads I). qSign -1 swaps the Q outputs.
proc case {gainI gainQ target {qSign 1} {count 2000}} {
    set dir [support::scratch]
    set aref 2e-3
    set a1 0.030
    set a2 0.026
    set input [expr {($a1 + $a2)/2.0}]
    set im3 [expr {pow($input, 3)/pow([amplitude $target], 2)}]
    set tones {}
    foreach gain [list $gainI $gainQ] shift {0 1} sign [list 1 $qSign] {
        set g [expr {$sign*[support::from_db $gain]}]
        lappend tones [list [list 180e6 [expr {0.05*$a1}] 0] [list 340e6 [expr {0.02*$a2}] 45] \
            [list 20e6 [expr {$g*$aref}] [expr {70 - 90*$shift}]] \
            [list 20e6 [expr {$g*$im3}] [expr {33 + 90*$shift}]]]
    }
    write_record [file join $dir iip3.dat] \
        [list [list [expr {$::lo - 20e6}] $aref 15] [list [expr {$::lo + 180e6}] $a1 0] \
            [list [expr {$::lo + 340e6}] $a2 90]] {*}$tones $count
    return $dir
}

proc iip3_of {dir args} {
    lindex [iip3::measure $dir $::lo {180e6 340e6} {*}[expr {[llength $args] ? $args : [list {}]}]] 1
}

test iip3-1.1 {dBm of a pin amplitude into 50 ohm} -body {
    list [iip3::dbm 1.0] [format %.4f [iip3::dbm [amplitude -25.0]]]
} -result {10.0 -25.0000}

test iip3-1.2 {known intercepts} -body {
    list [support::near [iip3_of [case 30.0 30.0 3.0]] 3.0 1e-3] \
        [support::near [iip3_of [case 30.0 30.0 -5.9]] -5.9 1e-3] \
        [support::near [iip3_of [case 24.0 24.0 -5.9]] -5.9 1e-3]
} -result {ok ok ok}

test iip3-1.3 {the image reference and the IM3 product are told apart, not summed} -body {
    iip3::sidebands [list 1.0 0.0] [list 0.0 1.0]
} -result {1.0 0.0}

test iip3-1.4 {0.1 dB of I/Q gain error moves the figure by under 0.05 dB} -body {
    list [support::near [iip3_of [case 30.0 30.1 -5.9]] -5.9 0.05] \
        [support::near [iip3_of [case 30.1 30.0 -5.9]] -5.9 0.05]
} -result {ok ok}

test iip3-1.5 {the available power option does not change the figure} -body {
    support::near [iip3_of [case 30.0 30.0 3.0] -25] 3.0 1e-3
} -result ok

# With Q swapped the -44 dBm reference and the -51.4 dBm product trade places
test iip3-1.6 {Q of the wrong sign changes the result} -body {
    list [support::near [iip3_of [case 30.0 30.0 -5.9 -1]] -13.29 0.01] \
        [catch {iip3_of [case 30.0 30.0 3.0 -1]} message] $message
} -result {ok 1 {iip3.dat: IM3 product -18.79 dBm at the pin is not below the blockers' -21.06 dBm (I and Q swapped?)}}

# Missing and garbled input

test iip3-2.1 {missing iip3.dat} -body {
    set dir [case 30.0 30.0 3.0]
    file delete [file join $dir iip3.dat]
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -match glob -result {missing file *iip3.dat}

test iip3-2.2 {iip3.dat without bbq_n} -body {
    set dir [case 30.0 30.0 3.0]
    set times [support::range 0.0 25e-12 2000]
    support::write [file join $dir iip3.dat] [list time $times rf $times bbi_p $times bbi_n $times \
        bbq_p $times]
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -match glob -result {iip3.dat: no column bbq_n *}

test iip3-2.3 {record short of a whole period of 20 MHz} -body {
    iip3::measure [case 30.0 30.0 3.0 1 1990] $lo {180e6 340e6} {}
} -returnCodes error -match glob -result {iip3.dat: *not a whole number of periods*}

test iip3-2.4 {record sampled too slowly for the 6.34 GHz blocker} -body {
    set dir [case 30.0 30.0 3.0]
    set times [support::range 0.0 40e-12 1251]
    set values [lmap t $times {expr {0.0}}]
    support::write [file join $dir iip3.dat] [list time $times rf $values bbi_p $values \
        bbi_n $values bbq_p $values bbq_n $values]
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -match glob -result {iip3.dat: *fewer than 4 samples per period of 6.34e+09 Hz}

test iip3-2.5 {iip3.dat without rf} -body {
    set dir [case 30.0 30.0 3.0]
    set times [support::range 0.0 25e-12 2000]
    support::write [file join $dir iip3.dat] [list time $times bbi_p $times bbi_n $times \
        bbq_p $times bbq_n $times]
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -match glob -result {iip3.dat: no column rf *}

test iip3-2.6 {no reference tone at the pin} -body {
    set dir [case 30.0 30.0 3.0]
    write_record [file join $dir iip3.dat] [list [list [expr {$lo + 180e6}] 0.03 0] \
        [list [expr {$lo + 340e6}] 0.03 0]] {{20e6 0.01 0}} {{20e6 0.01 90}}
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -result {iip3.dat: no reference tone at the pin at 5.98e+09 Hz}

test iip3-2.7 {no image output} -body {
    set dir [case 30.0 30.0 3.0]
    write_record [file join $dir iip3.dat] [list [list [expr {$lo - 20e6}] 2e-3 0] \
        [list [expr {$lo + 180e6}] 0.03 0] [list [expr {$lo + 340e6}] 0.03 0]] \
        {{20e6 1e-3 0}} {{20e6 1e-3 90}}
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -result {iip3.dat: no image output at 2e+07 Hz}

test iip3-2.8 {no IM3 product} -body {
    set dir [case 30.0 30.0 3.0]
    write_record [file join $dir iip3.dat] [list [list [expr {$lo - 20e6}] 2e-3 0] \
        [list [expr {$lo + 180e6}] 0.03 0] [list [expr {$lo + 340e6}] 0.03 0]] \
        {{20e6 0.06 0}} {{20e6 0.06 -90}}
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -result {iip3.dat: no IM3 product at 2e+07 Hz}

test iip3-2.9 {non-numeric field} -body {
    set dir [case 30.0 30.0 3.0]
    support::edit_line [file join $dir iip3.dat] 20 " 4.75e-10 - 0 0 0 0"
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -result {iip3.dat: line 20: '-' is not a number}

test iip3-2.10 {no second blocker at the pin} -body {
    set dir [case 30.0 30.0 3.0]
    write_record [file join $dir iip3.dat] [list [list [expr {$lo - 20e6}] 2e-3 0] \
        [list [expr {$lo + 180e6}] 0.03 0]] {{20e6 0.06 0}} {{20e6 0.06 -90}}
    iip3::measure $dir $lo {180e6 340e6} {}
} -returnCodes error -result {iip3.dat: the blocker at 6.34e+09 Hz is not above the reference tone at the pin}

# Command line

test iip3-3.1 {run as a program} -body {
    lassign [support::run iip3 -dir [case 30.0 30.0 3.0]] code output errors
    list $code [support::check [support::figures $output] {iip3_dbm 3.0} 1e-3] [llength [split $output \n]]
} -result {0 ok 1}

test iip3-3.2 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run iip3 -dir [support::scratch]] 0] [lindex [support::run iip3 -help] 0] \
        [lindex [support::run iip3 -dir /tmp -offsets 180e6] 0] [lindex [support::run iip3 -dir /tmp -lo] 0] \
        [lindex [support::run iip3 -dir /tmp -offsets {180e6 400e6}] 0]
} -result {1 2 2 2 2}

support::cleanup
cleanupTests
