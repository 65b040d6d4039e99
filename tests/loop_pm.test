# loop_pm.tcl: Tian loop gain, unity crossings and phase margin

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use loop_pm

set pi [expr {acos(-1.0)}]

# Sweep 1 MHz to 50 GHz, 50 points a decade
set freqs [lmap k [support::range 0 1 236] {expr {1e6*pow(10.0, $k/50.0)}}]

proc jw {f} {
    list 0.0 [expr {2.0*acos(-1.0)*$f}]
}

proc one_plus {s scale} {
    wrdata::cadd {1.0 0.0} [wrdata::cscale $s $scale]
}

# Transconductor loop broken between its output (driver side y) and its
# input (load side x). gm(s) = gm0/(1+s/pg) senses vx and sinks current from
# y; Zo = Ro||Co is the driver's output impedance, Zl = Rl||Cl the load.
set network {gm0 20e-3 pg 1.8849555921538759e9 ro 5e3 co 0.2e-12 rl 2e3 cl 0.5e-12}

proc network_point {network f} {
    dict with network {}
    set s [jw $f]
    set gm [wrdata::cdiv [list $gm0 0.0] [one_plus $s [expr {1.0/$pg}]]]
    set zo [wrdata::cdiv [list $ro 0.0] [one_plus $s [expr {$ro*$co}]]]
    set zl [wrdata::cdiv [list $rl 0.0] [one_plus $s [expr {$rl*$cl}]]]
    set gain [wrdata::cmul $gm $zo]
    set one {1.0 0.0}

    # Voltage injection in series, vx = vy + 1
    set vx [wrdata::cdiv $one [wrdata::cadd [wrdata::cadd $one $gain] [wrdata::cdiv $zo $zl]]]
    set vy [wrdata::csub $vx $one]

    # Current injection of 1 A into the joined node
    set v [wrdata::cdiv $one [wrdata::cadd [wrdata::cdiv $one $zl] \
        [wrdata::cdiv [wrdata::cadd $one $gain] $zo]]]
    set ix [wrdata::cdiv $v $zl]
    set iy [wrdata::cscale [wrdata::cdiv [wrdata::cmul $v [wrdata::cadd $one $gain]] $zo] -1.0]

    # Closed form: T = gm(s) (Zo || Zl)
    set closed [wrdata::cdiv [wrdata::cmul $gm [wrdata::cmul $zo $zl]] [wrdata::cadd $zo $zl]]
    return [list $vx $vy $ix $iy $closed]
}

proc write_network {path network freqs {order {vx vy ix iy}}} {
    foreach name {vx vy ix iy} { set $name {} }
    foreach f $freqs {
        lassign [network_point $network $f] a b c d
        lappend vx $a
        lappend vy $b
        lappend ix $c
        lappend iy $d
    }
    lassign $order n1 n2 n3 n4
    support::write $path [list frequency $freqs vx [set $n1] vy [set $n2] ix [set $n3] iy [set $n4]]
}

# Probe data whose Tian combination is T: Tv = Ti = 2T + 1
proc write_loop {path freqs gains} {
    set vx {}; set vy {}; set ix {}; set iy {}
    foreach gain $gains {
        set t [wrdata::cadd [wrdata::cscale $gain 2.0] {1.0 0.0}]
        set x [wrdata::cdiv {1.0 0.0} [wrdata::cadd {1.0 0.0} $t]]
        lappend vx $x
        lappend vy [wrdata::csub $x {1.0 0.0}]
        lappend ix $x
        lappend iy [wrdata::cscale [wrdata::cmul $t $x] -1.0]
    }
    support::write $path [list frequency $freqs vx $vx vy $vy ix $ix iy $iy]
}

# Two-pole loop A0/((1+s/p1)(1+s/p2)) with p in Hz
proc two_pole {f a0 p1 p2} {
    set s [list 0.0 [expr {$f}]]
    wrdata::cdiv [list $a0 0.0] [wrdata::cmul [one_plus $s [expr {1.0/$p1}]] [one_plus $s [expr {1.0/$p2}]]]
}

# Analytic crossing and margin of the two-pole loop
proc two_pole_margin {a0 p1 p2} {
    set b [expr {1.0/($p1*$p1) + 1.0/($p2*$p2)}]
    set a [expr {1.0/($p1*$p1*$p2*$p2)}]
    set c [expr {1.0 - $a0*$a0}]
    set x [expr {(-$b + sqrt($b*$b - 4.0*$a*$c))/(2.0*$a)}]
    set f [expr {sqrt($x)}]
    list $f [expr {180.0 - (atan($f/$p1) + atan($f/$p2))*180.0/acos(-1.0)}]
}

# |T| in dB as a parabola in log frequency, above 0 dB between fLow and
# fHigh, with the phase linear in log frequency through phaseLow and phaseHigh
proc parabola {freqs fLow fHigh phaseLow phaseHigh} {
    set uLow [expr {log10($fLow)}]
    set uHigh [expr {log10($fHigh)}]
    lmap f $freqs {
        set u [expr {log10($f)}]
        set level [expr {-8.0*($u - $uLow)*($u - $uHigh)}]
        set phase [expr {$phaseLow + ($phaseHigh - $phaseLow)*($u - $uLow)/($uHigh - $uLow)}]
        support::polar [support::from_db $level] $phase
    }
}

# Known answers

test loop_pm-1.1 {Tian combination of a solved network equals its closed form} -body {
    set worst 0.0
    foreach f $freqs {
        lassign [network_point $network $f] vx vy ix iy closed
        set gain [lindex [loop_pm::loop_gain [list $vx] [list $vy] [list $ix] [list $iy]] 0]
        set error [expr {[wrdata::cabs [wrdata::csub $gain $closed]]/[wrdata::cabs $closed]}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-9}
} -result 1

test loop_pm-1.2 {the network alone is not its voltage ratio: Tv differs from T} -body {
    lassign [network_point $network 1e6] vx vy ix iy closed
    set tv [wrdata::cscale [wrdata::cdiv $vy $vx] -1.0]
    expr {abs([wrdata::cabs $tv]/[wrdata::cabs $closed] - 1.0) > 0.1}
} -result 1

test loop_pm-1.3 {network phase margin against the analytic two-pole value} -body {
    set dir [support::scratch]
    write_network [file join $dir net.dat] $network $freqs
    dict with network {}
    set r [expr {$ro*$rl/($ro + $rl)}]
    lassign [two_pole_margin [expr {$gm0*$r}] [expr {$pg/(2.0*$pi)}] \
        [expr {1.0/(2.0*$pi*$r*($co + $cl))}]] fc margin
    set analysis [loop_pm::analyse [file join $dir net.dat]]
    lassign [lindex [dict get $analysis crossings] 0] foundF foundMargin
    list [llength [dict get $analysis crossings]] [support::near [dict get $analysis margin] $margin 0.5] \
        [support::near $foundF $fc [expr {0.01*$fc}]] [support::near [dict get $analysis peak] \
        [expr {20.0*log10($gm0*$r)}] 0.01]
} -result {1 ok ok ok}

test loop_pm-1.4 {two-pole loop: margin within 0.5 deg of the analytic value} -body {
    set dir [support::scratch]
    set result {}
    foreach {a0 p1 p2} {100.0 1e6 100e6 31.6 20e6 300e6 1000.0 50e3 2e9} {
        set gains [lmap f $freqs {two_pole $f $a0 $p1 $p2}]
        write_loop [file join $dir two.dat] $freqs $gains
        lassign [two_pole_margin $a0 $p1 $p2] fc margin
        lappend result [support::near [lindex [loop_pm::measure $dir {pm two.dat} ""] 1] $margin 0.5]
    }
    set result
} -result {ok ok ok}

test loop_pm-1.5 {vx and vy swapped give a different margin} -body {
    set dir [support::scratch]
    write_network [file join $dir right.dat] $network $freqs
    write_network [file join $dir swapped.dat] $network $freqs {vy vx ix iy}
    set right [lindex [loop_pm::measure $dir {pm right.dat} ""] 1]
    if {[catch {lindex [loop_pm::measure $dir {pm swapped.dat} ""] 1} swapped]} {
        set swapped failed
    }
    expr {$swapped eq "failed" || abs($swapped - $right) > 5.0}
} -result 1

test loop_pm-1.6 {iy taken into the driver side (against the loop) gives a different loop gain} -body {
    lassign [network_point $network 50e6] vx vy ix iy closed
    set right [lindex [loop_pm::loop_gain [list $vx] [list $vy] [list $ix] [list $iy]] 0]
    set wrong [lindex [loop_pm::loop_gain [list $vx] [list $vy] [list $ix] [list [wrdata::cscale $iy -1.0]]] 0]
    list [expr {[wrdata::cabs [wrdata::csub $right $closed]] < 1e-9*[wrdata::cabs $closed]}] \
        [expr {[wrdata::cabs [wrdata::csub $wrong $closed]] > 0.1*[wrdata::cabs $closed]}]
} -result {1 1}

test loop_pm-1.7 {a loop that never reaches 1 gives 180 and its peak} -body {
    set dir [support::scratch]
    set gains [lmap f $freqs {
        set s [list 0.0 $f]
        wrdata::cdiv [wrdata::cscale $s [expr {0.6/10e6}]] \
            [wrdata::cmul [one_plus $s [expr {1.0/10e6}]] [one_plus $s [expr {1.0/3e9}]]]
    }]
    write_loop [file join $dir lnta_tt.dat] $freqs $gains
    set peak [tcl::mathfunc::max {*}[lmap gain $gains {expr {20.0*log10([wrdata::cabs $gain])}}]]
    set figures [loop_pm::measure $dir {pm_deg lnta_*.dat} peak_gain_db]
    list [dict get $figures pm_deg] [support::near [dict get $figures peak_gain_db] $peak 1e-5] \
        [expr {abs($peak - 20.0*log10(0.6*3e9/(3e9 + 10e6))) < 0.05}]
} -result {180.0 ok 1}

test loop_pm-1.8 {two crossings, the second the worse} -body {
    set dir [support::scratch]
    write_loop [file join $dir two.dat] $freqs [parabola $freqs 20e6 400e6 -90.0 -130.0]
    set analysis [loop_pm::analyse [file join $dir two.dat]]
    lassign [dict get $analysis crossings] first second
    list [support::near [lindex $first 1] 90.0 0.05] [support::near [lindex $second 1] 50.0 0.05] \
        [support::near [lindex $first 0] 20e6 0.2e6] [support::near [lindex $second 0] 400e6 4e6] \
        [support::near [dict get $analysis margin] 50.0 0.05]
} -result {ok ok ok ok ok}

test loop_pm-1.9 {two crossings, the first the worse} -body {
    set dir [support::scratch]
    write_loop [file join $dir two.dat] $freqs [parabola $freqs 20e6 400e6 -130.0 -90.0]
    support::near [lindex [loop_pm::measure $dir {pm two.dat} ""] 1] 50.0 0.05
} -result ok

test loop_pm-1.10 {phase is unwrapped from the lowest frequency, not wrapped at the crossing} -body {
    # phase runs past -180 before the crossing, a margin of -20 deg, not 340
    set dir [support::scratch]
    write_loop [file join $dir late.dat] $freqs [parabola $freqs 1e5 100e6 -90.0 -200.0]
    support::near [lindex [loop_pm::measure $dir {pm late.dat} ""] 1] -20.0 0.05
} -result ok

test loop_pm-1.13 {a crossing with the phase above zero keeps its margin above 180} -body {
    set dir [support::scratch]
    write_loop [file join $dir lead.dat] $freqs [parabola $freqs 20e6 400e6 60.0 30.0]
    support::near [lindex [loop_pm::measure $dir {pm lead.dat} ""] 1] 210.0 0.05
} -result ok

test loop_pm-1.11 {smallest margin and largest peak over files, in both orders} -body {
    set result {}
    foreach {first second} {good bad bad good} {
        set dir [support::scratch]
        set good [lmap f $freqs {two_pole $f 31.6 20e6 2e9}]
        set bad [lmap f $freqs {two_pole $f 100.0 20e6 300e6}]
        write_loop [file join $dir dm_a.dat] $freqs [set $first]
        write_loop [file join $dir dm_b.dat] $freqs [set $second]
        lassign [two_pole_margin 100.0 20e6 300e6] - expected
        set peak [expr {20.0*log10([wrdata::cabs [lindex $bad 0]])}]
        set figures [loop_pm::measure $dir {pm_dm_deg dm_*.dat} peak]
        lappend result [support::near [dict get $figures pm_dm_deg] $expected 0.5] \
            [support::near [dict get $figures peak] $peak 1e-5]
    }
    set result
} -result {ok ok ok ok}

test loop_pm-1.12 {a file without crossing does not hide another file's margin} -body {
    set dir [support::scratch]
    write_loop [file join $dir cm_a.dat] $freqs [lmap f $freqs {two_pole $f 0.5 20e6 2e9}]
    write_loop [file join $dir cm_b.dat] $freqs [lmap f $freqs {two_pole $f 100.0 20e6 300e6}]
    lassign [two_pole_margin 100.0 20e6 300e6] - expected
    support::near [lindex [loop_pm::measure $dir {pm cm_*.dat} ""] 1] $expected 0.5
} -result ok

# Missing and garbled input, sweeps that fall short

test loop_pm-2.1 {|T| above 1 at the highest frequency fails} -body {
    set dir [support::scratch]
    write_loop [file join $dir high.dat] $freqs [lmap f $freqs {two_pole $f 10.0 100e9 1e12}]
    loop_pm::measure $dir {pm high.dat} ""
} -returnCodes error -match glob -result {high.dat: |T| is * dB at the highest frequency *, the sweep does not reach the last crossing}

test loop_pm-2.2 {a glob that matches nothing fails} -body {
    loop_pm::measure [support::scratch] {pm dm_*.dat} ""
} -returnCodes error -match glob -result {no file matches dm_\*.dat in *}

test loop_pm-2.3 {missing iy column} -body {
    set dir [support::scratch]
    set one [lmap f $freqs {list 1.0 0.0}]
    support::write [file join $dir x.dat] [list frequency $freqs vx $one vy $one ix $one]
    loop_pm::measure $dir {pm x.dat} ""
} -returnCodes error -match glob -result {x.dat: no column iy *}

test loop_pm-2.4 {probe voltages written as real columns} -body {
    set dir [support::scratch]
    set one [lmap f $freqs {list 1.0 0.0}]
    support::write [file join $dir x.dat] [list frequency $freqs vx $freqs vy $freqs ix $one iy $one]
    loop_pm::measure $dir {pm x.dat} ""
} -returnCodes error -result {x.dat: column vx is real, complex expected}

test loop_pm-2.5 {zero vx} -body {
    set dir [support::scratch]
    set one [lmap f $freqs {list 1.0 0.0}]
    set zero [lmap f $freqs {list 0.0 0.0}]
    support::write [file join $dir x.dat] [list frequency $freqs vx $zero vy $one ix $one iy $one]
    loop_pm::measure $dir {pm x.dat} ""
} -returnCodes error -result {division by a zero complex value}

test loop_pm-2.6 {frequency out of order} -body {
    set dir [support::scratch]
    write_network [file join $dir net.dat] $network $freqs
    support::edit_line [file join $dir net.dat] 5 " 1.0e5 1 0 1 0 1 0 1 0"
    loop_pm::measure $dir {pm net.dat} ""
} -returnCodes error -result {net.dat: frequency not increasing at data row 4}

test loop_pm-2.7 {empty file among the matches} -body {
    set dir [support::scratch]
    write_network [file join $dir dm_a.dat] $network $freqs
    support::write_text [file join $dir dm_b.dat] ""
    loop_pm::measure $dir {pm dm_*.dat} ""
} -returnCodes error -result {dm_b.dat: empty file}

# Command line

test loop_pm-3.1 {run as a program with two figures and a peak} -body {
    set dir [support::scratch]
    write_loop [file join $dir dm_i.dat] $freqs [lmap f $freqs {two_pole $f 100.0 20e6 300e6}]
    write_loop [file join $dir cm_i.dat] $freqs [lmap f $freqs {two_pole $f 31.6 20e6 2e9}]
    lassign [support::run loop_pm -dir $dir -peak peak_gain_db pm_dm_deg=dm_*.dat pm_cm_deg=cm_*.dat] \
        code output errors
    lassign [two_pole_margin 100.0 20e6 300e6] - dm
    lassign [two_pole_margin 31.6 20e6 2e9] - cm
    list $code [support::check [support::figures $output] \
        [list pm_dm_deg $dm pm_cm_deg $cm peak_gain_db 39.99] 0.5] [llength [split $output \n]]
} -result {0 ok 3}

test loop_pm-3.2 {a glob matching nothing exits 1 and prints no figure} -body {
    set dir [support::scratch]
    write_loop [file join $dir dm_i.dat] $freqs [lmap f $freqs {two_pole $f 100.0 20e6 300e6}]
    lassign [support::run loop_pm -dir $dir pm_dm_deg=dm_*.dat pm_cm_deg=cm_*.dat] code output errors
    list $code $output [string match "*loop_pm: no file matches cm_*" $errors]
} -result {1 {} 1}

test loop_pm-3.3 {usage errors exit 2} -body {
    list [lindex [support::run loop_pm] 0] [lindex [support::run loop_pm -dir /tmp pm.dat] 0] \
        [lindex [support::run loop_pm -dir /tmp 9pm=x.dat] 0] [lindex [support::run loop_pm -peak] 0] \
        [lindex [support::run loop_pm -peak 1x pm=x.dat] 0] [lindex [support::run loop_pm -help] 0]
} -result {2 2 2 2 2 2}

support::cleanup
cleanupTests
