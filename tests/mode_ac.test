# mode_ac.tcl: droop and rejection of every baseband mode through the test path

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use mode_ac

# Write testmode_bwEDGE.dat from B/2 to 5 B in 181 steps. The response runs piecewise
# linear in dB between the anchors at B/2, B and 5 B, I then Q, with a phase ramp, and
# splits unevenly between P and N.
proc make_mode {dir edge levels} {
    set start [expr {$edge*0.5e6}]
    set freqs [support::range $start [expr {($edge*5e6 - $start)/180.0}] 181]
    set anchors [list $start [expr {$edge*1e6}] [expr {$edge*5e6}]]
    set tst [lmap f $freqs {support::polar 0.8 30}]
    foreach channel {0 1} name {i q} {
        set anchorLevels [lmap pair $levels {lindex $pair $channel}]
        set p [list]
        set n [list]
        foreach f $freqs t $tst {
            set level [wrdata::interp $anchors $anchorLevels $f test]
            set response [wrdata::cmul [support::polar [support::from_db $level] [expr {-$f/$edge/1e6}]] $t]
            lappend p [wrdata::cscale $response 0.7]
            lappend n [wrdata::cscale $response -0.3]
        }
        set bb${name}_p $p
        set bb${name}_n $n
    }
    support::write [file join $dir testmode_bw$edge.dat] [list frequency $freqs tst $tst \
        bbi_p $bbi_p bbi_n $bbi_n bbq_p $bbq_p bbq_n $bbq_n]
}

# Levels in dB at B/2, B and 5 B: {I Q} each
set shapes {
    20 {{12.0 12.0} {10.0 10.5} {-8.0 -7.0}}
    40 {{11.0 11.0} {9.5 9.0} {-9.0 -9.5}}
    80 {{10.0 10.0} {8.0 8.0} {-12.0 -12.0}}
}
set expected {
    droop_bw20_db 2.0 rej_bw20_db 19.0
    droop_bw40_db 2.0 rej_bw40_db 20.0
    droop_bw80_db 2.0 rej_bw80_db 22.0
}

proc case {shapes} {
    set dir [support::scratch]
    dict for {edge levels} $shapes {
        make_mode $dir $edge $levels
    }
    return $dir
}

proc swap_iq {shapes} {
    dict map {edge levels} $shapes {lmap pair $levels {lreverse $pair}}
}

test mode_ac-1.1 {droop and rejection of every mode from known responses} -body {
    support::check [mode_ac::measure [case $shapes] {20 40 80}] $expected 1e-6
} -result ok

test mode_ac-1.2 {I and Q swapped: each worst comes from the other path} -body {
    support::check [mode_ac::measure [case [swap_iq $shapes]] {20 40 80}] $expected 1e-6
} -result ok

test mode_ac-1.3 {the record of another mode in a mode's place fails on its range} -body {
    set dir [case $shapes]
    file copy -force [file join $dir testmode_bw80.dat] [file join $dir testmode_bw40.dat]
    mode_ac::measure $dir {40}
} -returnCodes error -match glob -result {testmode_bw40.dat frequency: 2e+07 lies outside*}

test mode_ac-2.1 {a missing mode record fails} -body {
    set dir [case $shapes]
    file delete [file join $dir testmode_bw80.dat]
    mode_ac::measure $dir {20 40 80}
} -returnCodes error -match glob -result {missing file *testmode_bw80.dat}

test mode_ac-2.2 {a sweep that stops short of 5 B fails} -body {
    set dir [support::scratch]
    make_mode $dir 80 {{10.0 10.0} {8.0 8.0} {-12.0 -12.0}}
    set path [file join $dir testmode_bw80.dat]
    set handle [open $path r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    support::write_text $path [join [lrange $lines 0 end-20] \n]
    mode_ac::measure $dir {80}
} -returnCodes error -match glob -result {*lies outside*}

test mode_ac-2.3 {a garbled line fails} -body {
    set dir [case $shapes]
    support::edit_line [file join $dir testmode_bw20.dat] 4 " 1.1e7 x"
    mode_ac::measure $dir {20}
} -returnCodes error -match glob -result {*}

test mode_ac-2.4 {the command line prints every figure, and a bad edge is a usage error} -body {
    set dir [case $shapes]
    lassign [support::run mode_ac -dir $dir] code output errors
    list $code [support::check [support::figures $output] $expected 1e-4] \
        [lindex [support::run mode_ac -dir $dir -modes {20 x}] 0] \
        [lindex [support::run mode_ac -dir [support::scratch]] 0]
} -result {0 ok 2 1}

support::cleanup
cleanupTests
