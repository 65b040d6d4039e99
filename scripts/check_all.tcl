# Project check

set passed 0
set failed 0
file mkdir build

# whole sign-off, one count per configuration, all configurations at once
if {[llength $argv] == 0} {
    puts stderr "no signoff configuration given"
    incr failed
}
set runs [list]
foreach config $argv {
    set log [file join build "signoff_[file rootname [file tail $config]].log"]
    puts "== signoff run $config (log $log)"
    flush stdout
    if {[catch {open [list |signoff run $config >& $log] w} channel]} {
        puts stderr "signoff run $config could not start: $channel"
        incr failed
        continue
    }
    lappend runs $config $log $channel
}

# unit tests, while the sign-off runs; they report their own totals on their last line
set unitLog [file join build unit.log]
set status [catch {exec tclsh tests/all.tcl 2>@ stderr | tee $unitLog >@ stdout} result]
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
