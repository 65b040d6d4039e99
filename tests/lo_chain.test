# lo_chain.tcl: switch gate levels, duty and overlap

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use lo_chain

# Five 200 ps periods (5 GHz) on a 1 ps grid, last sample inclusive
set lo 5e9
set period 200e-12
set times [support::range 0.0 1e-12 1001]

# Trapezoid of one period from low, rising over rise, high for width, falling over fall
proc trapezoid {times period delay shape} {
    lassign $shape low high rise width fall
    lmap time $times {
        set phase [expr {fmod($time - $delay + 4.0*$period, $period)}]
        if {$phase < $rise} {
            expr {$low + ($high - $low)*$phase/$rise}
        } elseif {$phase < $rise + $width} {
            expr {$high}
        } elseif {$phase < $rise + $width + $fall} {
            expr {$high - ($high - $low)*($phase - $rise - $width)/$fall}
        } else {
            expr {$low}
        }
    }
}

# Gates of both mixers, N half a period after P and Q a quarter period after I;
# shapes is a dict of gate and {low high rise width fall}, seconds for times
proc write_gates {dir shapes {times ""} {period ""} {vgb 0.86}} {
    if {$times eq ""} {
        set times $::times
        set period $::period
    }
    set columns [list time $times]
    foreach gate {gip gin gqp gqn} share {0.0 0.5 0.25 0.75} {
        lappend columns $gate [trapezoid $times $period [expr {$share*$period}] [dict get $shapes $gate]]
    }
    lappend columns vgb [lmap time $times {expr {$vgb}}]
    support::write [file join $dir lo_chain.dat] $columns
}

proc every {shape} {
    dict create gip $shape gin $shape gqp $shape gqn $shape
}

proc measure {dir args} {
    lassign [concat $args {0.25 0.47}] vicm threshold
    set figures [lo_chain::measure $dir $::lo $vicm $threshold]
    set result [dict create]
    foreach {name value} $figures {
        dict set result $name $value
    }
    return $result
}

# 0.3 to 1.5 V with 20 ps edges and 90 ps high: above the 0.9 V middle for 110 ps (55%).
# Above 0.72 V for 0.65 of each edge plus the top, 116 ps, so each edge pair of a mixer
# overlaps by 16 ps and a period holds 32 ps.
set wide {0.3 1.5 20e-12 90e-12 20e-12}

# Known answers

test lo_chain-1.1 {levels, duty and overlap of a wide gate against their closed form} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide]
    support::check [measure $dir] {gate_high_v 1.5 gate_low_v 0.3 duty_pct 55.0 overlap_ps 32.0 vgb_v 0.86} 1e-6
} -result ok

test lo_chain-1.2 {a narrow gate reads below 50% and gaps do not count as overlap} -body {
    set dir [support::scratch]
    write_gates $dir [every {0.3 1.5 20e-12 70e-12 20e-12}]
    support::check [measure $dir] {duty_pct 45.0 overlap_ps 0.0} 1e-6
} -result ok

test lo_chain-1.3 {unequal edges: 10 ps rise and 30 ps fall} -body {
    # above the middle 5 + 85 + 15 = 105 ps; above 0.72 V 6.5 + 85 + 19.5 = 111 ps
    set dir [support::scratch]
    write_gates $dir [every {0.3 1.5 10e-12 85e-12 30e-12}]
    support::check [measure $dir] {duty_pct 52.5 overlap_ps 22.0} 1e-6
} -result ok

test lo_chain-1.4 {the switch-on level follows VICM and the threshold} -body {
    # at 0.84 V each edge is above for 0.55 of its length: 112 ps, 24 ps of overlap
    set result {}
    foreach levels {{0.25 0.59} {0.37 0.47}} {
        set dir [support::scratch]
        write_gates $dir [every $wide]
        lappend result [support::check [measure $dir {*}$levels] {overlap_ps 24.0} 1e-6]
    }
    set result
} -result {ok ok}

test lo_chain-1.5 {a record one step short of the period end reads the same} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide] [lrange $times 0 end-1] $period
    support::check [measure $dir] {gate_high_v 1.5 gate_low_v 0.3 duty_pct 55.0 overlap_ps 32.0} 1e-6
} -result ok

test lo_chain-1.6 {6 GHz on a 1 ps grid, period corners between samples} -body {
    # 25 ps edges and 58.333 ps high: above 0.72 V for 90.833 ps, 2 x 7.5 ps of overlap
    set sixPeriod [expr {1.0/6e9}]
    set sixTimes [support::range 16e-9 1e-12 1001]
    set dir [support::scratch]
    write_gates $dir [every [list 0.3 1.5 25e-12 [expr {$sixPeriod/2.0 - 25e-12}] 25e-12]] $sixTimes $sixPeriod
    set figures [dict create {*}[lo_chain::measure $dir 6e9 0.25 0.47]]
    support::check $figures {gate_high_v 1.5 gate_low_v 0.3 duty_pct 50.0 overlap_ps 15.0} 0.05
} -result ok

# Worst of four gates and two mixers

test lo_chain-2.1 {lowest peak and highest trough, in either gate order} -body {
    set result {}
    foreach order {{gip gqn} {gqn gip}} {
        lassign $order weakHigh weakLow
        set shapes [every $wide]
        dict set shapes $weakHigh {0.3 1.42 20e-12 90e-12 20e-12}
        dict set shapes $weakLow {0.36 1.5 20e-12 90e-12 20e-12}
        set dir [support::scratch]
        write_gates $dir $shapes
        lappend result [support::check [measure $dir] {gate_high_v 1.42 gate_low_v 0.36} 1e-9]
    }
    set result
} -result {ok ok}

test lo_chain-2.2 {duty farthest from 50% on either side, in either gate order} -body {
    # tops of 92, 74 and 66 ps give 56, 47 and 43%, the others 55%
    set long {0.3 1.5 20e-12 92e-12 20e-12}
    set short {0.3 1.5 20e-12 74e-12 20e-12}
    set shorter {0.3 1.5 20e-12 66e-12 20e-12}
    set result {}
    foreach {first second expected} [list $long $short 56.0 $short $long 56.0 $long $shorter 43.0 $shorter $long 43.0] {
        set shapes [every $wide]
        dict set shapes gin $first
        dict set shapes gqp $second
        set dir [support::scratch]
        write_gates $dir $shapes
        lappend result [support::check [measure $dir] [list duty_pct $expected] 1e-6]
    }
    set result
} -result {ok ok ok ok}

test lo_chain-2.3 {larger overlap of the two mixers, in either order} -body {
    # a 100 ps wide top overlaps by 2 x 26 ps against 2 x 16 ps for the wide one
    set wider {0.3 1.5 20e-12 100e-12 20e-12}
    set result {}
    foreach pair {{gip gin} {gqp gqn}} {
        set shapes [every $wide]
        foreach gate $pair {
            dict set shapes $gate $wider
        }
        set dir [support::scratch]
        write_gates $dir $shapes
        lappend result [support::check [measure $dir] {overlap_ps 52.0} 1e-6]
    }
    set result
} -result {ok ok}

test lo_chain-2.4 {one late period sets the overlap} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide]
    set path [file join $dir lo_chain.dat]
    set data [wrdata::load $path]
    set gin [dict get $data columns gin]

    # hold gin high 5 ps longer in the fourth period, so that its fall starts at 615 ps
    for {set k 610} {$k < 615} {incr k} {
        lset gin $k 1.5
    }
    for {set k 615} {$k <= 635} {incr k} {
        lset gin $k [expr {1.5 - 1.2*($k - 615)/20.0}]
    }
    dict set data columns gin $gin
    set columns [list time $times]
    foreach name {gip gin gqp gqn vgb} {
        lappend columns $name [dict get $data columns $name]
    }
    support::write $path $columns
    support::check [measure $dir] {overlap_ps 37.0} 1e-6
} -result ok

# Missing and garbled input

test lo_chain-3.1 {no data file} -body {
    measure [support::scratch]
} -returnCodes error -match glob -result {missing file */lo_chain.dat}

test lo_chain-3.2 {a gate column missing} -body {
    set dir [support::scratch]
    support::write [file join $dir lo_chain.dat] [list time $times gip $times gin $times gqp $times vgb $times]
    measure $dir
} -returnCodes error -result {lo_chain.dat: no column gqn (has time, gip, gin, gqp, vgb)}

test lo_chain-3.3 {non-numeric field} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide]
    support::edit_line [file join $dir lo_chain.dat] 50 " 4.8e-11 1.5 0.3 1.5 0.3 0.86V"
    measure $dir
} -returnCodes error -result {lo_chain.dat: line 50: '0.86V' is not a number}

test lo_chain-3.4 {row of the wrong length} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide]
    support::edit_line [file join $dir lo_chain.dat] 50 " 4.8e-11 1.5 0.3"
    measure $dir
} -returnCodes error -result {lo_chain.dat: line 50 has 3 fields, the header has 6}

test lo_chain-3.5 {empty file} -body {
    set dir [support::scratch]
    support::write_text [file join $dir lo_chain.dat] ""
    measure $dir
} -returnCodes error -result {lo_chain.dat: empty file}

test lo_chain-3.6 {a record that is not whole LO periods} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide] [lrange $times 0 900] $period
    measure $dir
} -returnCodes error -match glob -result {lo_chain.dat: the * s record is not a whole number of periods*}

test lo_chain-3.7 {a record sampled unevenly} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide]
    support::edit_line [file join $dir lo_chain.dat] 50 " 4.75e-11 1.5 0.3 1.5 0.3 0.86"
    measure $dir
} -returnCodes error -match glob -result {lo_chain.dat: time not uniformly sampled*}

test lo_chain-3.8 {a gate that does not switch} -body {
    set dir [support::scratch]
    set shapes [every $wide]
    dict set shapes gqp {0.86 0.862 20e-12 90e-12 20e-12}
    write_gates $dir $shapes
    measure $dir
} -returnCodes error -result {gqp does not switch, its swing is 2 mV}

# Command line

test lo_chain-4.1 {run as a program} -body {
    set dir [support::scratch]
    write_gates $dir [every $wide]
    lassign [support::run lo_chain -dir $dir -lo 5e9] code output errors
    list $code [support::check [support::figures $output] \
        {gate_high_v 1.5 gate_low_v 0.3 duty_pct 55.0 overlap_ps 32.0 vgb_v 0.86} 1e-5] \
        [string match "*gip and gin: both above 0.720 V for up to 32.00 ps a period*" $errors]
} -result {0 ok 1}

test lo_chain-4.2 {failures exit 1, usage errors exit 2} -body {
    list [lindex [support::run lo_chain -dir [support::scratch]] 0] \
        [lindex [support::run lo_chain -dir /tmp extra] 0] \
        [lindex [support::run lo_chain -lo 0] 0] \
        [lindex [support::run lo_chain -threshold high] 0] \
        [lindex [support::run lo_chain -help] 0]
} -result {1 2 2 2 2}

support::cleanup
cleanupTests
