# model_check.tcl: block figures, fits, parameter files and the model itself

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use model_check
support::use model_runs

set pi [expr {acos(-1.0)}]
set root $support::root

# Sweep 1 MHz to 1 GHz, 50 points a decade
set freqs [lmap k [support::range 0 1 151] {expr {1e6*pow(10.0, $k/50.0)}}]

# k/(1 + s/(q w0) + (s/w0)^2)
proc lowpass_point {f k f0 q} {
    set x [expr {double($f)/$f0}]
    wrdata::cdiv [list $k 0.0] [list [expr {1.0 - $x*$x}] [expr {$x/$q}]]
}

# Test-mode record of one TIA: tester EMF 1 V, a test path of rt ohm, the TIA
# input at 1/100 of the output, the output a known lowpass
proc write_tia {path k f0 q rt} {
    set tst [list]
    set vid [list]
    set idiff [list]
    set vod [list]
    foreach f $::freqs {
        set out [lowpass_point $f $k $f0 $q]
        set in [wrdata::cscale $out -0.01]
        lappend tst {1.0 0.0}
        lappend vid $in
        lappend idiff [wrdata::cscale [wrdata::csub {1.0 0.0} $in] [expr {1.0/$rt}]]
        lappend vod $out
    }
    support::write $path [list frequency $::freqs tst $tst vid $vid idiff $idiff vod $vod]
}

# Transient record: time plus named columns, each a list of {frequency amplitude degrees} tones
proc write_record {path step count columns} {
    set times [support::range 0.0 $step $count]
    set data [list time $times]
    foreach {name tones} $columns {
        lappend data $name [support::cosines $times $tones]
    }
    support::write $path $data
}

# Lowpass fit

test model_check-1.1 {fit recovers gain, f0 and Q of a known lowpass} -body {
    set response [lmap f $freqs {lowpass_point $f -2.6 49e6 0.8}]
    lassign [model_check::lowpass $freqs $response {1e6 6e7}] k f0 q
    list [support::near $k -2.6 1e-6] [support::near $f0 49e6 1.0] [support::near $q 0.8 1e-6]
} -result {ok ok ok}

test model_check-1.2 {fit tells f0 from Q in a second case} -body {
    set response [lmap f $freqs {lowpass_point $f 3.1 62e6 0.55}]
    lassign [model_check::lowpass $freqs $response {1e6 1e8}] k f0 q
    list [support::near $k 3.1 1e-6] [support::near $f0 62e6 1.0] [support::near $q 0.55 1e-6]
} -result {ok ok ok}

test model_check-1.3 {a highpass is no lowpass} -body {
    set response [lmap f $freqs {
        set x [expr {$f/49e6}]
        wrdata::cdiv [list [expr {-$x*$x}] 0.0] [list [expr {1.0 - $x*$x}] [expr {$x/0.8}]]
    }]
    model_check::lowpass $freqs $response {1e6 6e7}
} -returnCodes error -match glob -result {lowpass fit: *}

test model_check-1.4 {a band with too few points fails} -body {
    set response [lmap f $freqs {lowpass_point $f -2.6 49e6 0.8}]
    model_check::lowpass $freqs $response {2e7 2.2e7}
} -returnCodes error -match glob -result {lowpass fit: * points*}

test model_check-1.5 {lowpass gain at f0 is K times Q} -body {
    support::near [model_check::lowpass_gain 49e6 -2.0 49e6 0.8] 1.6 1e-12
} -result ok

# k (1 + s/wz1)(1 + s/wz2)/(1 + s/(q w0) + (s/w0)^2)
proc shaped_point {f k f0 q fz1 fz2} {
    wrdata::cmul [lowpass_point $f $k $f0 $q] \
        [wrdata::cmul [list 1.0 [expr {double($f)/$fz1}]] [list 1.0 [expr {double($f)/$fz2}]]]
}

set injected {20e6 40e6 60e6 200e6}

test model_check-1.6 {shaped fit recovers the lowpass and a zero in each half plane from four points} -body {
    set response [lmap f $injected {shaped_point $f -1400.0 51e6 0.77 400e6 -450e6}]
    lassign [model_check::shaped_lowpass $injected $response {20e6 60e6}] k f0 q fz1 fz2
    list [support::near $k -1400.0 0.01] [support::near $f0 51e6 100.0] [support::near $q 0.77 1e-5] \
        [support::near $fz1 400e6 4e3] [support::near $fz2 -450e6 4e3]
} -result {ok ok ok ok ok}

test model_check-1.7 {shaped fit tells two left-half-plane zeros from a pair across the axis} -body {
    set response [lmap f $injected {shaped_point $f 1500.0 45e6 0.85 300e6 600e6}]
    lassign [model_check::shaped_lowpass $injected $response {20e6 60e6}] k f0 q fz1 fz2
    list [support::near $k 1500.0 0.01] [support::near $f0 45e6 100.0] [support::near $q 0.85 1e-5] \
        [support::near $fz1 300e6 3e3] [support::near $fz2 600e6 6e3]
} -result {ok ok ok ok ok}

test model_check-1.8 {shaped gain: each zero lifts the lowpass by its own frequency} -body {
    set lowpass [model_check::lowpass_gain 200e6 1400.0 50e6 0.8]
    list [support::near [model_check::shaped_gain 200e6 1400.0 50e6 0.8 200e6 -400e6] [expr {$lowpass*sqrt(2.0)*hypot(1.0, 0.5)}] 1e-9] \
        [support::near [model_check::shaped_gain 20e6 1400.0 50e6 0.8 200e6 -400e6] \
            [expr {[model_check::lowpass_gain 20e6 1400.0 50e6 0.8]*hypot(1.0, 0.1)*hypot(1.0, 0.05)}] 1e-9]
} -result {ok ok}

test model_check-1.9 {three points cannot set the zeros} -body {
    set points {20e6 40e6 60e6}
    model_check::shaped_lowpass $points [lmap f $points {shaped_point $f -1400.0 51e6 0.77 400e6 -450e6}] {20e6 60e6}
} -returnCodes error -match glob -result {lowpass fit: 3 points, at least 4 needed*}

test model_check-1.10 {a response that rises like a highpass is no shaped lowpass} -body {
    set response [lmap f $injected {
        set x [expr {$f/49e6}]
        wrdata::cdiv [list [expr {-$x*$x}] 0.0] [list [expr {1.0 - $x*$x}] [expr {$x/0.8}]]
    }]
    model_check::shaped_lowpass $injected $response {20e6 60e6}
} -returnCodes error -match glob -result {lowpass fit: *}

# TIA through the test path

test model_check-2.1 {test-path resistance and transimpedance of a known TIA} -body {
    set dir [support::scratch]
    write_tia [file join $dir tia_i.dat] -2.7 50e6 0.75 530.0
    set tia [model_check::tia [file join $dir tia_i.dat] {1e6 6e7}]
    list [support::near [dict get $tia rt] 530.0 1e-4] [support::near [dict get $tia zt] [expr {2.7*530.0}] 1e-3] \
        [support::near [dict get $tia f0] 50e6 1.0] [support::near [dict get $tia q] 0.75 1e-6]
} -result {ok ok ok ok}

test model_check-2.2 {a TIA record without the current column fails} -body {
    set dir [support::scratch]
    support::write [file join $dir tia_i.dat] [list frequency $freqs \
        tst [lmap f $freqs {list 1.0 0.0}] vod [lmap f $freqs {lowpass_point $f -2.7 50e6 0.75}]]
    model_check::tia [file join $dir tia_i.dat] {1e6 6e7}
} -returnCodes error -match glob -result {*no column vid*}

test model_check-2.3 {a missing TIA record fails} -body {
    model_check::tia [file join [support::scratch] tia_i.dat] {1e6 6e7}
} -returnCodes error -match glob -result {missing file*}

# Transconductors and mixer

test model_check-3.1 {tap current per pin volt, I and Q kept apart} -body {
    set dir [support::scratch]
    set path [file join $dir gm.dat]
    support::write $path [list frequency {6.01e9 6.02e9 6.03e9} \
        rf [lrepeat 3 [support::polar 0.4 10]] \
        ii [lrepeat 3 [support::polar 0.028 -70]] \
        iq [lrepeat 3 [support::polar 0.026 -71]]]
    set gm [model_check::transconductance $path 6.02e9]
    list [support::near [dict get $gm i] 0.07 1e-9] [support::near [dict get $gm q] 0.065 1e-9] \
        [support::near [dict get $gm pin] 0.4 1e-9]
} -result {ok ok ok}

# Tap record from 6.01 to 6.2 GHz of a transconductance that falls as a lowpass of the offset
proc write_gm_sweep {path fg} {
    set freqs [support::range 6.01e9 10e6 20]
    set falling [lmap f $freqs {expr {1.0/hypot(1.0, ($f - 6e9)/$fg)}}]
    support::write $path [list frequency $freqs rf [lrepeat 20 {0.4 0.0}] \
        ii [lmap g $falling {support::polar [expr {0.028*$g}] -70}] \
        iq [lmap g $falling {support::polar [expr {0.026*$g}] -71}]]
}

test model_check-3.11 {corner of the transconductance's fall with the RF offset} -body {
    set path [file join [support::scratch] gm.dat]
    write_gm_sweep $path 850e6
    support::near [model_check::front_pole $path 6e9 {20e6 40e6 200e6}] 850e6 1e5
} -result ok

test model_check-3.12 {a transconductance that rises with the offset has no corner} -body {
    set path [file join [support::scratch] gm.dat]
    support::write $path [list frequency [support::range 6.01e9 10e6 20] rf [lrepeat 20 {0.4 0.0}] \
        ii [lmap k [support::range 0 1 20] {list [expr {0.028*(1.0 + 0.001*$k)}] 0.0}] \
        iq [lmap k [support::range 0 1 20] {list [expr {0.026*(1.0 + 0.001*$k)}] 0.0}]]
    model_check::front_pole $path 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {gm.dat: tap current at +2e+08 Hz is 1.0* of its value at +2e+07 Hz, no lowpass}

test model_check-3.13 {a tap record that stops short of the highest offset fails} -body {
    set path [file join [support::scratch] gm.dat]
    support::write $path [list frequency {6.01e9 6.02e9 6.03e9} rf [lrepeat 3 {0.4 0.0}] \
        ii [lrepeat 3 {0.028 0.0}] iq [lrepeat 3 {0.026 0.0}]]
    model_check::front_pole $path 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {gm.dat: 6.2e+09 lies outside the data range*}

test model_check-3.2 {a garbled value in the tap record fails} -body {
    set dir [support::scratch]
    set path [file join $dir gm.dat]
    support::write $path [list frequency {6.01e9 6.02e9 6.03e9} \
        rf [lrepeat 3 {0.4 0.0}] ii [lrepeat 3 {0.028 0.0}] iq [lrepeat 3 {0.026 0.0}]]
    support::edit_line $path 3 " 6.02e9 0.4 0.0 nan 0.0 0.026 0.0"
    model_check::transconductance $path 6.02e9
} -returnCodes error -match glob -result {*not a number*}

test model_check-3.3 {mixer run: Norton current per pin volt and the TIA response with the mixer} -body {
    set dir [support::scratch]
    set path [file join $dir mixer.dat]
    # vod/(2 iinj) is -1400 ohm at 20 MHz, 700 ohm at 40 MHz with a 90 degree lag, -500 ohm at 60 MHz
    write_record $path 2.5e-12 20000 [list \
        rf {{6.08e9 1e-3 30} {6.0e9 0.05 0}} \
        ibi {{80e6 40e-6 -20} {6.0e9 1e-3 0}} \
        iinj {{20e6 30e-6 -90} {40e6 30e-6 -90} {60e6 30e-6 -90}} \
        vodq {{20e6 0.084 90} {40e6 0.042 180} {60e6 0.030 90} {80e6 0.05 10} {6.0e9 1e-3 0}}]
    set result [model_check::mixer $path 6e9 80e6 {20e6 40e6 60e6}]
    lassign [dict get $result response] z20 z40 z60
    # the 6 GHz feedthrough, 25 times the Norton current, leaks a little through the drift fit
    list [support::near [dict get $result gc] 0.040 1e-5] \
        [support::near [lindex $z20 0] -1400.0 0.1] [support::near [lindex $z20 1] 0.0 0.1] \
        [support::near [lindex $z40 0] 0.0 0.1] [support::near [lindex $z40 1] -700.0 0.1] \
        [support::near [lindex $z60 0] -500.0 0.1]
} -result {ok ok ok ok ok ok}

test model_check-3.31 {tones under a linear drift read as without it} -body {
    set times [support::range 0.0 2.5e-12 20000]
    set tones {{20e6 0.084 90} {40e6 0.042 180} {200e6 0.006 -30} {80e6 0.016 10}}
    set clean [support::cosines $times $tones 0.3]
    set drifting [lmap value $clean time $times {expr {$value + 0.02*$time/50e-9}}]
    set path [file join [support::scratch] drift.dat]
    support::write $path [list time $times clean $clean drifting $drifting]
    set data [wrdata::load $path]
    lassign [wrdata::require $data {time clean drifting} real] time clean drifting
    set record [wrdata::periodic $data $time {20e6} 200e6]
    set freqs {20e6 40e6 200e6 80e6}
    set steady [model_check::steady_phasors $record $drifting $freqs]
    set plain [lmap f $freqs {wrdata::phasor $record $drifting $f}]
    set result [list]
    foreach tone $tones p $steady q $plain {
        lassign $tone f amplitude degrees
        lappend result [support::near [wrdata::cabs $p] $amplitude [expr {1e-6*$amplitude}]] \
            [support::near [wrdata::wrap [expr {[wrdata::carg $p] - $degrees}]] 0.0 1e-3]
    }
    # the plain transform reads the 20 MHz tone several percent off under the same drift
    lappend result [expr {abs([wrdata::cabs [lindex $plain 0]]/0.084 - 1.0) > 0.02}]
} -result {ok ok ok ok ok ok ok ok 1}

test model_check-3.32 {without a drift the steady phasors are the plain ones} -body {
    set times [support::range 0.0 2.5e-12 20000]
    set path [file join [support::scratch] flat.dat]
    support::write $path [list time $times v [support::cosines $times {{20e6 0.05 30} {60e6 0.02 -60}} 0.55]]
    set data [wrdata::load $path]
    lassign [wrdata::require $data {time v} real] time v
    set record [wrdata::periodic $data $time {20e6} 60e6]
    lassign [model_check::steady_phasors $record $v {20e6 60e6}] p20 p60
    list [support::near [wrdata::cabs $p20] 0.05 1e-9] [support::near [wrdata::cabs $p60] 0.02 1e-9]
} -result {ok ok}

test model_check-3.4 {a mixer record that is not whole periods fails} -body {
    set dir [support::scratch]
    set path [file join $dir mixer.dat]
    write_record $path 2.5e-12 7000 [list rf {{6.08e9 1e-3 0}} ibi {{80e6 4e-5 0}} \
        iinj {{20e6 3e-5 0}} vodq {{20e6 0.08 0}}]
    model_check::mixer $path 6e9 80e6 {20e6 40e6 60e6}
} -returnCodes error -match glob -result {*not a whole number of periods*}

test model_check-3.5 {three points fit a lowpass when three are allowed} -body {
    set points {20e6 40e6 60e6}
    set response [lmap f $points {lowpass_point $f -1400.0 47e6 0.72}]
    lassign [model_check::lowpass $points $response {20e6 60e6} 3] k f0 q
    list [support::near $k -1400.0 1e-6] [support::near $f0 47e6 1.0] [support::near $q 0.72 1e-6]
} -result {ok ok ok}

# Compression

# Pin and current pairs of a tanh law with saturation amplitude vsat
proc tanh_pairs {vsat amplitudes} {
    lmap amplitude $amplitudes {list $amplitude [expr {0.07*$vsat*tanh($amplitude/$vsat)}]}
}

test model_check-4.1 {1 dB compression of a tanh law at 0.61246 of its saturation amplitude} -body {
    set amplitudes [lmap k [support::range 0 1 61] {expr {1e-3*pow(10.0, $k/20.0)}}]
    support::near [model_check::compression [tanh_pairs 0.3 $amplitudes]] [expr {0.61246*0.3}] 2e-3
} -result ok

test model_check-4.2 {coarse amplitudes still land within 3 percent} -body {
    set point [model_check::compression [tanh_pairs 0.2 {1e-3 0.05 0.09 0.14 0.2 0.3}]]
    expr {abs($point/(0.61246*0.2) - 1.0) < 0.03}
} -result 1

test model_check-4.3 {a front end that never compresses fails} -body {
    model_check::compression [lmap a {1e-3 0.1 0.2 0.4} {list $a [expr {0.07*$a}]}]
} -returnCodes error -match glob -result {compression: gain fell by * never 1 dB*}

test model_check-4.4 {amplitudes out of order fail} -body {
    model_check::compression [tanh_pairs 0.2 {1e-3 0.2 0.1 0.3}]
} -returnCodes error -match glob -result {*levels not ascending}

test model_check-4.5 {pin and tap amplitudes of a compression record} -body {
    set dir [support::scratch]
    set path [file join $dir comp_0.1.dat]
    write_record $path 2.5e-12 801 [list rf {{6e9 0.05 10}} ii {{6e9 3e-3 -80}} iq {{6e9 2.9e-3 -81}}]
    lassign [model_check::compression_point $path 6e9] pin currentI currentQ
    list [support::near $pin 0.05 1e-9] [support::near $currentI 3e-3 1e-9] [support::near $currentQ 2.9e-3 1e-9]
} -result {ok ok ok}

# Channel run

test model_check-4.6 {pin amplitude at each RF tone of the channel record} -body {
    set path [file join [support::scratch] tones.dat]
    write_record $path 2.5e-12 20000 [list rf {{6.02e9 0.9e-3 10} {6.04e9 0.8e-3 -30} {6.2e9 0.5e-3 60}} \
        bbi_p {{20e6 0.01 0}} bbi_n {{20e6 0.01 180}} bbq_p {{20e6 0.01 90}} bbq_n {{20e6 0.01 270}}]
    lmap pin [model_check::channel_pins $path 6e9 {20e6 40e6 200e6}] expected {0.9e-3 0.8e-3 0.5e-3} {
        support::near $pin $expected 1e-9
    }
} -result {ok ok ok}

test model_check-4.7 {a channel record without a tone at the pin fails} -body {
    set path [file join [support::scratch] tones.dat]
    write_record $path 2.5e-12 20000 [list rf {{6.02e9 0.9e-3 10} {6.2e9 0.5e-3 60}}]
    model_check::channel_pins $path 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {*no tone at the pin at 6.04e+09 Hz}

test model_check-4.8 {a channel record without the pin column fails} -body {
    set path [file join [support::scratch] tones.dat]
    write_record $path 2.5e-12 20000 [list bbi_p {{20e6 0.01 0}}]
    model_check::channel_pins $path 6e9 {20e6 40e6 200e6}
} -returnCodes error -match glob -result {*no column rf*}

# Noise, gain error, logs, decks and parameter files

test model_check-5.1 {input noise adds the folded tap noise and the referred TIA noise} -body {
    # tap 3e-11 A/rtHz over 60 mS is 0.5 nV/rtHz, folded sqrt(2); TIA 30 nV/rtHz over 25 mS and 1200 ohm is 1 nV/rtHz
    support::near [model_check::input_noise 3e-11 0.06 30e-9 0.025 1200.0] [expr {sqrt(2.0*0.25 + 1.0)*1e-9}] 1e-15
} -result ok

test model_check-5.2 {gain error takes the worse of I and Q in both orders} -body {
    list [support::near [model_check::gain_error 32.0 31.7 32.45] 0.45 1e-12] \
        [support::near [model_check::gain_error 32.0 32.45 31.7] 0.45 1e-12]
} -result {ok ok}

test model_check-5.3 {an ngspice error line is found in a log} -body {
    list [model_check::log_error "Circuit: x\nError: unknown subckt: foo\nDone"] \
        [model_check::log_error "doAnalyses: TRAN:  Timestep too small; time = 1e-9"] \
        [model_check::log_error "Warning: singular matrix:  check node n1\nNote: Dynamic gmin stepping completed"] \
        [model_check::log_error "Note: Dynamic gmin stepping failed\nWarning: source stepping failed"] \
        [model_check::log_error "Warning: source stepping failed\nNote: Transient op finished successfully"] \
        [model_check::log_error "No. of Data Rows : 801\nNote: Simulation executed"]
} -result {{Error: unknown subckt: foo} {doAnalyses: TRAN:  Timestep too small; time = 1e-9} {} {Warning: source stepping failed} {} {}}

test model_check-5.31 {TIA levels in range pass, a collapsed input fails, a short file fails} -body {
    set dir [support::scratch]
    set path [file join $dir levels.txt]
    support::write_text $path "0.25 0.25 0.55 0.55 0.25 0.25 0.55 0.55\n"
    model_check::levels $path
    support::write_text $path "0.25 0.25 0.55 0.55 0.01 0.25 0.55 0.55\n"
    set collapsed [catch {model_check::levels $path} message]
    support::write_text $path "0.25 0.25 0.55\n"
    set short [catch {model_check::levels $path}]
    list $collapsed $message $short
} -result {1 {levels.txt: Q input P at '0.01' V lies outside 0.15 to 0.35 V} 1}

test model_check-5.4 {a template token left unfilled fails} -body {
    model_check::fill [support::scratch] model_noise {@HEADER@ h.spice @NETLIST@ n.spice @BW@ 40}
} -returnCodes error -match glob -result {model_noise.sp: token @RS@ left unfilled}

test model_check-5.5 {parameter file round trip} -body {
    set path [file join [support::scratch] model.params]
    set values {GM_S 0.07 FG_HZ 9e8 MIX_GAIN 0.5 V1DB_V 0.13 ZT_OHM 1420 F0_HZ 4.9e7 Q 0.81 FZ1_HZ 4e8 FZ2_HZ -4.5e8
        TEST_ZT_OHM 1430 TEST_F0_HZ 4.8e7 TEST_Q 0.8 RT_OHM 537 VN_V_RTHZ 1e-9 PIN_PER_EMF 0.43}
    model_check::write_params $path $values
    set read [model_check::read_params $path]
    expr {[dict get $read ZT_OHM] == 1420 && [dict get $read TEST_Q] == 0.8 && [dict get $read VN_V_RTHZ] == 1e-9
        && [dict get $read FZ2_HZ] == -4.5e8 && [dict get $read FG_HZ] == 9e8 && [dict size $read] == 15}
} -result 1

test model_check-5.6 {a garbled parameter line fails} -body {
    set path [file join [support::scratch] model.params]
    support::write_text $path "GM_S = 0.07\nMIX_GAIN = half\n"
    model_check::read_params $path
} -returnCodes error -match glob -result {model.params: line 2 is not NAME = number}

test model_check-5.7 {a parameter file without a parameter fails} -body {
    set path [file join [support::scratch] model.params]
    model_check::write_params $path {GM_S 0.07 FG_HZ 9e8 MIX_GAIN 0.5}
    model_check::read_params $path
} -returnCodes error -match glob -result {model.params: no V1DB_V}

test model_check-5.8 {a missing parameter file fails} -body {
    model_check::read_params [file join [support::scratch] model.params]
} -returnCodes error -match glob -result {missing parameter file*}

# Write a deck into a scratch folder and return its path
proc write_deck {dir name body} {
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "* $name\n$body\n.end"
    close $channel
    return $path
}

test model_check-5.10 {decks started side by side all finish, each with its own log} -body {
    set dir [support::scratch]
    set here [pwd]
    cd $dir
    set started [list]
    foreach name {one two} value {1k 2k} {
        set deck [write_deck $dir $name "V1 a 0 1\nR1 a 0 $value\n.control\nop\nwrdata $name.dat i(v1)\n.endc"]
        lappend started $deck [model_check::spice_start $deck]
    }
    model_check::finish_all $started
    cd $here
    list [file exists [file join $dir one.dat]] [file exists [file join $dir two.dat]] \
        [file exists [file join $dir one.log]] [file exists [file join $dir two.log]]
} -result {1 1 1 1}

test model_check-5.11 {a failing deck among others fails the run after every deck has ended} -body {
    set dir [support::scratch]
    set here [pwd]
    cd $dir
    set started [list]
    set good [write_deck $dir good "V1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata good.dat i(v1)\n.endc"]
    set bad [write_deck $dir bad "V1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc"]
    lappend started $bad [model_check::spice_start $bad] $good [model_check::spice_start $good]
    set status [catch {model_check::finish_all $started} message]
    cd $here
    list $status [string match {*bad.sp*} $message] [file exists [file join $dir good.dat]]
} -result {1 1 1}

test model_check-5.9 {the command refuses to run without the run's netlist} -body {
    set saved [array get ::env]
    array unset ::env SIGNOFF_NETLIST
    set code [lindex [support::run model_check -dir [support::scratch]] 0]
    array set ::env $saved
    set code
} -result 2

# The model in Verilator

set params {GM_S 0.06 FG_HZ 900e6 MIX_GAIN 0.6 V1DB_V 0.1 ZT_OHM 1400 F0_HZ 50e6 Q 0.8 FZ1_HZ 400e6 FZ2_HZ -450e6
    TEST_ZT_OHM 1500 TEST_F0_HZ 40e6 TEST_Q 0.7 RT_OHM 500 VN_V_RTHZ 0.0}
set modelDir [support::scratch]

test model_check-6.1 {a missing verilator fails the build} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set code [catch {model_check::build [support::scratch] $params} message]
    set ::env(PATH) $saved
    list $code $message
} -result {1 {verilator is not on PATH}}

test model_check-6.2 {the model builds in Verilator} -body {
    puts "building the model in Verilator"
    set binary [model_check::build $modelDir $params]
    file executable $binary
} -result 1

test model_check-6.21 {a parameter written with an exponent builds} -body {
    puts "building the model with zeros at 1e12 Hz"
    set binary [model_check::build [support::scratch] [dict replace $params FZ1_HZ 1e12 FZ2_HZ -1e12]]
    file executable $binary
} -result 1

# Model gain in dB against the input column, worse of I and Q
proc model_run {name options input frequency} {
    set path [model_check::simulate [file join $::modelDir model_obj Vmidband_rx_tb] $::modelDir $name $options]
    model_check::model_gain $path $input $frequency
}

test model_check-6.3 {low-frequency gain is the commutation factor times G_m times Z_T} -body {
    lassign [model_run low {mode rf f1 1e6 a1 1e-3 settle 200e-9 window 1e-6} rf_re 1e6] gainI gainQ
    set expected [wrdata::db [expr {0.6*0.06*[model_check::shaped_gain 1e6 1400.0 50e6 0.8 400e6 -450e6]/hypot(1.0, 1.0/900.0)}]]
    list [support::near $gainI $expected 0.002] [support::near $gainQ $expected 0.002]
} -result {ok ok}

test model_check-6.4 {gain at f0 is Q above the low-frequency gain, with the zeros} -body {
    lassign [model_run corner {mode rf f1 50e6 a1 1e-3 settle 400e-9 window 1e-6} rf_re 50e6] gainI -
    support::near $gainI [wrdata::db [expr {0.6*0.06*1400.0*0.8*hypot(1.0, 0.125)*hypot(1.0, 1.0/9.0)/hypot(1.0, 1.0/18.0)}]] 0.01
} -result ok

test model_check-6.11 {gain at 200 MHz follows the zeros and the transconductance's corner} -body {
    lassign [model_run far {mode rf f1 200e6 a1 1e-3 settle 400e-9 window 1e-6} rf_re 200e6] gainI gainQ
    set expected [wrdata::db [expr {0.6*0.06*[model_check::shaped_gain 200e6 1400.0 50e6 0.8 400e6 -450e6]/hypot(1.0, 2.0/9.0)}]]
    list [support::near $gainI $expected 0.02] [support::near $gainQ $expected 0.02]
} -result {ok ok}

test model_check-6.5 {Q leads I by 90 degrees for RF above the LO} -body {
    set path [model_check::simulate [file join $modelDir model_obj Vmidband_rx_tb] $modelDir phase \
        {mode rf f1 20e6 a1 1e-3 settle 200e-9 window 50e-9}]
    set data [wrdata::load $path]
    lassign [wrdata::require $data {time bbi bbq} real] time bbi bbq
    set record [wrdata::periodic $data $time {20e6} 20e6]
    lassign [wrdata::phasors $record [list $bbi $bbq] 20e6] outI outQ
    support::near [wrdata::wrap [expr {[wrdata::carg $outQ] - [wrdata::carg $outI]}]] 90.0 0.01
} -result ok

test model_check-6.6 {test-mode gain is the test-path Z_T over the test-path resistance} -body {
    lassign [model_run test {mode test f1 1e6 a1 0.01 settle 200e-9 window 1e-6} tst 1e6] gainI gainQ
    set expected [wrdata::db [expr {1500.0/500.0/hypot(1.0 - 0.000625, 0.025/0.7)}]]
    list [support::near $gainI $expected 0.002] [support::near $gainQ $expected 0.002]
} -result {ok ok}

test model_check-6.10 {test mode peaks with the test-path f0 and Q} -body {
    lassign [model_run test40 {mode test f1 40e6 a1 0.01 settle 400e-9 window 1e-6} tst 40e6] gainI -
    support::near $gainI [wrdata::db [expr {1500.0/500.0*0.7}]] 0.01
} -result ok

test model_check-6.7 {the input 1 dB compression point of the model is V1DB_V} -body {
    lassign [model_run small {mode rf f1 1e6 a1 1e-3 settle 200e-9 window 1e-6} rf_re 1e6] small -
    lassign [model_run large {mode rf f1 1e6 a1 0.1 settle 200e-9 window 1e-6} rf_re 1e6] large -
    support::near [expr {$small - $large}] 1.0 0.01
} -result ok

test model_check-6.8 {parked, the outputs stay at zero} -body {
    set path [model_check::simulate [file join $modelDir model_obj Vmidband_rx_tb] $modelDir parked \
        {mode parked f1 20e6 a1 0.1 settle 10e-9 window 50e-9}]
    set data [wrdata::load $path]
    lassign [wrdata::require $data {bbi bbq} real] bbi bbq
    expr {max([tcl::mathfunc::max {*}[lmap v $bbi {expr {abs($v)}}]], [tcl::mathfunc::max {*}[lmap v $bbq {expr {abs($v)}}]])}
} -result 0.0

test model_check-6.9 {an unknown mode stops the model testbench} -body {
    model_check::simulate [file join $modelDir model_obj Vmidband_rx_tb] $modelDir bad {mode sleep}
} -returnCodes error -match glob -result {model run bad failed*}

# Baseband modes

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test model_check-8.1 {mode edge from signoff's value, default without one} -body {
    set saved [array get ::env SIGNOFF_BW]
    array unset ::env SIGNOFF_BW
    set result [list [model_check::run_edge]]
    set ::env(SIGNOFF_BW) 20.0
    lappend result [model_check::run_edge]
    set ::env(SIGNOFF_BW) 80
    lappend result [model_check::run_edge]
    array unset ::env SIGNOFF_BW
    array set ::env $saved
    set result
} -result {40 20 80}

test model_check-8.2 {an edge outside the three modes or garbled fails} -body {
    lmap text {30 -20 2e1x {} nan} {
        catch {model_check::mode_edge $text} message
        set message
    }
} -result {{baseband mode '30' is none of 20, 40, 80 MHz} {baseband mode '-20' is none of 20, 40, 80 MHz} {baseband mode '2e1x' is none of 20, 40, 80 MHz} {baseband mode '' is none of 20, 40, 80 MHz} {baseband mode 'nan' is none of 20, 40, 80 MHz}}

test model_check-8.3 {the default mode keeps its tones, windows and figure names} -body {
    set plan [model_check::plan 40]
    list [lmap f [dict get $plan offsets] {format %g $f}] [dict get $plan names] [dict get $plan figures] \
        [lmap f [dict get $plan injected] {format %g $f}] [lmap f [dict get $plan passband] {format %g $f}] \
        [format %g [dict get $plan mixer_offset]] [lmap f [dict get $plan fit_band] {format %g $f}] \
        [format %g [dict get $plan window]] [format %g [dict get $plan settle]]
} -result {{2e+07 4e+07 2e+08} {20m 40m 200m} {gain_err_db gain_err_40m_db gain_err_200m_db} {2e+07 4e+07 6e+07 2e+08} {2e+07 6e+07} 8e+07 {1e+06 6e+07} 5e-08 3e-08}

test model_check-8.4 {BW20 halves every frequency, doubles the window and settles longer} -body {
    set plan [model_check::plan 20.0]
    list [dict get $plan edge] [lmap f [dict get $plan offsets] {format %g $f}] [dict get $plan names] \
        [dict get $plan figures] [lmap f [dict get $plan injected] {format %g $f}] \
        [lmap f [dict get $plan passband] {format %g $f}] [format %g [dict get $plan mixer_offset]] \
        [lmap f [dict get $plan fit_band] {format %g $f}] [format %g [dict get $plan window]] \
        [format %g [dict get $plan settle]]
} -result {20 {1e+07 2e+07 1e+08} {10m 20m 100m} {gain_err_db gain_err_bw20_b_db gain_err_bw20_5b_db} {1e+07 2e+07 3e+07 1e+08} {1e+07 3e+07} 4e+07 {500000 3e+07} 1e-07 6e-08}

test model_check-8.5 {BW80 doubles every frequency and halves the window, never settling under 30 ns} -body {
    set plan [model_check::plan 80]
    list [lmap f [dict get $plan offsets] {format %g $f}] [dict get $plan figures] \
        [lmap f [dict get $plan injected] {format %g $f}] [format %g [dict get $plan mixer_offset]] \
        [lmap f [dict get $plan fit_band] {format %g $f}] [format %g [dict get $plan window]] \
        [format %g [dict get $plan settle]]
} -result {{4e+07 8e+07 4e+08} {gain_err_db gain_err_bw80_b_db gain_err_bw80_5b_db} {4e+07 8e+07 1.2e+08 4e+08} 1.6e+08 {2e+06 1.2e+08} 2.5e-08 3e-08}

test model_check-8.6 {every mode's window holds whole periods of its baseband and RF tones} -body {
    set problems [list]
    foreach edge {20 40 80} {
        set plan [model_check::plan $edge]
        set window [dict get $plan window]
        set tones [concat [dict get $plan offsets] [dict get $plan injected] [list [dict get $plan mixer_offset]]]
        foreach f [concat $tones [lmap f $tones {expr {6e9 + $f}}] 6e9] {
            set cycles [expr {$f*$window}]
            if {abs($cycles - round($cycles)) > 1e-6} {
                lappend problems "$edge: [format %g $f] Hz"
            }
        }
    }
    set problems
} -result {}

test model_check-8.7 {TIA parameters take the mode's prefix, the front end keeps its names} -body {
    list [model_check::parameter_names 40] [model_check::parameter_names 20] [lrange [model_check::parameter_names 80] 3 5]
} -result [list $model_check::parameters {GM_S FG_HZ MIX_GAIN V1DB_V BW20_ZT_OHM BW20_F0_HZ BW20_Q BW20_FZ1_HZ BW20_FZ2_HZ BW20_TEST_ZT_OHM BW20_TEST_F0_HZ BW20_TEST_Q RT_OHM VN_V_RTHZ} {V1DB_V BW80_ZT_OHM BW80_F0_HZ}]

test model_check-8.8 {deck tokens of a mode, written without an exponent's plus sign} -body {
    list [model_check::mode_tokens [model_check::plan 40]] [dict get [model_check::mode_tokens [model_check::plan 20]] @MIXSTOP@]
} -result {{@BW@ 40 @MIXOFFSET@ 80000000 @MIXSTOP@ 8e-08 @MIXSETTLE@ 3e-08 @INJECT1@ 20000000 @INJECT2@ 40000000 @INJECT3@ 60000000 @INJECT4@ 200000000 @TONE1@ 20000000 @TONE2@ 40000000 @TONE3@ 200000000} 1.6e-07}

test model_check-8.9 {every deck sets the mode last, after ports.inc, and carries the mode's tones} -body {
    set result [list]
    foreach edge {20 80} {
        set dir [support::scratch]
        set plan [model_check::plan $edge]
        set tokens [concat {@HEADER@ h.spice @NETLIST@ n.spice @SETTLE@ 6e-08 @STOP@ 1.6e-07 @AMPLITUDES@ {2m 0.1} @RS@ 395.6} \
            [model_check::mode_tokens $plan]]
        foreach name {model_channel model_mixer model_tia model_noise model_front} {
            set text [read_text [model_check::fill $dir $name $tokens]]
            set settings [regexp -all -inline -line {^\.param bw=\S+$} $text]
            set include [string first "bench/ports.inc\n.param bw=$edge\n" $text]
            lappend result [list $name $settings [expr {$include >= 0}]]
        }
        set mixer [read_text [file join $dir model_mixer.sp]]
        set channel [read_text [file join $dir model_channel.sp]]
        lappend result [regexp -all -inline {sin\(0 \{ainj\} \d+\)} $mixer] \
            [regexp -all -inline {flo\+\d+} $channel] [regexp -inline {tran 2.5p \S+ \S+} $mixer]
    }
    set result
} -result {{model_channel {{.param bw=20}} 1} {model_mixer {{.param bw=20}} 1} {model_tia {{.param bw=20}} 1} {model_noise {{.param bw=20}} 1} {model_front {{.param bw=20}} 1} {{sin(0 {ainj} 10000000)} {sin(0 {ainj} 20000000)} {sin(0 {ainj} 30000000)} {sin(0 {ainj} 100000000)}} {flo+10000000 flo+20000000 flo+100000000} {{tran 2.5p 1.6e-07 6e-08}} {model_channel {{.param bw=80}} 1} {model_mixer {{.param bw=80}} 1} {model_tia {{.param bw=80}} 1} {model_noise {{.param bw=80}} 1} {model_front {{.param bw=80}} 1} {{sin(0 {ainj} 40000000)} {sin(0 {ainj} 80000000)} {sin(0 {ainj} 120000000)} {sin(0 {ainj} 400000000)}} {flo+40000000 flo+80000000 flo+400000000} {{tran 2.5p 5.5e-08 3e-08}}}

test model_check-8.10 {a token with a digit left unfilled fails} -body {
    model_check::fill [support::scratch] model_mixer {@HEADER@ h.spice @NETLIST@ n.spice @BW@ 20 @MIXOFFSET@ 40000000
        @MIXSTOP@ 1.6e-07 @MIXSETTLE@ 6e-08 @INJECT1@ 10000000 @INJECT2@ 20000000 @INJECT3@ 30000000}
} -returnCodes error -result {model_mixer.sp: token @INJECT4@ left unfilled}

test model_check-8.11 {figures of a BW20 run: errors under the mode's names, gains at B/2} -body {
    set errors [dict create 10m {0.12 33.1 33.3 33.2} 20m {0.25 31.0 31.2 31.4} 100m {0.4 8.0 8.1 8.5}]
    set values {GM_S 0.07 BW20_ZT_OHM 1400.0}
    model_check::summary [model_check::plan 20] $errors $values
} -result {gain_err_db 0.12 gain_err_bw20_b_db 0.25 gain_err_bw20_5b_db 0.4 gain_tran_i_db 33.1 gain_tran_q_db 33.3 gain_model_db 33.2 gm_s 0.07 bw20_zt_ohm 1400.0}

test model_check-8.12 {figures of the default mode keep their names} -body {
    set errors [dict create 20m {0.09 35.0 35.1 35.05} 40m {0.25 34.3 34.4 34.1} 200m {0.07 12.0 12.1 12.05}]
    lrange [model_check::summary [model_check::plan 40] $errors {ZT_OHM 1412.8}] 0 7
} -result {gain_err_db 0.09 gain_err_40m_db 0.25 gain_err_200m_db 0.07 gain_tran_i_db 35.0}

test model_check-8.13 {a run without the model gain at B fails} -body {
    model_check::summary [model_check::plan 80] [dict create 40m {0.1 30 30 30} 400m {0.2 5 5 5}] {}
} -returnCodes error -result {no model gain at 80m}

test model_check-8.14 {parameter file of a mode read with the mode's names} -body {
    set path [file join [support::scratch] model.params]
    set values [list]
    foreach name [model_check::parameter_names 80] value {0.07 9e8 0.5 0.13 1400 9.8e7 0.8 7e8 -8e8 1410 9.7e7 0.86 396 1e-9} {
        lappend values $name $value
    }
    model_check::write_params $path [concat $values {PIN_PER_EMF 0.43}]
    set read [model_check::read_params $path 80]
    list [dict get $read BW80_F0_HZ] [dict get $read GM_S] [catch {model_check::read_params $path} message] $message
} -result {98000000 0.07 1 {model.params: no ZT_OHM}}

test model_check-8.15 {a default parameter file read as BW20 fails} -body {
    set path [file join [support::scratch] model.params]
    model_check::write_params $path {GM_S 0.07 FG_HZ 9e8 MIX_GAIN 0.5 V1DB_V 0.13 ZT_OHM 1420 F0_HZ 4.9e7 Q 0.81
        FZ1_HZ 4e8 FZ2_HZ -4.5e8 TEST_ZT_OHM 1430 TEST_F0_HZ 4.8e7 TEST_Q 0.8 RT_OHM 537 VN_V_RTHZ 1e-9 PIN_PER_EMF 0.43}
    model_check::read_params $path 20
} -returnCodes error -result {model.params: no BW20_ZT_OHM}

test model_check-8.16 {the command stops on a garbled mode before any simulation} -body {
    set saved [array get ::env SIGNOFF_*]
    set dir [support::scratch]
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set ::env(SIGNOFF_BW) 30.0
    lassign [support::run model_check -dir $dir] code output errors
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_BW} {
        array unset ::env $name
    }
    array set ::env $saved
    list $code $output $errors [glob -nocomplain -directory $dir *.sp]
} -result {1 {} {model_check: baseband mode '30.0' is none of 20, 40, 80 MHz} {}}

# Model sweeps of the make targets

test model_check-7.1 {dBm at the pin and back} -body {
    list [support::near [model_runs::dbm 1.0] 10.0 1e-12] [support::near [model_runs::volts -25.0] [expr {sqrt(0.1*pow(10.0, -2.5))}] 1e-12]
} -result {ok ok}

test model_check-7.2 {IIP3 of the tanh envelope near sqrt(3) times its saturation amplitude, from -25 dBm tones} -body {
    # V1DB_V 0.1 puts the saturation at 0.1/0.61246 V
    set expected [model_runs::dbm [expr {sqrt(3.0)*0.1/0.61246}]]
    support::near [model_runs::intercept [file join $modelDir model_obj Vmidband_rx_tb] $modelDir 160e6 300e6] $expected 0.25
} -result ok

# Blocker amplitude over saturation amplitude at which a weak tone loses 1 dB:
# its gain follows (sech^2 x + tanh(x)/x)/2
proc desense_x {} {
    set low 0.01
    set high 3.0
    for {set k 0} {$k < 60} {incr k} {
        set x [expr {($low + $high)/2.0}]
        set ratio [expr {(1.0/pow(cosh($x), 2) + tanh($x)/$x)/2.0}]
        if {$ratio > pow(10.0, -0.05)} {
            set low $x
        } else {
            set high $x
        }
    }
    return $x
}

test model_check-7.3 {1 dB desensitisation of the tanh envelope by a blocker at 200 MHz} -body {
    set expected [model_runs::dbm [expr {[desense_x]*0.1/0.61246}]]
    support::near [model_runs::desensitisation [file join $modelDir model_obj Vmidband_rx_tb] $modelDir 200e6] $expected 0.1
} -result ok

test model_check-7.4 {input noise read back from the model within 15 percent} -body {
    puts "building the model with 2 nV/rtHz of input noise"
    set noisy [dict replace $params VN_V_RTHZ 2e-9]
    set dir [support::scratch]
    set binary [model_check::build $dir $noisy]
    set figures [model_runs::noise $binary $dir tt $dir]
    expr {abs([dict get $figures vn_in_10m_nv]/2.0 - 1.0) < 0.15}
} -result 1

test model_check-7.5 {the gain sweep file has its header and one line per offset} -body {
    set dir [support::scratch]
    model_runs::gain [file join $modelDir model_obj Vmidband_rx_tb] $dir tt $dir
    set channel [open [file join $dir gain_tt.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [string match "# offset_hz gain_db*" [lindex $lines 0]] [expr {[llength $lines] - 1}] \
        [llength [lindex $lines 1]]
} -result [list 1 [llength $model_runs::offsets] 2]

test model_check-7.6 {a sweep without a run named fails} -body {
    lindex [support::run model_runs -corner tt -params nofile] 0
} -result 2

# Model sweeps in the modes

set modeParams [dict merge $params {BW20_ZT_OHM 700 BW20_F0_HZ 25e6 BW20_Q 0.8 BW20_FZ1_HZ 200e6 BW20_FZ2_HZ -225e6
    BW20_TEST_ZT_OHM 750 BW20_TEST_F0_HZ 20e6 BW20_TEST_Q 0.7 BW80_ZT_OHM 2800 BW80_F0_HZ 100e6 BW80_Q 0.8
    BW80_FZ1_HZ 800e6 BW80_FZ2_HZ -900e6 BW80_TEST_ZT_OHM 3000 BW80_TEST_F0_HZ 80e6 BW80_TEST_Q 0.7}]
set modeDir [support::scratch]

test model_check-9.1 {each mode of a sweep runs the model on its own TIA set} -body {
    puts "building the model with a TIA set per mode"
    set binary [model_check::build $modeDir $modeParams]
    set result [list]
    foreach edge {20 40 80} zt {700.0 1400.0 2800.0} f0 {25e6 50e6 100e6} fz1 {200e6 400e6 800e6} fz2 {-225e6 -450e6 -900e6} {
        set model_runs::edge $edge
        set path [model_runs::simulate $binary $modeDir low_$edge {mode rf f1 5e6 a1 1e-3 settle 200e-9 window 1e-6}]
        lassign [model_check::model_gain $path rf_re 5e6] gainI gainQ
        set expected [wrdata::db [expr {0.6*0.06*[model_check::shaped_gain 5e6 $zt $f0 0.8 $fz1 $fz2]/hypot(1.0, 5.0/900.0)}]]
        lappend result [support::near $gainI $expected 0.002] [support::near $gainQ $expected 0.002]
    }
    set model_runs::edge 40
    set result
} -result {ok ok ok ok ok ok}

test model_check-9.2 {a BW20 gain sweep names its file and reference after the mode} -body {
    set model_runs::edge 20
    set status [catch {model_runs::gain [file join $modeDir model_obj Vmidband_rx_tb] $modeDir tt $modeDir} figures]
    set model_runs::edge 40
    if {$status} {
        return -code error $figures
    }
    set text [read_text [file join $modeDir gain_tt_bw20.dat]]
    set expected [wrdata::db [expr {0.6*0.06*[model_check::shaped_gain 10e6 700.0 25e6 0.8 200e6 -225e6]/hypot(1.0, 10.0/900.0)}]]
    list [lindex $figures 0] [support::near [lindex $figures 1] $expected 0.002] \
        [string match "# offset_hz gain_db: * corner tt, BW20 mode, *" $text] \
        [llength [lrange [split [string trim $text] \n] 1 end]] [file exists [file join $modeDir gain_tt.dat]]
} -result [list gain_bw20_10m_db ok 1 [llength $model_runs::offsets] 0]

test model_check-9.3 {a sweep in no known mode fails, a garbled mode is a usage error} -body {
    set path [file join [support::scratch] model.params]
    list [support::run model_runs gain -corner tt -bw 30 -params $path] [lindex [support::run model_runs gain -corner tt -bw wide -params $path] 0]
} -result {{1 {} {model_runs: baseband mode '30' is none of 20, 40, 80 MHz}} 2}

support::cleanup
cleanupTests
