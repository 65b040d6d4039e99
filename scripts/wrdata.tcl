# wrdata reader and shared numerics

namespace eval wrdata {
    variable verbose 1
}

# Failures

proc wrdata::fail {message} {
    return -code error -errorcode {WRDATA DATA} $message
}

proc wrdata::usage_error {{message ""}} {
    return -code error -errorcode {WRDATA USAGE} $message
}

proc wrdata::note {message} {
    variable verbose
    if {$verbose} {
        puts stderr $message
    }
}

# Command line

proc wrdata::default_dir {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

# Parse options against a spec of {-name {default type}}; returns the option
# dict and the positional arguments. A numbers value is one argument holding a list.
proc wrdata::options {arguments spec} {
    set spec [dict merge [dict create -dir [list [default_dir] text]] $spec]
    set values [dict create]
    dict for {option entry} $spec {
        dict set values $option [lindex $entry 0]
    }
    set positional [list]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument in {-help --help -h}} {
            usage_error
        }
        if {![string match -* $argument]} {
            lappend positional $argument
            continue
        }
        if {![dict exists $spec $argument]} {
            usage_error "unknown option $argument"
        }
        incr index
        if {$index >= [llength $arguments]} {
            usage_error "option $argument needs a value"
        }
        set value [lindex $arguments $index]
        set type [lindex [dict get $spec $argument] 1]
        switch -- $type {
            number {
                if {![is_number $value]} {
                    usage_error "option $argument needs a number, got '$value'"
                }
            }
            numbers {
                if {[catch {llength $value}] || [llength $value] == 0} {
                    usage_error "option $argument needs a list of numbers, got '$value'"
                }
                foreach item $value {
                    if {![is_number $item]} {
                        usage_error "option $argument needs a list of numbers, got '$value'"
                    }
                }
            }
            name {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                    usage_error "option $argument needs a figure name, got '$value'"
                }
            }
        }
        dict set values $argument $value
    }
    set dir [dict get $values -dir]
    if {![file isdirectory $dir]} {
        fail "no directory $dir"
    }
    return [list $values $positional]
}

# Split FIGURE=GLOB arguments into a flat list of figure and pattern
proc wrdata::assignments {arguments} {
    if {[llength $arguments] == 0} {
        usage_error "no FIGURE=GLOB argument"
    }
    set pairs [list]
    foreach argument $arguments {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $argument -> figure pattern]} {
            usage_error "argument '$argument' is not FIGURE=GLOB"
        }
        lappend pairs $figure $pattern
    }
    return $pairs
}

proc wrdata::matches {dir pattern} {
    set files [lsort [glob -nocomplain -types f -directory $dir -- $pattern]]
    if {[llength $files] == 0} {
        fail "no file matches $pattern in $dir"
    }
    return $files
}

# Run a measurement body that returns name and value pairs, print them only
# when every step succeeded, and map failures to exit codes 1 (data) and 2 (usage).
proc wrdata::main {program usage body} {
    if {[catch {uplevel 1 $body} result options]} {
        set errorcode [dict get $options -errorcode]
        if {$errorcode eq {WRDATA USAGE}} {
            if {$result ne ""} {
                puts stderr "$program: $result"
            }
            puts stderr "usage: $usage"
            exit 2
        }
        if {$errorcode eq {WRDATA DATA}} {
            puts stderr "$program: $result"
        } else {
            puts stderr "$program: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    foreach {name value} $result {
        puts [figure $name $value]
    }
    flush stdout
    exit 0
}

proc wrdata::figure {name value} {
    return [format "%s = %.6g" $name $value]
}

# File reader

proc wrdata::is_number {text} {
    # reject nan and inf, which string is double accepts
    expr {[string is double -strict $text] && ![regexp {[nN]} $text]}
}

# Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.
# A name given twice in a row is a complex vector (real, imaginary columns).
proc wrdata::load {path} {
    set label [file tail $path]
    if {![file exists $path]} {
        fail "missing file $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$label: empty file"
    }

    # Split the header into columns
    set lines [split $text \n]
    set lineNumber 0
    set header {}
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} [string tolower $line]]
            break
        }
    }
    if {[is_number [lindex $header 0]]} {
        fail "$label: line $lineNumber: no header line (wrdata needs set wr_vecnames)"
    }
    set names [list]
    set kinds [dict create]
    set previous ""
    foreach name $header {
        if {$name eq $previous} {
            if {[dict get $kinds $name] eq "complex"} {
                fail "$label: column $name appears three times in the header"
            }
            dict set kinds $name complex
        } elseif {[dict exists $kinds $name]} {
            fail "$label: column $name appears twice in the header"
        } else {
            dict set kinds $name real
            lappend names $name
        }
        set previous $name
    }
    set width [llength $header]

    # Check and collect every data row
    set rows 0
    for {set index 0} {$index < $width} {incr index} {
        set field($index) [list]
    }
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != $width} {
            fail "$label: line $lineNumber has [llength $values] fields, the header has $width"
        }
        set index 0
        foreach value $values {
            if {![is_number $value]} {
                fail "$label: line $lineNumber: '$value' is not a number"
            }
            lappend field($index) [expr {double($value)}]
            incr index
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$label: header only, no data rows"
    }

    # Join each complex pair into {re im} items
    set columns [dict create]
    set index 0
    foreach name $names {
        if {[dict get $kinds $name] eq "complex"} {
            set next [expr {$index + 1}]
            dict set columns $name [lmap re $field($index) im $field($next) {list $re $im}]
            incr index 2
        } else {
            dict set columns $name $field($index)
            incr index
        }
    }
    note "$label: $rows rows, columns [join $names {, }]"
    return [dict create path $path label $label names $names kinds $kinds columns $columns rows $rows]
}

# Return the named columns, each of the given kind (real or complex)
proc wrdata::require {data names kind} {
    set label [dict get $data label]
    set result [list]
    foreach name $names {
        if {![dict exists $data kinds $name]} {
            fail "$label: no column $name (has [join [dict get $data names] {, }])"
        }
        set actual [dict get $data kinds $name]
        if {$actual ne $kind} {
            fail "$label: column $name is $actual, $kind expected"
        }
        lappend result [dict get $data columns $name]
    }
    return $result
}

proc wrdata::ascending {data name values} {
    set previous ""
    set row 0
    foreach value $values {
        incr row
        if {$previous ne "" && $value <= $previous} {
            fail "[dict get $data label]: $name not increasing at data row $row"
        }
        set previous $value
    }
}

# Complex arithmetic on {re im} pairs

proc wrdata::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc wrdata::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc wrdata::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc wrdata::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0.0} {
        fail "division by a zero complex value"
    }
    list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]
}

proc wrdata::cscale {a factor} {
    lassign $a ar ai
    list [expr {$ar*$factor}] [expr {$ai*$factor}]
}

proc wrdata::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# Argument in degrees, in (-180, 180]
proc wrdata::carg {a} {
    lassign $a ar ai
    set degrees [expr {atan2($ai, $ar)*180.0/acos(-1.0)}]
    if {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# Element-wise difference of two real or two complex columns
proc wrdata::difference {a b} {
    if {[llength [lindex $a 0]] == 2} {
        return [lmap x $a y $b {csub $x $y}]
    }
    lmap x $a y $b {expr {$x - $y}}
}

# Decibels, phase

proc wrdata::db {ratio {what "amplitude ratio"}} {
    if {!($ratio > 0.0)} {
        fail "$what is zero, no dB value"
    }
    expr {20.0*log10($ratio)}
}

proc wrdata::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Unwrap a phase list continuously from its first point, which stays in (-180, 180]
proc wrdata::unwrap {phases} {
    set result [list]
    set previous ""
    foreach phase $phases {
        if {$previous eq ""} {
            set previous [wrap $phase]
        } else {
            set previous [expr {$previous + [wrap [expr {$phase - $previous}]]}]
        }
        lappend result $previous
    }
    return $result
}

# Linear interpolation of real or complex values at x (xs increasing)
proc wrdata::interp {xs ys x what} {
    set count [llength $xs]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set tolerance [expr {1e-9*max(abs($first), abs($last))}]
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        fail "$what: [format %g $x] lies outside the data range [format %g $first] to [format %g $last]"
    }
    if {$count == 1} {
        return [lindex $ys 0]
    }

    # Find the bracketing pair by bisection
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set fraction [expr {min(1.0, max(0.0, double($x - $x0)/($x1 - $x0)))}]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {[llength $y0] == 2} {
        return [cadd [cscale $y0 [expr {1.0 - $fraction}]] [cscale $y1 $fraction]]
    }
    expr {$y0 + $fraction*($y1 - $y0)}
}

# Tones on a uniformly sampled record

# Check a record for uniform steps, whole periods of every frequency in freqs
# and four samples a period of fastest. Returns {t0 dt n}, n samples to sum.
proc wrdata::periodic {data times freqs fastest} {
    set label [dict get $data label]
    set count [llength $times]
    if {$count < 8} {
        fail "$label: $count samples is too short a record"
    }
    set t0 [lindex $times 0]
    set dt [expr {([lindex $times end] - $t0)/($count - 1)}]
    if {!($dt > 0.0)} {
        fail "$label: time does not advance"
    }

    # Check uniform sampling
    set index 0
    foreach time $times {
        if {abs($time - ($t0 + $index*$dt)) > 0.05*$dt} {
            fail "$label: time not uniformly sampled near [format %g $time] s (linearize the record)"
        }
        incr index
    }
    if {$dt > 0.25/$fastest} {
        fail "$label: step [format %g $dt] s gives fewer than 4 samples per period of [format %g $fastest] Hz"
    }

    # Sum all samples if the last is one step short of the period end, else drop an inclusive last sample
    foreach samples [list $count [expr {$count - 1}]] {
        set span [expr {$samples*$dt}]
        set whole 1
        foreach frequency $freqs {
            set cycles [expr {round($span*$frequency)}]
            if {$cycles < 1 || abs($span - $cycles/double($frequency)) > 0.05*$dt} {
                set whole 0
                break
            }
        }
        if {$whole} {
            set layout [expr {$samples == $count ? "last sample one step short" : "inclusive last sample"}]
            note "$label: [format %g $span] s window, $samples samples summed ($layout)"
            return [dict create t0 $t0 dt $dt n $samples]
        }
    }
    set list [join [lmap frequency $freqs {format %g $frequency}] {, }]
    fail "$label: the [format %g [expr {($count - 1)*$dt}]] s record is not a whole number of periods of every tone ($list Hz)"
}

# Single-bin DFT of each column at frequency f over the record. Each phasor P
# gives the tone as Re(P exp(j 2 pi f t)), so its modulus is the amplitude.
proc wrdata::phasors {record columns frequency} {
    set t0 [dict get $record t0]
    set dt [dict get $record dt]
    set n [dict get $record n]
    set omega [expr {2.0*acos(-1.0)*$frequency}]
    set cosines [list]
    set sines [list]
    for {set k 0} {$k < $n} {incr k} {
        set phase [expr {$omega*($t0 + $k*$dt)}]
        lappend cosines [expr {cos($phase)}]
        lappend sines [expr {sin($phase)}]
    }
    set result [list]
    foreach column $columns {
        set re 0.0
        set im 0.0
        foreach x [lrange $column 0 [expr {$n - 1}]] c $cosines s $sines {
            set re [expr {$re + $x*$c}]
            set im [expr {$im - $x*$s}]
        }
        lappend result [list [expr {2.0*$re/$n}] [expr {2.0*$im/$n}]]
    }
    return $result
}

proc wrdata::phasor {record column frequency} {
    lindex [phasors $record [list $column] $frequency] 0
}
