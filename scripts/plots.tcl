# Datasheet plots
#
# Writes doc/gain_offset.png, doc/s11.png and doc/tia_loop.png. They are
# generated files, redrawn by make plots from build/plot_runs and build/model.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] rx_tones.tcl]
source [file join [file dirname [file normalize [info script]]] s11.tcl]
source [file join [file dirname [file normalize [info script]]] loop_pm.tcl]

namespace eval plots {
    variable usage "tclsh scripts/plots.tcl ?-runs DIR? ?-model DIR? ?-data DIR? ?-doc DIR? ?-limits FILE? ?gain_offset? ?s11? ?tia_loop?"
    variable names {gain_offset s11 tia_loop}
    variable defaults {
        runs build/plot_runs model build/model data build/plots doc doc
        limits signoff/midband_rx.limits.toml
        corners {tt ss_cold ss_hot ff_cold} loop_corners {tt ss_hot}
        mode_corner tt mode_edges {20 80}
    }
    variable lo 6e9
    variable offsets {20e6 40e6 200e6}
    variable loop_file dm_i_mixer.dat
}

# Run folders

# Files a deck wrote with signoff sim --out RUNS/BENCH_CORNER
proc plots::run_dir {runs bench corner} {
    set top [file join $runs ${bench}_$corner]
    set dir [file join $top spec $bench $corner]
    if {![file isdirectory $dir]} {
        wrdata::fail "no run of $bench at $corner in $top (make plot-data)"
    }
    return $dir
}

# Name the rx_core netlist of a run from the copy signoff left beside it
proc plots::netlist {runs bench corner} {
    run_dir $runs $bench $corner
    set folder [file join $runs ${bench}_$corner netlists]
    set extracted [file join $folder rx_core.spice]
    if {[file exists $extracted]} {
        set channel [open $extracted r]
        set first [gets $channel]
        close $channel
        if {[string match -nocase "*extracted*" $first]} {
            return "rx_core extracted"
        }
        wrdata::fail "$extracted: first line '$first' does not say how rx_core was made"
    }
    if {[file exists [file join $folder rx_core.schematic.spice]]} {
        return "rx_core schematic"
    }
    wrdata::fail "no rx_core netlist in $folder"
}

proc plots::common_netlist {runs bench corners} {
    set names [lsort -unique [lmap corner $corners {netlist $runs $bench $corner}]]
    if {[llength $names] != 1} {
        wrdata::fail "$bench runs mix netlists: [join $names {, }]"
    }
    return [lindex $names 0]
}

# Model gain curve: comment lines starting with #, then offset_hz gain_db rows
proc plots::model_gain {path {target model-gain}} {
    if {![file exists $path]} {
        wrdata::fail "missing model file $path (make $target)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set label [file tail $path]
    set rows [list]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            wrdata::fail "$label: line $lineNumber has [llength $fields] fields, offset_hz gain_db expected"
        }
        lassign $fields offset gain
        foreach value $fields {
            if {![wrdata::is_number $value]} {
                wrdata::fail "$label: line $lineNumber: '$value' is not a number"
            }
        }
        if {!($offset > 0.0)} {
            wrdata::fail "$label: line $lineNumber: offset $offset Hz is not positive"
        }
        if {[llength $rows] > 0 && $offset <= [lindex $rows end 0]} {
            wrdata::fail "$label: line $lineNumber: offset not increasing"
        }
        lappend rows [list [expr {double($offset)}] [expr {double($gain)}]]
    }
    if {[llength $rows] == 0} {
        wrdata::fail "$label: no data rows"
    }
    return $rows
}

# Limits of one bench's figures from the specification's limits file:
# a list of dicts with figure, max or min, and corners (empty for every corner)
proc plots::limits {path bench} {
    if {![file exists $path]} {
        wrdata::fail "missing limits file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set label [file tail $path]
    set rows [list]
    set row ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]

        # Start a row at each [[spec]] header and end it at any other header
        if {[string index $line 0] eq "\["} {
            if {$row ne ""} {
                lappend rows $row
            }
            set row [expr {$line eq "\[\[spec\]\]" ? [dict create line $lineNumber corners {}] : ""}]
            continue
        }
        if {$row eq "" || ![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        switch -- $key {
            figure {
                if {![regexp {^"([^"]+)"$} $value -> value]} {
                    wrdata::fail "$label: line $lineNumber: figure is not a quoted name"
                }
                dict set row figure $value
            }
            max - min {
                if {![wrdata::is_number $value]} {
                    wrdata::fail "$label: line $lineNumber: $key '$value' is not a number"
                }
                dict set row $key [expr {double($value)}]
            }
            corners {
                if {![regexp {^\[(.*)\]$} $value -> inside]} {
                    wrdata::fail "$label: line $lineNumber: corners is not a list"
                }
                dict set row corners [regexp -all -inline {[A-Za-z0-9_]+} $inside]
            }
        }
    }
    if {$row ne ""} {
        lappend rows $row
    }

    # Keep the rows of this bench
    set result [list]
    foreach row $rows {
        if {![dict exists $row figure]} {
            wrdata::fail "$label: the \[\[spec\]\] table at line [dict get $row line] has no figure"
        }
        if {[string match "$bench.*" [dict get $row figure]]} {
            lappend result $row
        }
    }
    if {[llength $result] == 0} {
        wrdata::fail "$label: no limit on a $bench figure"
    }
    return $result
}

# Readings from runs

# Gain I in dB at each tone offset: {{offset gain} ...}
proc plots::channel_gain {dir} {
    variable lo
    variable offsets
    set conversion [rx_tones::conversion $dir $lo $offsets]
    lmap offset $offsets {list $offset [lindex [dict get $conversion $offset] 0]}
}

# S11 in dB over the whole sweep: {{frequency db} ...}
proc plots::s11_curve {dir} {
    lassign [s11::sweep $dir] freqs reflections
    lmap frequency $freqs reflection $reflections {
        list $frequency [wrdata::db [expr {max([wrdata::cabs $reflection], 1e-15)}]]
    }
}

# Loop gain magnitude and unwrapped phase, with loop_pm's crossings and margin
proc plots::loop_curve {path} {
    set analysis [loop_pm::analyse $path]
    set sweep [wrdata::load $path]
    set label [dict get $sweep label]
    lassign [wrdata::require $sweep frequency real] freqs
    lassign [wrdata::require $sweep {vx vy ix iy} complex] vx vy ix iy
    set gains [loop_pm::loop_gain $vx $vy $ix $iy]
    set levels [lmap gain $gains {wrdata::db [wrdata::cabs $gain] "$label: loop gain"}]
    set phases [wrdata::unwrap [lmap gain $gains {wrdata::carg $gain}]]
    dict set analysis rows [lmap f $freqs level $levels phase $phases {list $f $level $phase}]
    return $analysis
}

# Crossing with the smallest margin: {frequency margin}
proc plots::worst_crossing {crossings} {
    lindex [lsort -real -index 1 $crossings] 0
}

# Output

proc plots::write_data {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.8g $value}] " "]
    }
    close $channel
    return $path
}

proc plots::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Quote a path for a gnuplot script
proc plots::quoted {path} {
    set path [file normalize $path]
    if {[string first ' $path] >= 0} {
        wrdata::fail "path $path holds a quote"
    }
    return '$path'
}

proc plots::frequency_text {hertz} {
    if {$hertz >= 1e9} {
        return [format "%.3g GHz" [expr {$hertz/1e9}]]
    }
    format "%.3g MHz" [expr {$hertz/1e6}]
}

proc plots::head {png title} {
    return [join [list \
        "set terminal pngcairo size 640,400 font 'Sans,9' noenhanced" \
        "set output [quoted $png]" \
        "set title \"$title\"" \
        ""] \n]
}

# Run gnuplot on a script, then copy its PNG into the document folder. Any
# output from gnuplot counts as a failure, because its warnings mean a broken plot.
proc plots::render {script png doc} {
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        wrdata::fail "gnuplot not found (Debian package gnuplot-nox)"
    }
    file delete $png
    if {[catch {exec {*}$gnuplot $script 2>@1} output]} {
        wrdata::fail "gnuplot failed on $script: $output"
    }
    if {[string trim $output] ne ""} {
        wrdata::fail "gnuplot printed on $script: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        wrdata::fail "gnuplot wrote no $png"
    }
    file mkdir $doc
    set target [file join $doc [file tail $png]]
    file copy -force $png $target
    wrdata::note "plots: wrote $target"
    return $target
}

# Plots

proc plots::gain_offset {settings} {
    dict with settings {}
    set netlist [common_netlist $runs rx_tran $corners]

    # Read every run and model file before drawing
    set points [dict create]
    set curves [dict create]
    foreach corner $corners {
        dict set curves $corner [model_gain [file join $model gain_$corner.dat]]
        wrdata::note "plots: rx_tran at $corner"
        dict set points $corner [channel_gain [run_dir $runs rx_tran $corner]]
    }
    set modeCurves [dict create]
    foreach edge $mode_edges {
        wrdata::note "plots: model in BW$edge at $mode_corner"
        dict set modeCurves $edge [model_gain [file join $model gain_${mode_corner}_bw$edge.dat] model-gain-modes]
    }

    # Write the data and the gnuplot script
    set png [file join $data gain_offset.png]
    set plot [list]
    set figures [list]
    set type 0
    foreach corner $corners {
        incr type
        set modelFile [write_data [file join $data model_$corner.dat] "offset_mhz gain_db (model, $corner)" \
            [lmap row [dict get $curves $corner] {list [expr {[lindex $row 0]/1e6}] [lindex $row 1]}]]
        set gainFile [write_data [file join $data gain_$corner.dat] "offset_mhz gain_i_db (rx_tran, $corner, $netlist)" \
            [lmap row [dict get $points $corner] {list [expr {[lindex $row 0]/1e6}] [lindex $row 1]}]]
        lappend plot "[quoted $modelFile] using 1:2 with lines lt $type title '$corner model'"
        lappend plot "[quoted $gainFile] using 1:2 with points lt $type pt [expr {4 + 2*$type}] ps 1.2 title '$corner rx_tran'"
        foreach row [dict get $points $corner] {
            lassign $row offset gain
            lappend figures [format "gain_%gm_%s_db" [expr {$offset/1e6}] $corner] $gain
        }
    }

    # mode curves dashed
    foreach edge $mode_edges {
        set colour [expr {$edge < 40 ? "dark-red" : "dark-blue"}]
        set modeFile [write_data [file join $data model_${mode_corner}_bw$edge.dat] \
            "offset_mhz gain_db (model, BW$edge, $mode_corner)" \
            [lmap row [dict get $modeCurves $edge] {list [expr {[lindex $row 0]/1e6}] [lindex $row 1]}]]
        lappend plot "[quoted $modeFile] using 1:2 with lines dt 2 lw 1.5 lc rgb '$colour' title 'BW$edge $mode_corner model'"
    }
    set title "Gain I: rx_tran at [join $corners {, }] ($netlist) and model"
    if {[llength $mode_edges] > 0} {
        append title "\\nBW[join $mode_edges { and BW}] modes: model at $mode_corner"
    }
    set script [head $png $title]
    append script [join {
        "set logscale x"
        "set xrange [1:300]"
        "set xlabel 'Baseband offset (MHz)'"
        "set ylabel 'Conversion gain I (dB)'"
        "set offsets 0, 0, 2, 0"
        "set key bottom left"
    } \n] \n
    append script "plot [join $plot ", \\\n    "]\n"
    render [write_text [file join $data gain_offset.gp] $script] $png $doc
    return $figures
}

proc plots::s11 {settings} {
    dict with settings {}
    set netlist [common_netlist $runs rx_s11 $corners]

    # Read the runs and the S11 limits
    set curves [dict create]
    set figures [list]
    foreach corner $corners {
        wrdata::note "plots: rx_s11 at $corner"
        set dir [run_dir $runs rx_s11 $corner]
        dict set curves $corner [s11_curve $dir]
        foreach {name value} [s11::measure $dir] {
            lappend figures [regsub {_db$} $name "_${corner}_db"] $value
        }
    }
    set marks [dict create]
    foreach row [limits $limits rx_s11] {
        set name [lindex [split [dict get $row figure] .] 1]
        if {![dict exists $s11::points $name]} {
            wrdata::fail "no frequency for the limit on rx_s11.$name"
        }
        if {![dict exists $row max]} {
            wrdata::fail "the limit on rx_s11.$name has no max"
        }
        set group [expr {[llength [dict get $row corners]] ? "limit at [join [dict get $row corners] {, }]" : "limit at every corner"}]
        dict lappend marks $group [list [expr {[dict get $s11::points $name]/1e9}] [dict get $row max]]
    }

    # Fit the y range to the curves and limits, in 5 dB steps
    set levels [list]
    dict for {corner rows} $curves {
        lappend levels {*}[lmap row $rows {lindex $row 1}]
    }
    dict for {group rows} $marks {
        lappend levels {*}[lmap row $rows {lindex $row 1}]
    }
    set low [expr {5.0*floor([tcl::mathfunc::min {*}$levels]/5.0) - 5.0}]
    set high [expr {max(0.0, 5.0*ceil([tcl::mathfunc::max {*}$levels]/5.0))}]

    # Band edges from the frequencies of the band-edge figures
    set band [lsort -real [lmap {name frequency} $s11::points {expr {$frequency/1e9}}]]
    set bandLow [lindex $band 0]
    set bandHigh [lindex $band end]

    set png [file join $data s11.png]
    set plot [list]
    set type 0
    foreach corner $corners {
        incr type
        set file [write_data [file join $data s11_$corner.dat] "frequency_ghz s11_db (rx_s11, $corner, $netlist)" \
            [lmap row [dict get $curves $corner] {list [expr {[lindex $row 0]/1e9}] [lindex $row 1]}]]
        lappend plot "[quoted $file] using 1:2 with lines lt $type title '$corner'"
    }
    set bandFile [write_data [file join $data s11_band.dat] "frequency_ghz s11_db (band edges)" \
        [list [list $bandLow $low] [list $bandLow $high] {} [list $bandHigh $low] [list $bandHigh $high]]]
    lappend plot "[quoted $bandFile] using 1:2 with lines dt 2 lc rgb 'gray40' title 'band [format %.1f $bandLow] to [format %.1f $bandHigh] GHz'"
    set index 0
    dict for {group rows} $marks {
        incr index
        set file [write_data [file join $data s11_limit_$index.dat] "frequency_ghz max_db ($group)" $rows]
        lappend plot "[quoted $file] using 1:2 with points pt [expr {9 + 2*$index}] ps 1.5 lc rgb 'black' title '$group'"
    }
    set script [head $png "S11, LO static: rx_s11 at [join $corners {, }] ($netlist)"]
    append script [join [list \
        "set xrange \[4:8\]" \
        "set yrange \[$low:$high\]" \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'S11 (dB)'" \
        "set key bottom right"] \n] \n
    append script "plot [join $plot ", \\\n    "]\n"
    render [write_text [file join $data s11.gp] $script] $png $doc
    return $figures
}

proc plots::tia_loop {settings} {
    variable loop_file
    dict with settings {}
    set netlist [common_netlist $runs tia_loop $loop_corners]

    # Read every run before drawing
    set loops [dict create]
    foreach corner $loop_corners {
        wrdata::note "plots: tia_loop at $corner"
        dict set loops $corner [loop_curve [file join [run_dir $runs tia_loop $corner] $loop_file]]
    }

    set png [file join $data tia_loop.png]
    set magnitude [list]
    set phase [list]
    set figures [list]
    set first ""
    set last ""
    set type 0
    foreach corner $loop_corners {
        incr type
        set loop [dict get $loops $corner]
        set rows [dict get $loop rows]
        set file [write_data [file join $data loop_$corner.dat] \
            "frequency_mhz loop_db phase_deg (tia_loop $loop_file, $corner, $netlist)" \
            [lmap row $rows {list [expr {[lindex $row 0]/1e6}] [lindex $row 1] [lindex $row 2]}]]
        lappend magnitude "[quoted $file] using 1:2 with lines lt $type title '$corner'"
        lappend phase "[quoted $file] using 1:3 with lines lt $type notitle"
        set first [expr {$first eq "" ? [lindex $rows 0 0] : min($first, [lindex $rows 0 0])}]
        set last [expr {$last eq "" ? [lindex $rows end 0] : max($last, [lindex $rows end 0])}]

        # Mark each unity crossing, and draw the margin from -180 deg up to the phase there
        set crossings [dict get $loop crossings]
        set margin [dict get $loop margin]
        if {[llength $crossings] == 0} {
            lappend figures tia_pm_${corner}_deg $margin
            continue
        }
        set unity [lindex [worst_crossing $crossings] 0]
        set marks [list]
        set spans [list]
        foreach crossing $crossings {
            lassign $crossing frequency value
            set mhz [expr {$frequency/1e6}]
            lappend marks [list $mhz 0.0]
            lappend spans [list $mhz -180.0] [list $mhz [expr {$value - 180.0}]] {}
        }
        set crossFile [write_data [file join $data unity_$corner.dat] "frequency_mhz loop_db ($corner)" $marks]
        set marginFile [write_data [file join $data margin_$corner.dat] "frequency_mhz phase_deg ($corner)" $spans]
        lappend magnitude "[quoted $crossFile] using 1:2 with points lt $type pt 7 title '$corner: |T| = 1 at [frequency_text $unity]'"
        lappend phase "[quoted $marginFile] using 1:2 with linespoints lt $type pt 7 title '$corner: margin [format %.1f $margin] deg'"
        lappend figures tia_unity_${corner}_hz $unity tia_pm_${corner}_deg $margin
    }

    set title "TIA I differential loop gain, mixer state: tia_loop at [join $loop_corners {, }] ($netlist)"
    set script [head $png $title]
    append script [join [list \
        "set logscale x" \
        "set xrange \[[expr {$first/1e6}]:[expr {$last/1e6}]\]" \
        "set multiplot layout 2,1 title \"$title\"" \
        "unset title" \
        "set lmargin 10" \
        "set ylabel '|T| (dB)'" \
        "set format x ''" \
        "set key bottom left" \
        "plot [join $magnitude {, }], 0 with lines dt 2 lc rgb 'gray40' notitle" \
        "set format x '%g'" \
        "set xlabel 'Frequency (MHz)'" \
        "set ylabel 'Phase of T (deg)'" \
        "set key bottom left" \
        "plot [join $phase {, }], -180 with lines dt 2 lc rgb 'gray40' notitle" \
        "unset multiplot"] \n] \n
    render [write_text [file join $data tia_loop.gp] $script] $png $doc
    return $figures
}

# Command line

proc plots::arguments {arguments} {
    variable defaults
    variable names
    set settings $defaults
    set chosen [list]
    set keys {-runs runs -model model -data data -doc doc -limits limits}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {$argument in {-help --help -h}} {
            wrdata::usage_error
        }
        if {[dict exists $keys $argument]} {
            incr index
            if {$index >= [llength $arguments]} {
                wrdata::usage_error "option $argument needs a value"
            }
            dict set settings [dict get $keys $argument] [lindex $arguments $index]
        } elseif {$argument in $names} {
            lappend chosen $argument
        } else {
            wrdata::usage_error "unknown plot or option $argument"
        }
    }
    if {[llength $chosen] == 0} {
        set chosen $names
    }
    return [list $settings $chosen]
}

proc plots::main {arguments} {
    variable usage
    wrdata::main plots $usage {
        lassign [plots::arguments $arguments] settings chosen
        set figures [list]
        foreach name $chosen {
            lappend figures {*}[plots::$name $settings]
        }
        set figures
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    plots::main $::argv
}
