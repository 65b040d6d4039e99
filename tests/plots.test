# plots.tcl: datasheet plot data and PNGs from bench run folders

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use plots
source [file join $support::root tests cases plot_runs.tcl]
source [file join $support::root tests cases mode_curves.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Data rows of a file plots wrote, comment lines dropped
proc rows {path} {
    set result [list]
    foreach line [split [read_text $path] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result $line
        }
    }
    return $result
}

# PNG signature, width and height
proc png_size {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 1 3] ne "PNG"} {
        return "not a PNG"
    }
    binary scan [string range $head 16 23] II width height
    list $width $height
}

proc figures_near {figures expected tolerance} {
    support::check [dict create {*}$figures] $expected $tolerance
}

set gainExpected [list]
dict for {corner table} $plot_runs::gains {
    foreach {offset gain} $table {
        lappend gainExpected [format "gain_%gm_%s_db" [expr {$offset/1e6}] $corner] $gain
    }
}
set s11Expected [list]
dict for {corner input} $plot_runs::inputs {
    foreach {name frequency} {5g2 5.2e9 6g0 6.0e9 6g8 6.8e9} {
        lappend s11Expected s11_${name}_${corner}_db [plot_runs::reflection_db $input $frequency]
    }
}

# Known answers

test plots-1.1 {gain I at each offset of one run, not Q} -body {
    set settings [mode_curves::build]
    set result [plots::channel_gain [plots::run_dir [dict get $settings runs] rx_tran tt]]
    list [llength $result] [support::near [lindex $result 0 1] 30.0 1e-4] \
        [support::near [lindex $result 1 1] 29.0 1e-4] [support::near [lindex $result 2 1] 10.0 1e-4] \
        [lmap row $result {format %g [lindex $row 0]}]
} -result {3 ok ok ok {2e+07 4e+07 2e+08}}

test plots-1.2 {gain plot: each corner gets its own figures} -body {
    set settings [mode_curves::build]
    figures_near [plots::gain_offset $settings] $gainExpected 1e-4
} -result ok

test plots-1.3 {gain data in MHz, model rows carried over} -body {
    set settings [mode_curves::build]
    plots::gain_offset $settings
    set data [dict get $settings data]
    list [lmap row [rows [file join $data gain_ss_hot.dat]] {format %.4g [lindex $row 0]}] \
        [lmap row [rows [file join $data gain_ss_hot.dat]] {format %.3f [lindex $row 1]}] \
        [rows [file join $data model_ss_hot.dat]]
} -result {{20 40 200} {27.000 25.000 6.000} {{1 27.5} {300 0}}}

test plots-1.31 {mode curves in MHz, dashed beside the corner curves} -body {
    set settings [mode_curves::build]
    plots::gain_offset $settings
    set data [dict get $settings data]
    set script [read_text [file join $data gain_offset.gp]]
    list [rows [file join $data model_tt_bw20.dat]] [rows [file join $data model_tt_bw80.dat]] \
        [regexp {model_tt_bw20.dat' using 1:2 with lines dt 2 lw 1.5 lc rgb 'dark-red' title 'BW20 tt model'} $script] \
        [regexp {model_tt_bw80.dat' using 1:2 with lines dt 2 lw 1.5 lc rgb 'dark-blue' title 'BW80 tt model'} $script] \
        [regexp -all {with lines lt [1-4] title '[a-z_]+ model'} $script]
} -result {{{1 31} {300 -12}} {{1 30.5} {300 18}} 1 1 4}

test plots-1.32 {without mode edges the corner plot stands alone} -body {
    set settings [dict replace [mode_curves::build] mode_edges {}]
    set figures [plots::gain_offset $settings]
    set script [read_text [file join [dict get $settings data] gain_offset.gp]]
    list [figures_near $figures $gainExpected 1e-4] [regexp {BW} $script]
} -result {ok 0}

test plots-1.4 {S11 at the three frequencies per corner} -body {
    set settings [mode_curves::build]
    figures_near [plots::s11 $settings] $s11Expected 1e-5
} -result ok

test plots-1.5 {S11 curve over the whole sweep, in GHz} -body {
    set settings [mode_curves::build]
    plots::s11 $settings
    set curve [rows [file join [dict get $settings data] s11_ff_cold.dat]]
    set middle [lindex $curve 40]
    list [llength $curve] [lindex $curve 0 0] [lindex $curve end 0] [lindex $middle 0] \
        [support::near [lindex $middle 1] [plot_runs::reflection_db [dict get $plot_runs::inputs ff_cold] 6e9] 1e-5]
} -result {81 4 8 6 ok}

test plots-1.6 {S11 limits grouped by their corners, band edges at 5.2 and 6.8 GHz} -body {
    set settings [mode_curves::build]
    plots::s11 $settings
    set data [dict get $settings data]
    set script [read_text [file join $data s11.gp]]
    list [rows [file join $data s11_limit_1.dat]] [rows [file join $data s11_limit_2.dat]] \
        [rows [file join $data s11_limit_3.dat]] \
        [regexp -all {title 'limit at (every corner|tt|tt, ss_hot)'} $script] \
        [lsort -unique [lmap row [rows [file join $data s11_band.dat]] {lindex $row 0}]] \
        [regexp {set yrange \[-35.0:0.0\]} $script]
} -result {{{6 -8}} {{5.2 -5}} {{6.8 -4}} 3 {5.2 6.8} 1}

test plots-1.7 {loop unity crossing and margin per corner} -body {
    set settings [mode_curves::build]
    set figures [plots::tia_loop $settings]
    set problems [list]
    dict for {corner loop} $plot_runs::loops {
        lassign [plot_runs::loop_answer $loop] unity margin
        lappend problems [support::near [dict get $figures tia_unity_${corner}_hz] $unity [expr {2e-3*$unity}]] \
            [support::near [dict get $figures tia_pm_${corner}_deg] $margin 0.05]
    }
    set problems
} -result {ok ok ok ok}

test plots-1.8 {margin drawn from -180 deg up to the phase at the crossing} -body {
    set settings [mode_curves::build]
    plots::tia_loop $settings
    lassign [plot_runs::loop_answer [dict get $plot_runs::loops tt]] unity margin
    set span [rows [file join [dict get $settings data] margin_tt.dat]]
    list [llength $span] [support::near [lindex $span 0 0] [expr {$unity/1e6}] 0.2] [lindex $span 0 1] \
        [support::near [lindex $span 1 1] [expr {$margin - 180.0}] 0.05]
} -result {2 ok -180 ok}

test plots-1.9 {loop curve in MHz with dB and unwrapped phase} -body {
    set settings [mode_curves::build]
    plots::tia_loop $settings
    set curve [rows [file join [dict get $settings data] loop_ss_hot.dat]]
    lassign [lindex $curve 0] f level phase
    lassign [lindex $curve end] fEnd - phaseEnd
    # |T| at 1 MHz is 40 MHz/1 MHz over a pole at 40 MHz
    list $f [support::near $level [expr {20*log10(40.0/hypot(1.0, 1.0/40.0))}] 1e-4] \
        [support::near $phase [expr {-90.0 - atan(1.0/40.0)*180/acos(-1.0)}] 1e-4] \
        [expr {$fEnd > 10000}] [expr {$phaseEnd < -179 && $phaseEnd > -181}]
} -result {1 ok ok 1 1}

test plots-1.10 {worst crossing is the smaller margin, either order} -body {
    list [plots::worst_crossing {{1e8 70.0} {3e8 52.0}}] [plots::worst_crossing {{1e8 52.0} {3e8 70.0}}]
} -result {{3e8 52.0} {1e8 52.0}}

test plots-1.11 {limits of one bench from a limits file} -body {
    set rows [plots::limits [file join $support::root tests cases plot_limits.toml] rx_s11]
    list [lmap row $rows {dict get $row figure}] [lmap row $rows {dict get $row max}] \
        [lmap row $rows {dict get $row corners}] \
        [dict get [lindex [plots::limits [file join $support::root tests cases plot_limits.toml] rx_tran] 0] min]
} -result {{rx_s11.s11_6g0_db rx_s11.s11_5g2_db rx_s11.s11_6g8_db} {-8.0 -5.0 -4.0} {{} tt {tt ss_hot}} 26.0}

test plots-1.12 {netlist named from the run's rx_core copy} -body {
    set runs [file join [support::scratch] runs]
    plot_runs::run $runs rx_s11 tt extracted
    plot_runs::run $runs rx_s11 ss_hot schematic
    list [plots::netlist $runs rx_s11 tt] [plots::netlist $runs rx_s11 ss_hot]
} -result {{rx_core extracted} {rx_core schematic}}

test plots-1.13 {three PNGs of 640 by 400 in the document folder, titles naming the runs} -body {
    set settings [mode_curves::build]
    foreach name {gain_offset s11 tia_loop} {
        plots::$name $settings
    }
    set doc [dict get $settings doc]
    set data [dict get $settings data]
    list [lmap name {gain_offset s11 tia_loop} {png_size [file join $doc $name.png]}] \
        [regexp {title "Gain I: rx_tran at tt, ss_cold, ss_hot, ff_cold \(rx_core extracted\) and model\\nBW20 and BW80 modes: model at tt"} \
            [read_text [file join $data gain_offset.gp]]] \
        [regexp {title "S11, LO static: rx_s11 at tt, ss_cold, ss_hot, ff_cold \(rx_core extracted\)"} \
            [read_text [file join $data s11.gp]]] \
        [regexp {title "TIA I differential loop gain, mixer state: tia_loop at tt, ss_hot \(rx_core extracted\)"} \
            [read_text [file join $data tia_loop.gp]]]
} -result {{{640 400} {640 400} {640 400}} 1 1 1}

# Missing and garbled input

test plots-2.1 {missing run folder} -body {
    set settings [mode_curves::build]
    file delete -force [file join [dict get $settings runs] rx_tran_ss_hot]
    plots::gain_offset $settings
} -returnCodes error -match glob -result {no run of rx_tran at ss_hot in *rx_tran_ss_hot (make plot-data)}

test plots-2.2 {garbled tones.dat fails and draws nothing} -body {
    set settings [mode_curves::build]
    support::edit_line [file join [plots::run_dir [dict get $settings runs] rx_tran ff_cold] tones.dat] 500 \
        " 1.2e-08 0.1 0.2 0.3 0.4 ?"
    list [catch {plots::gain_offset $settings} message] $message \
        [file exists [file join [dict get $settings doc] gain_offset.png]]
} -result {1 {tones.dat: line 500: '?' is not a number} 0}

test plots-2.3 {missing model file fails, naming it, and draws nothing} -body {
    set settings [mode_curves::build]
    file delete [file join [dict get $settings model] gain_ss_cold.dat]
    list [catch {plots::gain_offset $settings} message] \
        [string match "missing model file */model/gain_ss_cold.dat (make model-gain)" $message] \
        [file exists [file join [dict get $settings doc] gain_offset.png]]
} -result {1 1 0}

test plots-2.31 {missing mode curve fails, naming it and its target, and draws nothing} -body {
    set settings [mode_curves::build]
    file delete [file join [dict get $settings model] gain_tt_bw80.dat]
    list [catch {plots::gain_offset $settings} message] \
        [string match "missing model file */model/gain_tt_bw80.dat (make model-gain-modes)" $message] \
        [file exists [file join [dict get $settings doc] gain_offset.png]]
} -result {1 1 0}

test plots-2.32 {garbled mode curve fails} -body {
    set settings [mode_curves::build]
    support::edit_line [file join [dict get $settings model] gain_tt_bw20.dat] 3 "3.000000e+08 -12.0 dB"
    plots::gain_offset $settings
} -returnCodes error -result {gain_tt_bw20.dat: line 3 has 3 fields, offset_hz gain_db expected}

test plots-2.4 {garbled model files} -body {
    set dir [support::scratch]
    set result [list]
    foreach {name text} {
        fields "# offset_hz gain_db\n1e6 30.0 1.0\n"
        word "# offset_hz gain_db\n1e6 30.0\n2e6 abc\n"
        order "# offset_hz gain_db\n2e6 30.0\n1e6 29.0\n"
        zero "# offset_hz gain_db\n0 30.0\n"
        header "# offset_hz gain_db\n\n"
        empty ""
    } {
        set path [support::write_text [file join $dir $name.dat] $text]
        catch {plots::model_gain $path} message
        lappend result $message
    }
    set result
} -result {{fields.dat: line 2 has 3 fields, offset_hz gain_db expected} {word.dat: line 3: 'abc' is not a number} {order.dat: line 3: offset not increasing} {zero.dat: line 2: offset 0 Hz is not positive} {header.dat: no data rows} {empty.dat: no data rows}}

test plots-2.5 {model file read with its header} -body {
    set path [support::write_text [file join [support::scratch] gain_tt.dat] \
        "# offset_hz gain_db\n1.0e6 31.5\n\n2.0e8 12.25\n"]
    plots::model_gain $path
} -result {{1000000.0 31.5} {200000000.0 12.25}}

test plots-2.6 {missing s11.dat} -body {
    set settings [mode_curves::build]
    file delete [file join [plots::run_dir [dict get $settings runs] rx_s11 ss_cold] s11.dat]
    plots::s11 $settings
} -returnCodes error -match glob -result {missing file *rx_s11/ss_cold/s11.dat}

test plots-2.7 {garbled loop file} -body {
    set settings [mode_curves::build]
    support::edit_line [file join [plots::run_dir [dict get $settings runs] tia_loop ss_hot] dm_i_mixer.dat] 20 \
        " 1.4e7 1 0 1 0 1 0 1"
    plots::tia_loop $settings
} -returnCodes error -result {dm_i_mixer.dat: line 20 has 8 fields, the header has 9}

test plots-2.8 {missing or mixed rx_core netlists} -body {
    set settings [mode_curves::build]
    set runs [dict get $settings runs]
    file delete [file join $runs rx_s11_tt netlists rx_core.spice]
    catch {plots::s11 $settings} first
    plot_runs::run $runs rx_s11 tt schematic
    catch {plots::s11 $settings} second
    support::write_text [file join $runs rx_tran_tt netlists rx_core.spice] "* rx_core\n"
    catch {plots::gain_offset $settings} third
    list [string match "no rx_core netlist in *rx_s11_tt/netlists" $first] $second \
        [string match "*rx_core.spice: first line '\\* rx_core' does not say how rx_core was made" $third]
} -result {1 {rx_s11 runs mix netlists: rx_core extracted, rx_core schematic} 1}

test plots-2.9 {limits file missing, without S11 rows, or with a min or unknown figure} -body {
    set settings [mode_curves::build]
    set dir [support::scratch]
    set result [list]
    foreach {name text} {
        none ""
        gain "\[\[spec\]\]\nname = \"gain\"\nfigure = \"rx_tran.gain_20m_db\"\nmin = 26\n"
        floor "\[\[spec\]\]\nfigure = \"rx_s11.s11_6g0_db\"\nmin = -30\n"
        other "\[\[spec\]\]\nfigure = \"rx_s11.s11_7g5_db\"\nmax = -6\n"
        figureless "\[\[spec\]\]\nname = \"s11\"\nmax = -6\n"
        garbled "\[\[spec\]\]\nfigure = \"rx_s11.s11_6g0_db\"\nmax = -7 dB\n"
    } {
        set path [file join $dir $name.toml]
        if {$name ne "none"} {
            support::write_text $path $text
        }
        catch {plots::s11 [dict replace $settings limits $path]} message
        lappend result [regsub {^.*/} $message ""]
    }
    set result
} -result {none.toml {gain.toml: no limit on a rx_s11 figure} {the limit on rx_s11.s11_6g0_db has no max} {no frequency for the limit on rx_s11.s11_7g5_db} {figureless.toml: the [[spec]] table at line 1 has no figure} {garbled.toml: line 3: max '-7 dB' is not a number}}

test plots-2.10 {gnuplot missing fails and draws nothing} -body {
    set settings [mode_curves::build]
    set path $::env(PATH)
    set ::env(PATH) [support::scratch]
    array unset ::auto_execs
    set status [catch {plots::s11 $settings} message]
    set ::env(PATH) $path
    array unset ::auto_execs
    list $status $message [file exists [file join [dict get $settings doc] s11.png]]
} -result {1 {gnuplot not found (Debian package gnuplot-nox)} 0}

test plots-2.11 {gnuplot error or warning fails} -body {
    set dir [support::scratch]
    set png [file join $dir broken.png]
    set broken [support::write_text [file join $dir broken.gp] "[plots::head $png test]plot sin(x) with nolines\n"]
    set warned [support::write_text [file join $dir warned.gp] "[plots::head $png test]plot 1\n"]
    list [catch {plots::render $broken $png [file join $dir doc]} first] [string match "gnuplot failed on *broken.gp:*" $first] \
        [catch {plots::render $warned $png [file join $dir doc]} second] [string match "gnuplot printed on *warned.gp:*" $second] \
        [file exists [file join $dir doc]]
} -result {1 1 1 1 0}

# Command line

test plots-3.1 {run as a program: every plot, figure lines only on stdout} -body {
    set settings [mode_curves::build]
    lassign [support::run plots -runs [dict get $settings runs] -model [dict get $settings model] \
        -data [dict get $settings data] -doc [dict get $settings doc] -limits [dict get $settings limits]] \
        code output errors
    set figures [support::figures $output]
    list $code [dict size $figures] [support::check $figures [concat $gainExpected $s11Expected] 1e-4] \
        [lsort [glob -tails -directory [dict get $settings doc] *.png]] \
        [string match "*plots: wrote */tia_loop.png*" $errors]
} -result {0 28 ok {gain_offset.png s11.png tia_loop.png} 1}

test plots-3.2 {one plot by name} -body {
    set settings [mode_curves::build]
    lassign [support::run plots -runs [dict get $settings runs] -data [dict get $settings data] \
        -doc [dict get $settings doc] -limits [dict get $settings limits] s11] code output errors
    list $code [llength [split $output \n]] [glob -tails -directory [dict get $settings doc] *.png]
} -result {0 12 s11.png}

test plots-3.3 {missing model file exits 1 and prints no figure} -body {
    set settings [mode_curves::build]
    lassign [support::run plots -runs [dict get $settings runs] -model [support::scratch] \
        -data [dict get $settings data] -doc [dict get $settings doc] gain_offset] code output errors
    list $code $output [string match "plots: missing model file */gain_tt.dat (make model-gain)" $errors]
} -result {1 {} 1}

test plots-3.4 {gnuplot missing exits 1} -body {
    set settings [mode_curves::build]
    set path $::env(PATH)
    set ::env(PATH) [support::scratch]
    lassign [support::run plots -runs [dict get $settings runs] -data [dict get $settings data] \
        -doc [dict get $settings doc] -limits [dict get $settings limits] s11] code output errors
    set ::env(PATH) $path
    list $code $output [lindex [split $errors \n] end]
} -result {1 {} {plots: gnuplot not found (Debian package gnuplot-nox)}}

test plots-3.5 {unknown plot, option without value and -help exit 2} -body {
    list [lindex [support::run plots bode] 0] [lindex [support::run plots -runs] 0] \
        [lindex [support::run plots -help] 0]
} -result {2 2 2}

support::cleanup
cleanupTests
