# Logic benches of rx_ctrl

namespace eval ctrl_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "tclsh scripts/ctrl_sim.tcl bench|reset ?-dir DIR? ?-rtl FILE? ?-model FILE?"
}

# Value of the one line NAME = COUNT in a simulator's output
proc ctrl_sim::figure {text name} {
    set values [list]
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "the simulation printed no $name"
    }
    if {[llength $values] > 1} {
        error "the simulation printed $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is integer -strict $value] || $value < 0} {
        error "the simulation printed $name = $value, not a count"
    }
    return $value
}

# Run one tool into a log; a missing tool or a non-zero exit is an error
proc ctrl_sim::run {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts [join [lrange $lines end-30 end] \n]
        error "$tool failed: [lindex [split $message \n] 0]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc ctrl_sim::source_file {path} {
    variable root
    set path [file join $root $path]
    if {![file isfile $path]} {
        error "missing source $path"
    }
    return $path
}

# Compile the bench around the model in Verilator and run it
proc ctrl_sim::bench {dir rtl model} {
    set sources [list [source_file bench/ctrl_bench.sv] [source_file $rtl] [source_file $model]]
    set build [file join $dir ctrl_bench]
    file delete -force $build
    file mkdir $build
    puts "compiling ctrl_bench in Verilator"
    flush stdout
    run [file join $build verilator.log] verilator --binary --timing --no-sched-zero-delay \
        --timescale 1ps/1fs --top-module ctrl_bench --build-jobs 1 -Mdir [file join $build obj] {*}$sources
    puts "running ctrl_bench"
    flush stdout
    set text [run [file join $build run.log] [file join $build obj Vctrl_bench]]
    puts -nonewline $text
    figure $text failures
}

# Compile the reset test in Icarus and run it
proc ctrl_sim::reset {dir rtl} {
    set sources [list [source_file bench/ctrl_reset.sv] [source_file $rtl]]
    set build [file join $dir ctrl_reset]
    file delete -force $build
    file mkdir $build
    puts "compiling ctrl_reset in Icarus"
    flush stdout
    set image [file join $build ctrl_reset.vvp]
    run [file join $build iverilog.log] iverilog -g2012 -o $image {*}$sources
    puts "running ctrl_reset"
    flush stdout
    set text [run [file join $build run.log] vvp -n $image]
    puts -nonewline $text
    figure $text unknown_outputs
}

proc ctrl_sim::main {arguments} {
    variable usage
    set dir [pwd]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    }
    set rtl rtl/rx_ctrl.sv
    set model model/midband_rx.sv
    set which [lindex $arguments 0]
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -dir {set dir $value}
            -rtl {set rtl $value}
            -model {set model $value}
            default {error "unknown option $option\nusage: $usage"}
        }
    }
    if {[llength $arguments] % 2 != 1} {
        error "usage: $usage"
    }
    set dir [file normalize $dir]
    switch -- $which {
        bench {bench $dir $rtl $model}
        reset {reset $dir $rtl}
        default {error "usage: $usage"}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ctrl_sim::main $argv} message]} {
        puts stderr "ctrl_sim: $message"
        exit 1
    }
}
