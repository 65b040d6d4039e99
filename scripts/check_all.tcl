# Project check

proc run_step {label command} {
    puts "== $label"
    flush stdout
    set status [catch {exec {*}$command >@ stdout 2>@ stderr} result options]
    if {$status == 0} {
        return 0
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        return [lindex [dict get $options -errorcode] 2]
    }
    puts stderr "$label could not run: $result"
    return 127
}

set passed 0
set failed 0

# unit tests report their own totals on their last line
set unitLog [file join build unit.log]
file mkdir build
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

# whole sign-off, one count per configuration
if {[llength $argv] == 0} {
    puts stderr "no signoff configuration given"
    incr failed
}
foreach config $argv {
    if {[run_step "signoff run $config" [list signoff run $config]] == 0} {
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
