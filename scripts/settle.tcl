# Settling time of start-up records

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval settle {
    variable usage "tclsh scripts/settle.tcl ?-dir DIR? ?-band VOLTS? FIGURE=GLOB ?FIGURE=GLOB ...?"
}

# Settling time in seconds from the record's first sample: the last time any
# column lies outside +-band of its own final value. A record whose last
# excursion falls in its final 10% counts its full length.
proc settle::record {path band} {
    set data [wrdata::load $path]
    set label [dict get $data label]
    lassign [wrdata::require $data time real] times
    set outputs [lsearch -all -inline -not -exact [dict get $data names] time]
    if {[llength $outputs] == 0} {
        wrdata::fail "$label: no output column beside time"
    }
    set columns [wrdata::require $data $outputs real]
    set previous ""
    set row 0
    foreach time $times {
        incr row
        if {$previous ne "" && $time < $previous} {
            wrdata::fail "$label: time runs backwards at data row $row"
        }
        set previous $time
    }
    set start [lindex $times 0]
    set length [expr {[lindex $times end] - $start}]
    if {!($length > 0.0)} {
        wrdata::fail "$label: the record has no length"
    }

    # Find the last excursion of each column, interpolating its return into the band
    set settled 0.0
    set latest ""
    foreach name $outputs column $columns {
        set final [lindex $column end]
        set last -1
        set index 0
        foreach value $column {
            if {abs($value - $final) > $band} {
                set last $index
            }
            incr index
        }
        if {$last < 0} {
            continue
        }
        set value0 [lindex $column $last]
        set value1 [lindex $column $last+1]
        set time0 [lindex $times $last]
        set time1 [lindex $times $last+1]
        set error0 [expr {abs($value0 - $final)}]
        set error1 [expr {abs($value1 - $final)}]
        set time [expr {$time0 + ($time1 - $time0)*($error0 - $band)/($error0 - $error1)}]
        if {$time - $start > $settled} {
            set settled [expr {$time - $start}]
            set latest $name
        }
    }
    if {$settled > 0.9*$length} {
        wrdata::note [format "%s: %s is not settled over the last 10%% of the record, counting its full length %.4g us" \
            $label $latest [expr {$length*1e6}]]
        return $length
    }
    if {$latest eq ""} {
        wrdata::note "$label: every column within the band from the first sample"
    } else {
        wrdata::note [format "%s: settled at %.4g us (last %s)" $label [expr {$settled*1e6}] $latest]
    }
    return $settled
}

proc settle::measure {dir pairs band} {
    set result [list]
    foreach {figure pattern} $pairs {
        set worst ""
        foreach path [wrdata::matches $dir $pattern] {
            set value [record $path $band]
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
        lappend result $figure [expr {$worst*1e6}]
    }
    return $result
}

proc settle::main {arguments} {
    variable usage
    wrdata::main settle $usage {
        lassign [wrdata::options $arguments {-band {5e-3 number}}] options positional
        set band [dict get $options -band]
        if {!($band > 0.0)} {
            wrdata::usage_error "-band must be positive"
        }
        measure [dict get $options -dir] [wrdata::assignments $positional] $band
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    settle::main $::argv
}
