# ctrl_sim.tcl: figures of the logic benches, and the reset test

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join $support::scripts ctrl_sim.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

testConstraint icarus [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]

test ctrl_sim-1.1 {the count among the bench's other lines} -body {
    ctrl_sim::figure "pass  never both high: none\nFAIL  dead time: 25 ns\nfailures = 3\n" failures
} -result 3

test ctrl_sim-1.2 {a missing, repeated or garbled count fails} -body {
    set result {}
    foreach text {"failures 0\n" "failures = 0\nfailures = 0\n" "failures = x\n" "failures = -1\n"
            "failures = 1.5\n" "unknown_outputs = 0\n"} {
        lappend result [catch {ctrl_sim::figure $text failures}]
    }
    set result
} -result {1 1 1 1 1 1}

test ctrl_sim-2.1 {rx_ctrl leaves no output unknown after reset} -constraints icarus -body {
    lassign [support::run ctrl_sim reset -dir [support::scratch]] code output
    list $code [ctrl_sim::figure $output unknown_outputs]
} -result {0 0}

# Deliberate test bug: a copy of rx_ctrl with TST_EN left out of its reset branch
proc unreset_copy {} {
    set handle [open [file join $support::root rtl rx_ctrl.sv]]
    set text [read $handle]
    close $handle
    set count [regsub {(\n\s+LO_EN <= 1'b0;)\n\s+TST_EN <= 1'b0;} $text {\1} text]
    if {$count != 1} {
        error "rx_ctrl.sv: reset branch not found"
    }
    set path [file join [support::scratch] rx_ctrl_unreset.sv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test ctrl_sim-2.2 {an output register left out of reset is counted} -constraints icarus -body {
    lassign [support::run ctrl_sim reset -dir [support::scratch] -rtl [unreset_copy]] code output
    list $code [expr {[ctrl_sim::figure $output unknown_outputs] > 0}] \
        [regexp {unknown output at [0-9.]+ ns \(reset, CLK, TEST and BW unknown} $output]
} -result {0 1 1}

test ctrl_sim-2.3 {a missing design fails the run} -body {
    lassign [support::run ctrl_sim reset -dir [support::scratch] \
        -rtl [file join $cases no_such_design.sv]] code output errors
    list $code [string match "*missing source*" $errors]
} -result {1 1}

testConstraint verilator [expr {[auto_execok verilator] ne ""}]

# A copy of the model with no LO recovery time
proc prompt_model {} {
    set handle [open [file join $support::root model midband_rx.sv]]
    set text [read $handle]
    close $handle
    set count [regsub {(parameter real LO_RECOVERY_S = )[^,]+,} $text {\10.0,} text]
    if {$count != 1} {
        error "midband_rx.sv: LO_RECOVERY_S not found"
    }
    set path [file join [support::scratch] midband_rx_prompt.sv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test ctrl_sim-3.1 {a model whose gain returns at once fails the check after LO_EN rises} -constraints verilator -body {
    puts "running ctrl_bench around a model without LO recovery"
    lassign [support::run ctrl_sim bench -dir [support::scratch] -model [prompt_model]] code output
    list $code [ctrl_sim::figure $output failures] \
        [regexp {FAIL  gain short after LO_EN rises: 20 MHz gain 0.000 dB below} $output]
} -result {0 1 1}

support::cleanup
cleanupTests
