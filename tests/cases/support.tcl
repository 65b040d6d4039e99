# Test support for the measurement scripts

package require tcltest 2

namespace eval support {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable scripts [file join $root scripts]
    variable dirs [list]
    variable counter 0
}

# Source one measurement script without running its main, quietly
proc support::use {name} {
    variable scripts
    uplevel #0 [list source [file join $scripts $name.tcl]]
    set ::wrdata::verbose 0
}

# Make an empty scratch directory outside the project tree
proc support::scratch {} {
    variable dirs
    variable counter
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    incr counter
    set dir [file join $base "midband_rx_test_[pid]_$counter"]
    file delete -force $dir
    file mkdir $dir
    lappend dirs $dir
    return $dir
}

proc support::cleanup {} {
    variable dirs
    foreach dir $dirs {
        file delete -force $dir
    }
    set dirs [list]
}

# Write a file in the layout ngspice wrdata gives with wr_singlescale and
# wr_vecnames. columns is a list of name and values; a value given as a
# {re im} pair makes the vector complex, which takes two columns.
proc support::write {path columns} {
    set header ""
    set lists [list]
    foreach {name values} $columns {
        if {[llength [lindex $values 0]] == 2} {
            append header [format " %-15s" $name] [format " %-15s" $name]
            lappend lists [lmap value $values {lindex $value 0}] [lmap value $values {lindex $value 1}]
        } else {
            append header [format " %-15s" $name]
            lappend lists $values
        }
    }
    set channel [open $path w]
    puts $channel $header
    set rows [llength [lindex $lists 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line ""
        foreach list $lists {
            append line [format "% .8e " [lindex $list $row]]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

proc support::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Replace one line of a file (1-based, the header being line 1)
proc support::edit_line {path number text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines [expr {$number - 1}] $text
    write_text $path [join $lines \n]
}

# Run a script as its own tclsh process; returns {code stdout stderr}
proc support::run {name args} {
    variable scripts
    set scratch [scratch]
    set outputFile [file join $scratch stdout.txt]
    set errorFile [file join $scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $scripts $name.tcl] {*}$args > $outputFile 2> $errorFile
    } message options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        } else {
            set code "error: $message"
        }
    }
    set result [list $code]
    foreach path [list $outputFile $errorFile] {
        set channel [open $path r]
        lappend result [string trimright [read $channel] \n]
        close $channel
    }
    return $result
}

# Parse name = number lines into a dict; any other line is returned as an error
proc support::figures {text} {
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            return -code error "not a figure line: '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# Compare a number against an expected value; returns ok or a description
proc support::near {actual expected tolerance} {
    if {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected +- $tolerance"
}

# Compare every named figure of a name/value list against expected values
proc support::check {figures expected tolerance} {
    set problems [list]
    foreach {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
            continue
        }
        set verdict [near [dict get $figures $name] $value $tolerance]
        if {$verdict ne "ok"} {
            lappend problems "$name: $verdict"
        }
    }
    if {[llength $problems] == 0} {
        return ok
    }
    return [join $problems "; "]
}

# Complex arithmetic for test signals
proc support::polar {magnitude degrees} {
    set radians [expr {$degrees*acos(-1.0)/180.0}]
    list [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]
}

proc support::from_db {db} {
    expr {pow(10.0, $db/20.0)}
}

proc support::range {first step count} {
    set result [list]
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$first + $index*$step}]
    }
    return $result
}

# Sum of cosines at the given times: tones is a list of {frequency amplitude degrees}
proc support::cosines {times tones {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    lmap time $times {
        set value $offset
        foreach tone $tones {
            lassign $tone frequency amplitude degrees
            set value [expr {$value + $amplitude*cos(2.0*$pi*$frequency*$time + $degrees*$pi/180.0)}]
        }
        set value
    }
}
