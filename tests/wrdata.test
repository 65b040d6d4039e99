# wrdata reader and shared numerics

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use wrdata

set dir [support::scratch]

# Reader: the layout ngspice writes

test wrdata-1.1 {transient layout, header and values} -body {
    set path [support::write_text [file join $dir tr.dat] \
" time            v(b)            v(a)           
 0.00000000e+00  0.00000000e+00  1.00000000e+00 
 3.00000000e-10 -2.50000000e-03  1.00000000e+00 
 6.00000000e-10  5.00000000e-01 -1.25000000e+02 
"]
    set data [wrdata::load $path]
    list [dict get $data names] [dict get $data rows] [wrdata::require $data {time v(b)} real]
} -result {{time v(b) v(a)} 3 {{0.0 3e-10 6e-10} {0.0 -0.0025 0.5}}}

test wrdata-1.2 {ac layout, a repeated name is one complex vector} -body {
    set path [support::write_text [file join $dir ac.dat] \
" frequency       v(b)            v(b)            i(v1)           i(v1)          
 1.00000000e+05  7.16956800e-01 -4.50477243e-01 -2.83043200e-04 -4.50477243e-04 
 2.00000000e+05  3.87726637e-01 -4.87231661e-01 -6.12273363e-04 -4.87231661e-04 
"]
    set data [wrdata::load $path]
    list [dict get $data kinds] [lindex [wrdata::require $data {i(v1)} complex] 0 1]
} -result {{frequency real v(b) complex i(v1) complex} {-0.000612273363 -0.000487231661}}

test wrdata-1.3 {header names are taken in lower case} -body {
    set path [support::write_text [file join $dir upper.dat] " TIME BBI_P\n 0 1\n 1 2\n"]
    lindex [wrdata::require [wrdata::load $path] bbi_p real] 0
} -result {1.0 2.0}

test wrdata-1.4 {support writer gives the ngspice header and field widths} -body {
    set path [support::write [file join $dir written.dat] {frequency {1e5} vx {{0.5 -0.25}}}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    string map {" " .} $text
} -result ".frequency.......vx..............vx.............\n.1.00000000e+05..5.00000000e-01.-2.50000000e-01.\n"

test wrdata-1.5 {a trailing blank line is accepted} -body {
    set path [support::write_text [file join $dir blank.dat] " time x\n 0 1\n 1 2\n\n\n"]
    dict get [wrdata::load $path] rows
} -result 2

# Reader: missing and garbled files

test wrdata-2.1 {missing file} -body {
    wrdata::load [file join $dir nothere.dat]
} -returnCodes error -match glob -result {missing file *nothere.dat}

test wrdata-2.2 {empty file} -body {
    wrdata::load [support::write_text [file join $dir empty.dat] ""]
} -returnCodes error -result {empty.dat: empty file}

test wrdata-2.3 {file of blanks only} -body {
    wrdata::load [support::write_text [file join $dir blanks.dat] "  \n\n \n"]
} -returnCodes error -result {blanks.dat: empty file}

test wrdata-2.4 {header without data} -body {
    wrdata::load [support::write_text [file join $dir header.dat] " time x\n"]
} -returnCodes error -result {header.dat: header only, no data rows}

test wrdata-2.5 {data without header (wr_vecnames not set)} -body {
    wrdata::load [support::write_text [file join $dir noheader.dat] " 0.0 1.0\n 1.0 2.0\n"]
} -returnCodes error -match glob -result {*no header line*}

test wrdata-2.6 {non-numeric field} -body {
    wrdata::load [support::write_text [file join $dir text.dat] " time x\n 0 1\n 1 abc\n"]
} -returnCodes error -result {text.dat: line 3: 'abc' is not a number}

test wrdata-2.7 {nan field} -body {
    wrdata::load [support::write_text [file join $dir nan.dat] " time x\n 0 nan\n"]
} -returnCodes error -match glob -result {*'nan' is not a number}

test wrdata-2.8 {inf field} -body {
    wrdata::load [support::write_text [file join $dir inf.dat] " time x\n 0 -inf\n"]
} -returnCodes error -match glob -result {*'-inf' is not a number}

test wrdata-2.9 {short row} -body {
    wrdata::load [support::write_text [file join $dir short.dat] " time x y\n 0 1 2\n 1 2\n"]
} -returnCodes error -result {short.dat: line 3 has 2 fields, the header has 3}

test wrdata-2.10 {long row} -body {
    wrdata::load [support::write_text [file join $dir long.dat] " time x\n 0 1 2\n"]
} -returnCodes error -result {long.dat: line 2 has 3 fields, the header has 2}

test wrdata-2.11 {a name repeated apart is ambiguous} -body {
    wrdata::load [support::write_text [file join $dir twice.dat] " time x y x\n 0 1 2 3\n"]
} -returnCodes error -result {twice.dat: column x appears twice in the header}

test wrdata-2.12 {a name three times in a row} -body {
    wrdata::load [support::write_text [file join $dir thrice.dat] " f x x x\n 0 1 2 3\n"]
} -returnCodes error -result {thrice.dat: column x appears three times in the header}

test wrdata-2.13 {header lacking a needed column} -body {
    set data [wrdata::load [support::write_text [file join $dir lack.dat] " time x\n 0 1\n"]]
    wrdata::require $data {time y} real
} -returnCodes error -result {lack.dat: no column y (has time, x)}

test wrdata-2.14 {real column where complex is needed} -body {
    set data [wrdata::load [support::write_text [file join $dir kind.dat] " frequency vx\n 1 1\n"]]
    wrdata::require $data vx complex
} -returnCodes error -result {kind.dat: column vx is real, complex expected}

test wrdata-2.15 {complex column where real is needed} -body {
    set data [wrdata::load [support::write_text [file join $dir kind2.dat] " time x x\n 1 1 0\n"]]
    wrdata::require $data x real
} -returnCodes error -result {kind2.dat: column x is complex, real expected}

test wrdata-2.16 {frequency must increase} -body {
    set data [wrdata::load [support::write_text [file join $dir order.dat] " frequency x\n 1 1\n 2 1\n 2 1\n"]]
    wrdata::ascending $data frequency [lindex [wrdata::require $data frequency real] 0]
} -returnCodes error -result {order.dat: frequency not increasing at data row 3}

# Numerics

test wrdata-3.1 {complex arithmetic} -body {
    list [wrdata::cmul {1.0 2.0} {3.0 -1.0}] [wrdata::cdiv {5.0 5.0} {1.0 2.0}] [wrdata::cabs {3.0 -4.0}] \
        [wrdata::csub {1.0 1.0} {0.5 2.0}] [wrdata::cscale {1.0 -2.0} -2.0]
} -result {{5.0 5.0} {3.0 -1.0} 5.0 {0.5 -1.0} {-2.0 4.0}}

test wrdata-3.2 {argument lies in (-180, 180]} -body {
    list [wrdata::carg {-1 0.0}] [wrdata::carg {-1 -0.0}] [wrdata::carg {0 -1}] [wrdata::carg {1 1}]
} -result {180.0 180.0 -90.0 45.0}

test wrdata-3.3 {division by zero fails} -body {
    wrdata::cdiv {1 0} {0 0}
} -returnCodes error -result {division by a zero complex value}

test wrdata-3.4 {wrap} -body {
    lmap value {-180 180 190 -190 540 -540 -720 359} {wrdata::wrap $value}
} -result {180.0 180.0 -170.0 170.0 180.0 180.0 -0.0 -1.0}

test wrdata-3.5 {unwrap follows the phase through the cut} -body {
    wrdata::unwrap {170 -170 -10 -150 170}
} -result {170.0 190.0 350.0 210.0 170.0}

test wrdata-3.6 {unwrap takes the first point in (-180, 180]} -body {
    wrdata::unwrap {-180 -200 160}
} -result {180.0 160.0 160.0}

test wrdata-3.7 {dB of an amplitude ratio} -body {
    list [wrdata::db 10.0] [format %.6f [wrdata::db 2.0]]
} -result {20.0 6.020600}

test wrdata-3.8 {dB of zero fails} -body {
    wrdata::db 0.0 "BBI"
} -returnCodes error -result {BBI is zero, no dB value}

test wrdata-3.9 {linear interpolation, real and complex, and the ends} -body {
    list [wrdata::interp {1 2 4} {10 20 0} 3 x] [wrdata::interp {1 2 4} {{0 0} {2 2} {4 -2}} 3 x] \
        [wrdata::interp {1 2 4} {10 20 0} 1 x] [wrdata::interp {1 2 4} {10 20 0} 4 x]
} -result {10.0 {3.0 0.0} 10.0 0.0}

test wrdata-3.10 {interpolation outside the data fails} -body {
    wrdata::interp {1 2 4} {10 20 0} 4.5 "s11.dat frequency"
} -returnCodes error -result {s11.dat frequency: 4.5 lies outside the data range 1 to 4}

test wrdata-3.11 {a single point answers only at its own frequency} -body {
    list [wrdata::interp {6.02e9} {{1 2}} 6.02e9 x] [catch {wrdata::interp {6.0e9} {{1 2}} 6.02e9 x}]
} -result {{1 2} 1}

# Single-bin DFT

proc record {count step tones} {
    set times [support::range 0.0 $step $count]
    list $times [support::cosines $times $tones 0.3]
}

set fake [dict create label rec.dat]
set tones {{20e6 1.5 30} {40e6 0.25 -100} {6.02e9 2e-3 75} {6.0e9 0.1 10}}

test wrdata-4.1 {record a step short of its period: amplitude and phase exact} -body {
    lassign [record 2000 25e-12 $tones] times values
    set record [wrdata::periodic $fake $times {20e6 40e6 6.02e9} 6.02e9]
    set result [list [dict get $record n]]
    foreach frequency {20e6 40e6 6.02e9} {
        set phasor [wrdata::phasor $record $values $frequency]
        lappend result [format %.6g [wrdata::cabs $phasor]] [format %.4f [wrdata::carg $phasor]]
    }
    set result
} -result {2000 1.5 30.0000 0.25 -100.0000 0.002 75.0000}

test wrdata-4.2 {inclusive last sample gives the same phasors} -body {
    lassign [record 2000 25e-12 $tones] times values
    set short [wrdata::periodic $fake $times {20e6 40e6 6.02e9} 6.02e9]
    lassign [record 2001 25e-12 $tones] times2 values2
    set full [wrdata::periodic $fake $times2 {20e6 40e6 6.02e9} 6.02e9]
    set difference 0.0
    foreach frequency {20e6 40e6 6.02e9} {
        set delta [wrdata::cabs [wrdata::csub [wrdata::phasor $short $values $frequency] \
            [wrdata::phasor $full $values2 $frequency]]]
        set difference [expr {max($difference, $delta)}]
    }
    list [dict get $full n] [expr {$difference < 1e-9}]
} -result {2000 1}

test wrdata-4.3 {a record starting late keeps absolute phase} -body {
    set times [support::range 100e-9 25e-12 2001]
    set values [support::cosines $times {{20e6 1.0 -45}}]
    set phasor [wrdata::phasor [wrdata::periodic $fake $times {20e6} 20e6] $values 20e6]
    list [format %.6f [wrdata::cabs $phasor]] [format %.4f [wrdata::carg $phasor]]
} -result {1.000000 -45.0000}

test wrdata-4.4 {record not a whole number of periods fails} -body {
    lassign [record 1996 25e-12 $tones] times values
    wrdata::periodic $fake $times {20e6 40e6} 6.02e9
} -returnCodes error -match glob -result {rec.dat: the * s record is not a whole number of periods*}

test wrdata-4.5 {whole periods of 20 MHz but not of 30 MHz fails} -body {
    lassign [record 2001 25e-12 $tones] times values
    wrdata::periodic $fake $times {20e6 30e6} 6.02e9
} -returnCodes error -match glob -result {*not a whole number of periods*}

test wrdata-4.6 {too few samples per RF period fails} -body {
    set times [support::range 0.0 50e-12 1001]
    wrdata::periodic $fake $times {20e6} 6.02e9
} -returnCodes error -match glob -result {*fewer than 4 samples per period*}

test wrdata-4.7 {non-uniform sampling fails} -body {
    set times [support::range 0.0 25e-12 2001]
    lset times 700 [expr {[lindex $times 700] + 5e-12}]
    wrdata::periodic $fake $times {20e6} 6.02e9
} -returnCodes error -match glob -result {*not uniformly sampled*}

# Command line

test wrdata-5.1 {-dir defaults to SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    set result [dict get [lindex [wrdata::options {} {}] 0] -dir]
    unset ::env(SIGNOFF_DIR)
    lappend result [expr {[dict get [lindex [wrdata::options {} {}] 0] -dir] eq [pwd]}]
    array set ::env $saved
    expr {$result eq [list $dir 1]}
} -result 1

test wrdata-5.2 {options and positional arguments} -body {
    wrdata::options [list -dir $dir -lo 6.1e9 a=b -offsets {1 2 3}] {-lo {6e9 number} -offsets {{} numbers}}
} -result [list [list -dir $dir -lo 6.1e9 -offsets {1 2 3}] a=b]

test wrdata-5.3 {unknown option is a usage error} -body {
    catch {wrdata::options {-speed 3} {}} message options
    list $message [dict get $options -errorcode]
} -result {{unknown option -speed} {WRDATA USAGE}}

test wrdata-5.4 {non-numeric option value is a usage error} -body {
    wrdata::options {-lo fast} {-lo {6e9 number}}
} -returnCodes error -result {option -lo needs a number, got 'fast'}

test wrdata-5.5 {option without value is a usage error} -body {
    wrdata::options {-lo} {-lo {6e9 number}}
} -returnCodes error -result {option -lo needs a value}

test wrdata-5.6 {missing directory is a data failure} -body {
    catch {wrdata::options [list -dir [file join $dir none]] {}} message options
    list [string match {no directory *} $message] [dict get $options -errorcode]
} -result {1 {WRDATA DATA}}

test wrdata-5.7 {FIGURE=GLOB arguments} -body {
    list [wrdata::assignments {pm_dm_deg=dm_*.dat x=y}] [catch {wrdata::assignments {nonsense}}] \
        [catch {wrdata::assignments {}}] [catch {wrdata::assignments {9a=b}}]
} -result {{pm_dm_deg dm_*.dat x y} 1 1 1}

test wrdata-5.8 {a glob that matches nothing fails} -body {
    wrdata::matches $dir nothing_*.dat
} -returnCodes error -match glob -result {no file matches nothing_*.dat in *}

test wrdata-5.9 {figure lines carry six significant digits} -body {
    list [wrdata::figure a 31.234567] [wrdata::figure b -0.000123456789] [wrdata::figure c 180.0]
} -result {{a = 31.2346} {b = -0.000123457} {c = 180}}

support::cleanup
cleanupTests
