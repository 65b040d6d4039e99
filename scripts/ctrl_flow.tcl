# rx_ctrl through the stock flow

namespace eval ctrl_flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "tclsh scripts/ctrl_flow.tcl ?-dir DIR?"
    variable corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
}

proc ctrl_flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack of one check (max for setup, min for hold) from an OpenROAD log
proc ctrl_flow::worst_slack {text check} {
    if {$check ni {max min}} {
        error "unknown check $check"
    }
    set values [regexp -all -inline -line "^worst slack $check (\\S+)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no worst $check slack in the timing report"
    }
    if {[llength $values] > 2} {
        error "more than one worst $check slack in the timing report"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "worst $check slack '$value' is not a number"
    }
    return $value
}

# Smallest of the corners' slacks
proc ctrl_flow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    set worst ""
    foreach value $values {
        if {![string is double -strict $value]} {
            error "slack '$value' is not a number"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Violations left by the detailed router: the last count in its log, which
# must agree with the entries of its DRC report
proc ctrl_flow::route_violations {log report} {
    set counts [regexp -all -inline -line {Number of violations = (\S+)\.\s*$} $log]
    if {[llength $counts] == 0} {
        error "the router log gives no violation count"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        error "the router log gives '$count' violations"
    }
    set entries 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs:|bbox = |congestion)} $line]} {
            error "unread line in the DRC report: '$line'"
        }
    }
    if {$entries != $count} {
        error "the router log gives $count violations, its DRC report $entries"
    }
    return $count
}

proc ctrl_flow::run {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set lines [split [string trimright [read_text $log]] \n]
        puts [join [lrange $lines end-30 end] \n]
        error "$tool failed: [lindex [split $message \n] 0]"
    }
    return [read_text $log]
}

proc ctrl_flow::main {arguments} {
    variable root
    variable usage
    variable corners

    set dir [file join $root build ctrl_flow]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    }
    foreach {option value} $arguments {
        switch -- $option {
            -dir {set dir $value}
            default {error "unknown option $option\nusage: $usage"}
        }
    }
    if {[llength $arguments] % 2} {
        error "usage: $usage"
    }
    if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold the flow's Makefile"
    }

    # run the stock flow in its own folder
    set work [file normalize [file join $dir flow]]
    file delete -force $work
    file mkdir $work
    set config [file join $root flow rx_ctrl config.mk]
    puts "running the flow in $work"
    flush stdout
    set start [clock milliseconds]
    run [file join $work flow.log] make -C $work -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2
    puts [format "flow finished in %.0f s" [expr {([clock milliseconds] - $start)/1000.0}]]

    # time each corner alone
    set results [file join $work results ihp-sg13g2 rx_ctrl base]
    set setup [list]
    set hold [list]
    foreach {corner library} $corners {
        set ::env(CTRL_LIB) [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib $library]
        set ::env(CTRL_RESULTS) $results
        set ::env(CTRL_SDC) [file join $root flow rx_ctrl constraint.sdc]
        set text [run [file join $work slack_$corner.log] openroad -no_init -no_splash -exit \
            [file join $root flow rx_ctrl slack.tcl]]
        lappend setup [worst_slack $text max]
        lappend hold [worst_slack $text min]
        puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner \
            [lindex $setup end] [lindex $hold end]]
        if {$corner eq "slow" && [regexp -line {^cells: .*$} $text line]} {
            puts $line
        }
    }

    # read the detailed router's count
    set violations [route_violations \
        [read_text [file join $work logs ihp-sg13g2 rx_ctrl base 5_2_route.log]] \
        [read_text [file join $work reports ihp-sg13g2 rx_ctrl base 5_route_drc.rpt]]]

    puts [format "setup_slack_ns = %.4f" [worst $setup]]
    puts [format "hold_slack_ns = %.4f" [worst $hold]]
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ctrl_flow::main $argv} message]} {
        puts stderr "ctrl_flow: $message"
        exit 1
    }
}
