# Project check

set passed 0
set failed 0
file mkdir build

# cores per configuration, NAME=N, from -jobs, and the configurations (and unit, for the unit
# tests) that -background runs at a lower priority
set jobs [dict create]
set background [list]
while {[lindex $argv 0] in {-jobs -background}} {
    if {[llength $argv] < 2} {
        puts stderr "[lindex $argv 0] needs a value"
        exit 2
    }
    if {[lindex $argv 0] eq "-jobs"} {
        foreach entry [lindex $argv 1] {
            if {![regexp {^([\w.-]+)=([1-9]\d*)$} $entry -> name cores]} {
                puts stderr "-jobs entry '$entry' is not NAME=CORES"
                exit 2
            }
            dict set jobs $name $cores
        }
    } else {
        set background [lindex $argv 1]
    }
    set argv [lrange $argv 2 end]
}

# Run a command at the lower priority when its name is in the background list
proc prioritised {name command} {
    if {$name in $::background} {
        return [list nice -n 10 {*}$command]
    }
    return $command
}

# whole sign-off, one count per configuration, all configurations at once
if {[llength $argv] == 0} {
    puts stderr "no signoff configuration given"
    incr failed
}
set runs [list]
foreach config $argv {
    set name [file rootname [file tail $config]]
    set log [file join build "signoff_$name.log"]
    set command [list signoff run $config]
    if {[dict exists $jobs $name]} {
        set command [list signoff run -j [dict get $jobs $name] $config]
    }
    set command [prioritised $name $command]
    puts "== [join $command] (log $log)"
    flush stdout
    if {[catch {open |[list {*}$command >& $log] w} channel]} {
        puts stderr "signoff run $config could not start: $channel"
        incr failed
        continue
    }
    lappend runs $config $log $channel
}

# unit tests, while the sign-off runs; they report their own totals on their last line
set unitLog [file join build unit.log]
set status [catch {exec {*}[prioritised unit [list tclsh tests/all.tcl]] 2>@ stderr | tee $unitLog >@ stdout} result]
set lastLine ""
if {[file exists $unitLog]} {
    set handle [open $unitLog]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne ""} { set lastLine [string trim $line] }
    }
    close $handle
}
if {[regexp {^(\d+) passed, (\d+) failed$} $lastLine -> unitPassed unitFailed]} {
    incr passed $unitPassed
    incr failed $unitFailed
    if {$status != 0 && $unitFailed == 0} {
        puts stderr "unit tests exited non-zero with no failure counted"
        incr failed
    }
} else {
    puts stderr "unit tests printed no count line"
    incr failed
}

# wait for each run in turn, then print its log
foreach {config log channel} $runs {
    set status [catch {close $channel} result]
    puts "== signoff run $config"
    if {[file exists $log]} {
        set handle [open $log r]
        puts -nonewline [read $handle]
        close $handle
    } else {
        puts stderr "signoff run $config left no log"
        set status 1
    }
    if {$status == 0} {
        incr passed
    } else {
        incr failed
    }
}

# open items
set pendingPath [file join signoff pending]
if {[file exists $pendingPath]} {
    puts "== $pendingPath"
    set handle [open $pendingPath]
    puts -nonewline [read $handle]
    close $handle
} else {
    puts "== no $pendingPath"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
