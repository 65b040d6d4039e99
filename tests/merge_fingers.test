# merge_fingers.tcl: extracted fingers merged into schematic devices

source [file join [file dirname [file normalize [info script]]] cases support.tcl]
namespace import tcltest::*
tcltest::configure {*}$argv
support::use merge_fingers

set cases [file join [file dirname [file normalize [info script]]] cases merge_fingers]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy the small case into a scratch folder and return the folder
proc case_dir {} {
    set dir [support::scratch]
    foreach name {cell.sp extracted.spice} {
        file copy [file join $::cases $name] $dir
    }
    return $dir
}

proc merge_case {dir} {
    merge::run [file join $dir extracted.spice] [file join $dir merged.spice] top [list [file join $dir cell.sp]]
}

# Replace one line of the case's extraction, by its first word
proc edit_device {dir name text} {
    set path [file join $dir extracted.spice]
    set lines [split [read_file $path] \n]
    set index [lsearch -glob $lines "$name *"]
    if {$index < 0} {
        error "no line $name in $path"
    }
    if {$text eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $text
    }
    support::write_text $path [join $lines \n]
}

proc lines_of {path pattern} {
    lsearch -all -inline -regexp [split [read_file $path] \n] $pattern
}

# Known merge

test merge-1.1 {fingers merged with summed junctions, oriented as the schematic} -body {
    set dir [case_dir]
    set figures [merge_case $dir]
    list $figures [expr {[read_file [file join $dir merged.spice]] eq [read_file [file join $cases expected.spice]]}]
} -result {{fingers 11 devices 6 dummies 1} 1}

test merge-1.2 {one-finger instances on the same nets stay apart, unchanged} -body {
    set dir [case_dir]
    merge_case $dir
    set path [file join $dir merged.spice]
    list [llength [lines_of $path {^X.* G1 }]] [lines_of $path {^X[56] }] [llength [lines_of $path {^Xxs[34] }]]
} -result {2 {{X5 mid G1 OUT VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0} {X6 OUT G1 mid VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0}} 2}

test merge-1.3 {parasitics, passives and dummies are kept as written} -body {
    set dir [case_dir]
    merge_case $dir
    set pattern {^(C|R|X1[1-5] )}
    expr {[lines_of [file join $dir merged.spice] $pattern] eq [lines_of [file join $dir extracted.spice] $pattern]}
} -result 1

test merge-1.4 {swapping a finger's drain and source keeps the sums on the same nets} -body {
    set dir [case_dir]
    edit_device $dir X2 "X2 VSS IN mid VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0"
    edit_device $dir X0 "X0 VSS IN mid VSS sg13_lv_nmos ad=0.5p pd=3.2u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0"
    merge_case $dir
    lines_of [file join $dir merged.spice] {^Xxinv_xmn }
} -result {{Xxinv_xmn mid IN VSS VSS sg13_lv_nmos ad=0.9p pd=6.6u as=1.3p ps=8.6u w=3u l=0.13u ng=3 pre_layout=0}}

# Groups that do not match the schematic

test merge-2.1 {a device on nets the schematic does not have} -body {
    set dir [case_dir]
    edit_device $dir X5 "X5 mid G2 VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0"
    merge_case $dir
} -returnCodes error -match glob -result {extracted.spice:8: X5 (sg13_lv_nmos gate g2 bulk vss channel mid/vss l=0.13u) has no counterpart in the schematic}

test merge-2.2 {one finger missing} -body {
    set dir [case_dir]
    edit_device $dir X2 ""
    merge_case $dir
} -returnCodes error -result {sg13_lv_nmos gate in bulk vss channel mid/vss l=0.13u: 2 fingers drawn, the schematic (xinv_xmn) has 3}

test merge-2.3 {one matched finger too many} -body {
    set dir [case_dir]
    edit_device $dir X11 "X11 OUT G1 mid VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0"
    merge_case $dir
} -returnCodes error -result {sg13_lv_nmos gate g1 bulk vss channel mid/out l=0.13u: 3 fingers drawn, the schematic (xs1, xs2) has 2}

test merge-2.4 {finger widths that do not add up to the schematic's} -body {
    set dir [case_dir]
    edit_device $dir X4 "X4 VDD xinv_gp mid VDD sg13_lv_pmos ad=0.7p pd=4.8u as=0.4p ps=2.8u w=4u l=0.13u pre_layout=0"
    merge_case $dir
} -returnCodes error -result {sg13_lv_pmos gate xinv_gp bulk vdd channel mid/vdd l=0.13u: 6 um drawn, the schematic (xinv_xmp) has 4 um}

test merge-2.5 {a schematic device that is not drawn} -body {
    set dir [case_dir]
    edit_device $dir X3 ""
    edit_device $dir X4 ""
    merge_case $dir
} -returnCodes error -result {sg13_lv_pmos gate xinv_gp bulk vdd channel mid/vdd l=0.13u: xinv_xmp not found in extracted.spice}

test merge-2.6 {another length is another group} -body {
    set dir [case_dir]
    edit_device $dir X1 "X1 VSS IN mid VSS sg13_lv_nmos ad=0.5p pd=3.2u as=0.3p ps=2.2u w=1u l=0.26u pre_layout=0"
    merge_case $dir
} -returnCodes error -match glob -result {extracted.spice:4: X1 (* l=0.26u) has no counterpart in the schematic}

# Missing and garbled input

test merge-3.1 {missing extraction} -body {
    set dir [case_dir]
    file delete [file join $dir extracted.spice]
    merge_case $dir
} -returnCodes error -match glob -result {missing file *extracted.spice}

test merge-3.2 {missing schematic file} -body {
    set dir [case_dir]
    merge::run [file join $dir extracted.spice] [file join $dir merged.spice] top \
        [list [file join $dir cell.sp] [file join $dir lo_drv.sp]]
} -returnCodes error -match glob -result {missing file *lo_drv.sp}

test merge-3.3 {a value that is not a number} -body {
    set dir [case_dir]
    edit_device $dir X3 "X3 mid xinv_gp VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.7p ps=4.8u w=2u l=0.13q pre_layout=0"
    merge_case $dir
} -returnCodes error -result {extracted.spice:6: '0.13q' is not a number}

test merge-3.4 {a truncated device line} -body {
    set dir [case_dir]
    edit_device $dir X3 "X3 mid xinv_gp VDD"
    merge_case $dir
} -returnCodes error -result {extracted.spice:6: cannot parse 'X3 mid xinv_gp VDD', the schematic has no device vdd}

test merge-3.5 {a word after the parameters} -body {
    set dir [case_dir]
    edit_device $dir X3 "X3 mid xinv_gp VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.7p ps=4.8u w=2u l=0.13u pre_layout"
    merge_case $dir
} -returnCodes error -result {extracted.spice:6: cannot parse 'pre_layout'}

test merge-3.6 {a capacitor without its value, and an unknown line} -body {
    set dir [case_dir]
    edit_device $dir Cw1 "Cw1 mid OUT"
    set first [catch {merge_case $dir} message]
    set dir [case_dir]
    edit_device $dir Cw1 "Q1 mid OUT VSS npn"
    set second [catch {merge_case $dir} message2]
    list $first $message $second $message2
} -result {1 {extracted.spice:20: cannot parse 'Cw1 mid OUT'} 1 {extracted.spice:20: cannot parse 'Q1 mid OUT VSS npn'}}

test merge-3.7 {a failure leaves no netlist, not even an old one} -body {
    set dir [case_dir]
    set out [file join $dir merged.spice]
    support::write_text $out "stale\n"
    edit_device $dir X2 ""
    lassign [support::run merge_fingers -extracted [file join $dir extracted.spice] -out $out -cell top \
        [file join $dir cell.sp]] code output errors
    list $code $output [file exists $out] [file exists $out.part]
} -result {1 {} 0 0}

# Command line

test merge-4.1 {run as a program} -body {
    set dir [case_dir]
    set out [file join $dir merged.spice]
    lassign [support::run merge_fingers -extracted [file join $dir extracted.spice] -out $out -cell top \
        [file join $dir cell.sp]] code output errors
    list $code [support::figures $output] [expr {[read_file $out] eq [read_file [file join $cases expected.spice]]}]
} -result {0 {fingers 11 devices 6 dummies 1} 1}

test merge-4.2 {usage errors exit 2} -body {
    set dir [case_dir]
    list [lindex [support::run merge_fingers -extracted [file join $dir extracted.spice] -cell top] 0] \
        [lindex [support::run merge_fingers -extracted [file join $dir extracted.spice] \
            -out [file join $dir merged.spice] -cell top] 0] \
        [lindex [support::run merge_fingers -help] 0]
} -result {2 2 2}

support::cleanup
cleanupTests
