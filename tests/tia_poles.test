# tia_poles.tcl: network parsing, two-pole fit, predicted and fitted figures

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use tia_poles

set pi [expr {acos(-1.0)}]

# Sweep 1 MHz to 1 GHz, 50 points a decade
set freqs [lmap k [support::range 0 1 151] {expr {1e6*pow(10.0, $k/50.0)}}]

set net_text {* network under test
.subckt tia_net INP INN OUTP OUTN VSS
XRF_P OUTP INP VSS rppd w=1u l=5.5u      ; R_F
XC1_P OUTP INP cap_cmim w=40u l=40u      ; C1
XC2_P OUTN INP cap_cmim w=20u l=20u
XC3_P INP VSS cap_cmim w=90u
+ l=90u
XRF_N OUTN INN VSS rppd w=1e-6 l=5.5e-6
XC1_N OUTN INN cap_cmim w=40u l=40u
XC2_N OUTP INN cap_cmim w=20u l=20u
XC3_N INN VSS cap_cmim w=90u l=90u
.ends tia_net
}

# Expected network at the typical corner
set rf_typ [expr {260.0*5.5/1.012 + 70.0}]
proc cmim {side} {
    expr {(1.5*$side*$side + 0.04*4.0*$side)*1e-15}
}
set c1 [cmim 40.0]
set c2 [cmim 20.0]
set c3 [cmim 90.0]

proc write_net {dir {text ""}} {
    if {$text eq ""} {
        set text $::net_text
    }
    support::write_text [file join $dir tia_net.sp] $text
}

# Response samples: -R_F/(1 + s/(Q w0) + (s/w0)^2)
proc closed_loop {f f0 q rf} {
    wrdata::cdiv [list [expr {-$rf}] 0.0] [tia_poles::two_pole $f $f0 $q]
}

# zt file: vod from a two-pole response, vid from A = wu/(s (1 + s/(2 pi p2))),
# isrc through a resistive source rs, all differential
proc write_zt {path f0 q wu p2 rs} {
    set vod [list]
    set vid [list]
    set isrc [list]
    foreach f $::freqs {
        set s [list 0.0 [expr {2.0*$::pi*$f}]]
        set gain [wrdata::cdiv [list $wu 0.0] [wrdata::cmul $s [wrdata::cadd {1.0 0.0} [wrdata::cscale $s [expr {1.0/(2.0*$::pi*$p2)}]]]]]
        set out [closed_loop $f $f0 $q 1483.0]
        set in [wrdata::cscale [wrdata::cdiv $out $gain] -1.0]
        lappend vod $out
        lappend vid $in
        lappend isrc [wrdata::cscale $in [expr {1.0/$rs}]]
    }
    support::write $path [list frequency $::freqs vod $vod vid $vid isrc $isrc]
}

proc write_levels {dir {values {0.25 0.25 0.55 0.55 0.25 0.25 0.55 0.55}}} {
    foreach state {mixer test parked} {
        support::write_text [file join $dir op_$state.txt] "$values\n"
    }
}

proc write_rs {dir {text "640.0 660.0"}} {
    support::write_text [file join $dir rs_mixer.txt] "$text\n"
}

proc case_dir {{fq 50e6} {qq 0.8}} {
    set dir [support::scratch]
    write_net $dir
    write_levels $dir
    write_rs $dir
    write_zt [file join $dir zt_i.dat] 50e6 0.8 [expr {2.0*$::pi*380e6}] 600e6 700.0
    write_zt [file join $dir zt_q.dat] $fq $qq [expr {2.0*$::pi*380e6}] 600e6 700.0
    return $dir
}

# Network

test tia_poles-1.1 {R_F of a known rppd line at each resistor corner} -body {
    list [support::near [tia_poles::resistance 1.0 5.5 260.0] $rf_typ 1e-9] \
        [support::near [tia_poles::resistance 1.0 5.5 234.0] [expr {234.0*5.5/1.012 + 70.0}] 1e-9] \
        [support::near [tia_poles::resistance 0.5 76.0 286.0] [expr {286.0*76.0/0.512 + 140.0}] 1e-9]
} -result {ok ok ok}

test tia_poles-1.2 {network read from tia_net.sp, continuation line and metres included} -body {
    set dir [support::scratch]
    set net [tia_poles::network [write_net $dir] 260.0 1.5]
    list [support::near [dict get $net rf] $rf_typ 1e-9] [support::near [dict get $net c1] $c1 1e-9] \
        [support::near [dict get $net c2] $c2 1e-9] [support::near [dict get $net c3] $c3 1e-9]
} -result {ok ok ok ok}

test tia_poles-1.3 {the cap corner scales the area term only} -body {
    set dir [support::scratch]
    set net [tia_poles::network [write_net $dir] 260.0 1.65]
    support::near [dict get $net c3] [expr {(1.65*8100.0 + 0.04*360.0)*1e-15}] 1e-9
} -result ok

test tia_poles-1.9 {parallel units combine, four of 4R reading as R} -body {
    set dir [support::scratch]
    set units ""
    foreach side {P N} {
        set out [expr {$side eq "P" ? "OUTP INP" : "OUTN INN"}]
        for {set k 1} {$k <= 4} {incr k} {
            append units "XRF_$side$k $out VSS rppd w=2u l=45.6u\n"
        }
    }
    set text [regsub -all -line {^XRF_[PN] .*$} $net_text ""]
    set net [tia_poles::network [write_net $dir "$text\n$units"] 260.0 1.5]
    set expected [expr {(260.0*45.6/2.012 + 2.0*35.0/2.0)/4.0}]
    expr {abs([dict get $net rf] - $expected) < 1e-6*$expected}
} -result 1

test tia_poles-1.10 {each mode takes its own banks, and an unknown mode is a usage error} -body {
    set dir [support::scratch]
    set banks ""
    foreach side {P N} {
        set pair [expr {$side eq "P" ? "OUTP INP" : "OUTN INN"}]
        set input [expr {$side eq "P" ? "INP" : "INN"}]
        append banks "XC1_${side}_D $pair cap_cmim w=20u l=20u\n"
        append banks "XC3_${side}_D $input VSS cap_cmim w=30u l=30u\n"
        append banks "XC3_${side}_N $input VSS cap_cmim w=50u l=50u\n"
        append banks "XC3_${side}_X $input VSS cap_cmim w=70u l=70u\n"
    }
    set path [write_net $dir "$net_text\n$banks"]
    set wide [tia_poles::network $path 260.0 1.5 80]
    set default [tia_poles::network $path 260.0 1.5 40]
    set narrow [tia_poles::network $path 260.0 1.5 20]
    list [support::near [dict get $wide c1] $c1 1e-9] [support::near [dict get $wide c3] $c3 1e-9] \
        [support::near [dict get $default c1] [expr {$c1 + [cmim 20.0]}] 1e-9] \
        [support::near [dict get $default c3] [expr {$c3 + [cmim 30.0]}] 1e-9] \
        [support::near [dict get $narrow c3] [expr {$c3 + [cmim 30.0] + [cmim 50.0]}] 1e-9] \
        [support::near [dict get $narrow c2] $c2 1e-9] \
        [catch {tia_poles::network $path 260.0 1.5 30} message] $::errorCode
} -result {ok ok ok ok ok ok 1 {WRDATA USAGE}}

test tia_poles-1.4 {a missing tia_net.sp fails} -body {
    tia_poles::network /tmp/no_such_dir/tia_net.sp 260.0 1.5
} -returnCodes error -match glob -result {missing file*}

test tia_poles-1.5 {a missing instance fails} -body {
    set dir [support::scratch]
    tia_poles::network [write_net $dir [string map {XC2_N XC9_N} $net_text]] 260.0 1.5
} -returnCodes error -match glob -result {*no instance XC2_N*}

test tia_poles-1.6 {a garbled width fails} -body {
    set dir [support::scratch]
    tia_poles::network [write_net $dir [string map {{XC1_P OUTP INP cap_cmim w=40u} {XC1_P OUTP INP cap_cmim w=4O}} $net_text]] 260.0 1.5
} -returnCodes error -match glob -result {*XC1_P: no readable w and l*}

test tia_poles-1.7 {sides that differ fail} -body {
    set dir [support::scratch]
    tia_poles::network [write_net $dir [string map {{XRF_N OUTN INN VSS rppd w=1e-6 l=5.5e-6} {XRF_N OUTN INN VSS rppd w=1e-6 l=6e-6}} $net_text]] 260.0 1.5
} -returnCodes error -match glob -result {*XRF_P and XRF_N differ*}

test tia_poles-1.8 {an instance of the wrong device fails} -body {
    set dir [support::scratch]
    tia_poles::network [write_net $dir [string map {{VSS rppd w=1u} {VSS rhigh w=1u}} $net_text]] 260.0 1.5
} -returnCodes error -match glob -result {*XRF_P is not a rppd instance*}

# Two-pole fit

foreach {index f0 q} {1 50e6 0.8 2 70e6 0.6 3 40e6 1.2} {
    test tia_poles-2.$index "a two-pole response of f0 [expr {$f0/1e6}] MHz and Q $q fits back" -body {
        set response [lmap f $freqs {closed_loop $f $f0 $q 1500.0}]
        lassign [tia_poles::fit $freqs $response test] fitf0 fitq
        list [support::near $fitf0 $f0 [expr {0.002*$f0}]] [support::near $fitq $q 0.002]
    } -result {ok ok}
}

test tia_poles-2.4 {a first-order response has no f0 and fails} -body {
    set response [lmap f $freqs {wrdata::cdiv {1.0 0.0} [list 1.0 [expr {$f/50e6}]]}]
    tia_poles::fit $freqs $response test
} -returnCodes error -match glob -result {*never turns by 90 degrees*}

test tia_poles-2.5 {the model formula at the planned values} -body {
    set net [dict create rf 1500.0 c1 2.85e-12 c2 1.15e-12 c3 11e-12]
    set model [tia_poles::predict $net 700.0 [expr {2.0*$pi*380e6}]]
    set w0 [expr {sqrt(2.0*$pi*380e6/(1500.0*15e-12))}]
    set q [expr {1.0/($w0*(1500.0*1.7e-12 + (1.0 + 1500.0/700.0)/(2.0*$pi*380e6)))}]
    list [support::near [dict get $model f0] [expr {$w0/2.0/$pi}] 1e-9] [support::near [dict get $model q] $q 1e-9] \
        [support::near [dict get $model f0] 51.85e6 0.01e6] [support::near [dict get $model q] 0.794 0.002]
} -result {ok ok ok ok}

# Loop crossover and the damping terms

test tia_poles-2.10 {a resistive divider moves an integrator's crossover to wu times beta} -body {
    set net [dict create rf 1000.0 c1 0.0 c2 0.0 c3 0.0]
    set wu [expr {2.0*$pi*400e6}]
    set gain [lmap f $freqs {list 0.0 [expr {-$wu/(2.0*$pi*$f)}]}]
    set fc [tia_poles::crossover $freqs $gain $net 250.0 test]
    support::near $fc [expr {400e6*0.2}] 0.5e6
} -result ok

test tia_poles-2.11 {delta-C sets a feedback zero that raises the crossover} -body {
    set rf 1000.0
    set net [dict create rf $rf c1 3e-12 c2 1e-12 c3 6e-12]
    set beta [tia_poles::feedback $net 250.0 50e6]
    set w [expr {2.0*$pi*50e6}]
    set expected [wrdata::cdiv [list 1e-3 [expr {$w*2e-12}]] [list [expr {1.0/250.0 + 1e-3}] [expr {$w*10e-12}]]]
    set plain [tia_poles::crossover $freqs [lmap f $freqs {list 0.0 [expr {-2.0*$pi*400e6/(2.0*$pi*$f)}]}] \
        [dict create rf $rf c1 0.0 c2 0.0 c3 0.0] 250.0 test]
    set zeroed [tia_poles::crossover $freqs [lmap f $freqs {list 0.0 [expr {-2.0*$pi*400e6/(2.0*$pi*$f)}]}] \
        [dict create rf $rf c1 3e-12 c2 1e-12 c3 0.0] 250.0 test]
    list [support::near [lindex $beta 0] [lindex $expected 0] 1e-9] \
        [support::near [lindex $beta 1] [lindex $expected 1] 1e-9] [expr {$zeroed > $plain}]
} -result {ok ok 1}

test tia_poles-2.12 {a loop gain that never falls through 1 fails} -body {
    set net [dict create rf 1000.0 c1 0.0 c2 0.0 c3 0.0]
    set gain [lmap f $freqs {list 100.0 0.0}]
    list [catch {tia_poles::crossover $freqs $gain $net 250.0 flat} message] $message
} -result {1 {flat: the loop gain never falls through 1}}

test tia_poles-2.13 {damping ratio of R_F delta-C to (1 + R_F/R_S)/omega_u} -body {
    set net [dict create rf 1500.0 c1 2.5e-12 c2 1.5e-12 c3 13e-12]
    set wu [expr {2.0*$pi*390e6}]
    list [support::near [tia_poles::damping_ratio $net 340.0 $wu] \
        [expr {1500.0*1e-12*$wu/(1.0 + 1500.0/340.0)}] 1e-12] \
        [support::near [tia_poles::damping_ratio $net 340.0 [expr {2.0*$wu}]] \
        [expr {2.0*1500.0*1e-12*$wu/(1.0 + 1500.0/340.0)}] 1e-12]
} -result {ok ok}

# Command line

# Crossover of A = wu/(s (1 + s/p2)) behind the case network, found on a fine grid
proc case_crossover {rs wu p2} {
    for {set f 1e6} {$f < 1e9} {set f [expr {$f*1.0001}]} {
        set w [expr {2.0*$::pi*$f}]
        set a [expr {$wu/($w*sqrt(1.0 + pow($f/$p2, 2)))}]
        set dc [expr {$::c1 - $::c2}]
        set cin [expr {$::c1 + $::c2 + $::c3}]
        set beta [expr {hypot(1.0/$::rf_typ, $w*$dc)/hypot(1.0/$rs + 1.0/$::rf_typ, $w*$cin)}]
        if {$a*$beta < 1.0} {
            return $f
        }
    }
}

test tia_poles-3.1 {figures from known paths} -body {
    set dir [case_dir]
    lassign [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp] -res typ -cap typ] code output errors
    set wu [expr {2.0*$pi*380e6}]
    set model [tia_poles::predict [dict create rf $rf_typ c1 $c1 c2 $c2 c3 $c3] 650.0 $wu]
    set droop [expr {[tia_poles::two_pole_db 2e7 50e6 0.8] - [tia_poles::two_pole_db 4e7 50e6 0.8]}]
    set rej [expr {[tia_poles::two_pole_db 2e7 50e6 0.8] - [tia_poles::two_pole_db 2e8 50e6 0.8]}]
    set fc [case_crossover 650.0 $wu 600e6]
    set ratio [expr {$rf_typ*($c1 - $c2)*$wu/(1.0 + $rf_typ/650.0)}]
    list $code [support::check [support::figures $output] [list rs_mixer_ohm 650.0 rs_test_ohm 700.0 wu_mhz 380.0 p2_mhz 600.0 \
        crossover_mhz [expr {$fc/1e6}] p2_over_crossover [expr {600e6/$fc}] damping_ratio $ratio \
        f0_pred_mhz [expr {[dict get $model f0]/1e6}] q_pred [dict get $model q] \
        droop_pred_db [dict get $model droop] rej_pred_db [dict get $model rej] \
        f0_fit_mhz 50.0 q_fit 0.8 droop_fit_db $droop rej_fit_db $rej] 0.05] [llength [split $output \n]]
} -result {0 ok 15}

test tia_poles-3.13 {in BW80 the filter is read at 40, 80 and 400 MHz} -body {
    set dir [support::scratch]
    write_net $dir
    write_levels $dir
    write_rs $dir
    write_zt [file join $dir zt_i.dat] 100e6 0.8 [expr {2.0*$pi*760e6}] 600e6 700.0
    write_zt [file join $dir zt_q.dat] 100e6 0.8 [expr {2.0*$pi*760e6}] 600e6 700.0
    lassign [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp] -bw 80] code output errors
    set droop [expr {[tia_poles::two_pole_db 4e7 100e6 0.8] - [tia_poles::two_pole_db 8e7 100e6 0.8]}]
    set rej [expr {[tia_poles::two_pole_db 4e7 100e6 0.8] - [tia_poles::two_pole_db 4e8 100e6 0.8]}]
    list $code [support::check [support::figures $output] [list f0_fit_mhz 100.0 droop_fit_db $droop rej_fit_db $rej] 0.02] \
        [lindex [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp] -bw 30] 0]
} -result {0 ok 2}

test tia_poles-3.2 {the worse path sets droop and rejection, in both orders} -body {
    set result [list]
    foreach {fi qi fq qq} {50e6 0.8 42e6 0.7 42e6 0.7 50e6 0.8} {
        set dir [support::scratch]
        write_net $dir
        write_levels $dir
        write_rs $dir
        write_zt [file join $dir zt_i.dat] $fi $qi [expr {2.0*$pi*380e6}] 600e6 700.0
        write_zt [file join $dir zt_q.dat] $fq $qq [expr {2.0*$pi*380e6}] 600e6 700.0
        lassign [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp]] code output errors
        set figures [support::figures $output]
        set droop [expr {[tia_poles::two_pole_db 2e7 42e6 0.7] - [tia_poles::two_pole_db 4e7 42e6 0.7]}]
        set rej [expr {[tia_poles::two_pole_db 2e7 50e6 0.8] - [tia_poles::two_pole_db 2e8 50e6 0.8]}]
        lappend result $code [support::check $figures [list droop_fit_db $droop rej_fit_db $rej f0_fit_mhz 46.0] 0.005]
    }
    set result
} -result {0 ok 0 ok}

test tia_poles-3.3 {a missing zt file fails with no figure} -body {
    set dir [case_dir]
    file delete [file join $dir zt_q.dat]
    lassign [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp]] code output errors
    list $code $output [string match "*missing file*zt_q.dat*" $errors]
} -result {1 {} 1}

test tia_poles-3.4 {a garbled data line fails} -body {
    set dir [case_dir]
    support::edit_line [file join $dir zt_i.dat] 5 " 1.2e6 0.1 x 0.2 0.3 0.4 0.5"
    lassign [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp]] code output errors
    list $code $output
} -result {1 {}}

test tia_poles-3.5 {a sweep that stops short of 1 GHz fails} -body {
    set dir [case_dir]
    set short [lrange $freqs 0 120]
    set keep $freqs
    set freqs $short
    write_zt [file join $dir zt_i.dat] 50e6 0.8 [expr {2.0*$pi*380e6}] 600e6 700.0
    set freqs $keep
    lindex [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp]] 0
} -result 1

test tia_poles-3.6 {a collapsed or missing operating point fails} -body {
    set dir [case_dir]
    write_levels $dir {0.25 0.25 0.55 0.55 0.011 0.011 0.05 0.05}
    lassign [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp]] code output errors
    set other [case_dir]
    file delete [file join $other op_parked.txt]
    list $code $output [string match "*Q input P at 0.011 V*" $errors] \
        [lindex [support::run tia_poles -dir $other -net [file join $other tia_net.sp]] 0]
} -result {1 {} 1 1}

test tia_poles-3.9 {a missing, short or negative mixer R_S fails} -body {
    set result [list]
    foreach text {"" "640.0" "640.0 -5" "640.0 abc"} {
        set dir [case_dir]
        if {$text eq ""} {
            file delete [file join $dir rs_mixer.txt]
        } else {
            write_rs $dir $text
        }
        lassign [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp]] code output errors
        lappend result $code $output
    }
    set result
} -result {1 {} 1 {} 1 {} 1 {}}

test tia_poles-3.10 {the prediction follows the mixer R_S, not the test path} -body {
    set low [case_dir]
    write_rs $low "400.0 400.0"
    set high [case_dir]
    write_rs $high "1000.0 1000.0"
    set qLow [dict get [support::figures [lindex [support::run tia_poles -dir $low -net [file join $low tia_net.sp]] 1]] q_pred]
    set qHigh [dict get [support::figures [lindex [support::run tia_poles -dir $high -net [file join $high tia_net.sp]] 1]] q_pred]
    set net [dict create rf $rf_typ c1 $c1 c2 $c2 c3 $c3]
    list [support::near $qLow [dict get [tia_poles::predict $net 400.0 [expr {2.0*$pi*380e6}]] q] 1e-3] \
        [support::near $qHigh [dict get [tia_poles::predict $net 1000.0 [expr {2.0*$pi*380e6}]] q] 1e-3] \
        [expr {$qHigh > $qLow}]
} -result {ok ok 1}

test tia_poles-3.11 {an output common mode of 0.40 V passes, one of 0.78 V fails} -body {
    set low [case_dir]
    write_levels $low {0.21 0.21 0.40 0.40 0.21 0.21 0.40 0.40}
    set high [case_dir]
    write_levels $high {0.25 0.25 0.55 0.55 0.25 0.25 0.78 0.78}
    lassign [support::run tia_poles -dir $high -net [file join $high tia_net.sp]] code output errors
    list [lindex [support::run tia_poles -dir $low -net [file join $low tia_net.sp]] 0] $code \
        [string match "*Q output P at 0.780 V*" $errors]
} -result {0 1 1}

test tia_poles-3.12 {the levels check alone passes good levels and fails a collapsed or missing state} -body {
    set good [case_dir]
    set bad [case_dir]
    write_levels $bad {0.25 0.25 0.55 0.55 0.011 0.011 0.05 0.05}
    set missing [case_dir]
    file delete [file join $missing op_test.txt]
    lassign [support::run tia_poles -levels -dir $good] code output errors
    list $code $output [lindex [support::run tia_poles -levels -dir $bad] 0] \
        [lindex [support::run tia_poles -levels -dir $missing] 0] \
        [lindex [support::run tia_poles -levels -dir $good stray] 0]
} -result {0 {op_states_in_range = 3} 1 1 2}

test tia_poles-3.7 {a missing or garbled tia_net.sp fails} -body {
    set dir [case_dir]
    set garbled [support::write_text [file join $dir garbled.sp] "* net\nXRF_P OUTP INP VSS rppd w= l=5.5u\n"]
    list [lindex [support::run tia_poles -dir $dir -net [file join $dir none.sp]] 0] \
        [lindex [support::run tia_poles -dir $dir -net $garbled] 0]
} -result {1 1}

test tia_poles-3.8 {an unknown corner name is a usage error} -body {
    set dir [case_dir]
    list [lindex [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp] -res nokit] 0] \
        [lindex [support::run tia_poles -dir $dir -net [file join $dir tia_net.sp] -cap nokit] 0]
} -result {2 2}

support::cleanup
cleanupTests
