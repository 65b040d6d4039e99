# Unit test runner

set testDir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $testDir *.test]]
if {[llength $files] == 0} {
    puts "no test files in $testDir"
    incr failed
}

foreach path $files {
    set name [file tail $path]

    # Run each file in its own tclsh, so a crash counts against that file only
    set status [catch {
        set channel [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]
        set output [read $channel]
        close $channel
    } message]
    if {$status && ![info exists output]} {
        set output $message
    }

    # Read the tcltest totals line
    set crashed ""
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total filePassed fileSkipped fileFailed]} {
        if {$status} {
            set crashed "exited non-zero after its totals"
        }
    } else {
        set crashed [expr {$status ? "crashed" : "printed no totals"}]
        lassign {0 0 0 0} total filePassed fileSkipped fileFailed
    }

    # Count a skipped test as failed, since it did not run
    set fileFailed [expr {$fileFailed + $fileSkipped + ($crashed ne "" ? 1 : 0)}]
    incr passed $filePassed
    incr failed $fileFailed
    if {$crashed ne ""} {
        puts "$name: $crashed"
    } elseif {$fileSkipped > 0} {
        puts "$name: $filePassed passed, $fileFailed failed ($fileSkipped skipped)"
    } else {
        puts "$name: $filePassed passed, $fileFailed failed"
    }
    if {$fileFailed > 0} {
        puts [string trimright $output]
    }
    flush stdout
    unset -nocomplain output
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
