# Loop phase margin from Tian probe sweeps

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval loop_pm {
    variable usage "tclsh scripts/loop_pm.tcl ?-dir DIR? ?-peak NAME? FIGURE=GLOB ?FIGURE=GLOB ...?"
}

# Combine the two injections: Tv = -vy/vx, Ti = -iy/ix, T = (Tv Ti - 1)/(Tv + Ti + 2).
# Both currents must point along the loop, ix from the break into the load side
# and iy from the driver side into the break (i(vmy) of "Vmy y n 0"). An iy
# taken into the driver side flips Ti and gives a wrong T.
proc loop_pm::loop_gain {vx vy ix iy} {
    lmap x $vx y $vy a $ix b $iy {
        set tv [wrdata::cscale [wrdata::cdiv $y $x] -1.0]
        set ti [wrdata::cscale [wrdata::cdiv $b $a] -1.0]
        wrdata::cdiv [wrdata::csub [wrdata::cmul $tv $ti] {1.0 0.0}] \
            [wrdata::cadd [wrdata::cadd $tv $ti] {2.0 0.0}]
    }
}

# Find every unity crossing of |T|. Returns a list of {frequency margin},
# the margin being 180 + arg(T) unwrapped from the lowest frequency.
proc loop_pm::crossings {freqs gains label} {
    set levels [lmap gain $gains {wrdata::db [wrdata::cabs $gain] "$label: loop gain"}]
    set phases [wrdata::unwrap [lmap gain $gains {wrdata::carg $gain}]]
    if {[lindex $levels end] >= 0.0} {
        wrdata::fail [format "%s: |T| is %.3g dB at the highest frequency %g Hz, the sweep does not reach the last crossing" \
            $label [lindex $levels end] [lindex $freqs end]]
    }
    set result [list]
    for {set index 0} {$index < [llength $freqs] - 1} {incr index} {
        set next [expr {$index + 1}]
        set level0 [lindex $levels $index]
        set level1 [lindex $levels $next]
        if {($level0 >= 0.0) == ($level1 >= 0.0)} {
            continue
        }

        # Interpolate dB linearly in log frequency, and the phase alike
        set fraction [expr {$level0/($level0 - $level1)}]
        set f0 [lindex $freqs $index]
        set f1 [lindex $freqs $next]
        if {$f0 > 0.0} {
            set frequency [expr {$f0*pow($f1/$f0, $fraction)}]
        } else {
            set frequency [expr {$f0 + $fraction*($f1 - $f0)}]
        }
        set phase0 [lindex $phases $index]
        set phase [expr {$phase0 + $fraction*([lindex $phases $next] - $phase0)}]
        lappend result [list $frequency [expr {180.0 + $phase}]]
    }
    return $result
}

# Margin (180 without a crossing), peak |T| in dB and crossings of one file
proc loop_pm::analyse {path} {
    set sweep [wrdata::load $path]
    set label [dict get $sweep label]
    lassign [wrdata::require $sweep frequency real] freqs
    lassign [wrdata::require $sweep {vx vy ix iy} complex] vx vy ix iy
    wrdata::ascending $sweep frequency $freqs
    if {[lindex $freqs 0] < 0.0} {
        wrdata::fail "$label: negative frequency"
    }
    set gains [loop_gain $vx $vy $ix $iy]
    set found [crossings $freqs $gains $label]
    set peak [tcl::mathfunc::max {*}[lmap gain $gains {wrdata::db [wrdata::cabs $gain] "$label: loop gain"}]]
    if {[llength $found] == 0} {
        wrdata::note [format "%s: |T| never reaches 1 (peak %.2f dB), margin 180 deg" $label $peak]
        set margin 180.0
    } else {
        set margin ""
    }
    foreach crossing $found {
        lassign $crossing frequency value
        wrdata::note [format "%s: |T| = 1 at %.4g MHz, margin %.2f deg" $label [expr {$frequency/1e6}] $value]
        if {$margin eq "" || $value < $margin} {
            set margin $value
        }
    }
    return [dict create margin $margin peak $peak crossings $found]
}

proc loop_pm::measure {dir pairs peakName} {
    set result [list]
    set peak ""
    foreach {figure pattern} $pairs {
        set margin ""
        foreach path [wrdata::matches $dir $pattern] {
            set analysis [analyse $path]
            set value [dict get $analysis margin]
            if {$margin eq "" || $value < $margin} {
                set margin $value
            }
            set level [dict get $analysis peak]
            if {$peak eq "" || $level > $peak} {
                set peak $level
            }
        }
        lappend result $figure $margin
    }
    if {$peakName ne ""} {
        lappend result $peakName $peak
    }
    return $result
}

proc loop_pm::main {arguments} {
    variable usage
    wrdata::main loop_pm $usage {
        lassign [wrdata::options $arguments {-peak {{} name}}] options positional
        measure [dict get $options -dir] [wrdata::assignments $positional] [dict get $options -peak]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    loop_pm::main $::argv
}
