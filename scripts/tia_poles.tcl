# TIA poles, predicted and fitted

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval tia_poles {
    variable usage "tclsh scripts/tia_poles.tcl ?-dir DIR? ?-net FILE? ?-res typ|bcs|wcs? ?-cap typ|bcs|wcs? ?-bw 20|40|80? | -levels ?-dir DIR?"
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    # rppd: sheet per corner, width gain of 6 nm a side, 35 ohm um head at each end
    variable sheet {typ 260.0 bcs 234.0 wcs 286.0}
    variable rppd_dw 0.012
    variable rppd_head 35.0

    # cap_cmim: area per corner in fF/um^2, edge in fF/um
    variable area {typ 1.5 bcs 1.35 wcs 1.65}
    variable edge 0.04

    # levels accepted in op_STATE.txt: TIA inputs and outputs, wide enough for every crossing
    variable input_range {0.15 0.35}
    variable output_range {0.35 0.75}
}

proc tia_poles::corner_key {option table what} {
    if {![dict exists $table $option]} {
        wrdata::usage_error "$what corner '$option' is not one of [join [dict keys $table] {, }]"
    }
    return [dict get $table $option]
}

# Geometry of one instance line: name, kind, w and l in um
proc tia_poles::size {text unit} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)$} $text -> value suffix]} {
        return ""
    }
    if {$suffix eq "u"} {
        return $value
    }
    # plain metres
    return [expr {$value*1e6}]
}

# Sizes of every instance NAME or NAME<digits>, the parallel units of one element, and of each
# mode bank NAME_<letter> whose letter is in banks
proc tia_poles::instances {lines name kind path {banks {}}} {
    set result [list]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {![regexp -nocase "^${name}\\d*\$" [lindex $fields 0]]
                && !([regexp -nocase "^${name}_(\[A-Z\])\$" [lindex $fields 0] -> bank]
                     && [string toupper $bank] in $banks)} {
            continue
        }
        set label [lindex $fields 0]
        set ports [expr {$kind eq "rppd" ? 3 : 2}]
        if {[lindex $fields [expr {$ports + 1}]] ne $kind} {
            wrdata::fail "[file tail $path]: $label is not a $kind instance"
        }
        set w ""
        set l ""
        foreach field [lrange $fields [expr {$ports + 2}] end] {
            if {[regexp -nocase {^w=(.*)$} $field -> value]} {
                set w [size $value w]
            } elseif {[regexp -nocase {^l=(.*)$} $field -> value]} {
                set l [size $value l]
            } elseif {[regexp -nocase {^b=(.*)$} $field -> value] && $value ne "0"} {
                wrdata::fail "[file tail $path]: $label has bends, which the resistance formula leaves out"
            }
        }
        if {$w eq "" || $l eq "" || !($w > 0.0) || !($l > 0.0)} {
            wrdata::fail "[file tail $path]: $label: no readable w and l in '[string trim $line]'"
        }
        lappend result [list $w $l]
    }
    if {[llength $result] == 0} {
        wrdata::fail "[file tail $path]: no instance $name"
    }
    return $result
}

proc tia_poles::resistance {w l sheet} {
    variable rppd_dw
    variable rppd_head
    expr {$sheet*$l/($w + $rppd_dw) + 2.0*$rppd_head/$w}
}

proc tia_poles::capacitance {w l area} {
    variable edge
    expr {($area*$w*$l + $edge*2.0*($w + $l))*1e-15}
}

# Banks switched in for baseband edge bw in MHz: D unless BW80, N in BW20 alone
proc tia_poles::banks {bw} {
    switch -- $bw {
        20 {return {D N}}
        40 {return {D}}
        80 {return {}}
        default {wrdata::usage_error "baseband mode '$bw' is not 20, 40 or 80 MHz"}
    }
}

# R_F, C1, C2, C3 from tia_net.sp in one baseband mode; both sides must agree
proc tia_poles::network {path sheet area {bw 40}} {
    set banks [banks $bw]
    if {![file exists $path]} {
        wrdata::fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines [list]
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create]
    foreach {key name kind} {rf XRF rppd c1 XC1 cap_cmim c2 XC2 cap_cmim c3 XC3 cap_cmim} {
        set values [list]
        foreach side {P N} {
            # Combine parallel units
            set total 0.0
            foreach size [instances $lines ${name}_$side $kind $path $banks] {
                lassign $size w l
                if {$kind eq "rppd"} {
                    set total [expr {$total + 1.0/[resistance $w $l $sheet]}]
                } else {
                    set total [expr {$total + [capacitance $w $l $area]}]
                }
            }
            lappend values [expr {$kind eq "rppd" ? 1.0/$total : $total}]
        }
        lassign $values p n
        if {abs($p - $n) > 1e-6*abs($p)} {
            wrdata::fail "[file tail $path]: ${name}_P and ${name}_N differ"
        }
        dict set result $key $p
    }
    wrdata::note [format "tia_net, %s MHz mode: R_F %.1f ohm, C1 %.3f pF, C2 %.3f pF, C3 %.3f pF" \
        $bw [dict get $result rf] [expr {[dict get $result c1]*1e12}] \
        [expr {[dict get $result c2]*1e12}] [expr {[dict get $result c3]*1e12}]]
    return $result
}

# The words of a small text file the deck echoed, exactly count of them
proc tia_poles::words {dir name count} {
    set path [file join $dir $name]
    if {![file exists $path]} {
        wrdata::fail "missing file $path"
    }
    set channel [open $path r]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $values] != $count} {
        wrdata::fail "$name: [llength $values] values, $count expected"
    }
    return $values
}

# Reject a state whose operating point has collapsed
proc tia_poles::check_levels {dir} {
    variable input_range
    variable output_range
    foreach state {mixer test parked} {
        set values [words $dir op_$state.txt 8]
        foreach value $values index {0 1 2 3 4 5 6 7} {
            if {![wrdata::is_number $value]} {
                wrdata::fail "op_$state.txt: '$value' is not a number"
            }
            lassign [expr {$index % 4 < 2 ? $input_range : $output_range}] low high
            if {$value < $low || $value > $high} {
                set node [lindex {"I input P" "I input N" "I output P" "I output N"
                    "Q input P" "Q input N" "Q output P" "Q output N"} $index]
                wrdata::fail [format "state %s: %s at %.3f V lies outside %.2f to %.2f V" \
                    $state $node $value $low $high]
            }
        }
    }
    wrdata::note "operating points of every state within range"
}

# Normalised two-pole response at f
proc tia_poles::two_pole {f f0 q} {
    set x [expr {double($f)/$f0}]
    list [expr {1.0 - $x*$x}] [expr {$x/$q}]
}

proc tia_poles::two_pole_db {f f0 q} {
    expr {-[wrdata::db [wrdata::cabs [two_pole $f $f0 $q]]]}
}

# Fit f0 and Q: f0 where the phase has turned 90 degrees from its DC value,
# Q from the gain there against the DC gain. The first point stands for DC,
# so both are corrected for the response there in a few passes.
proc tia_poles::fit {freqs response label} {
    set first [lindex $freqs 0]
    set reference [lindex $response 0]
    set normalised [lmap value $response {wrdata::cdiv $value $reference}]
    set phases [wrdata::unwrap [lmap value $normalised {wrdata::carg $value}]]
    set f0 ""
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set p0 [lindex $phases [expr {$index - 1}]]
        set p1 [lindex $phases $index]
        if {$p0 > -90.0 && $p1 <= -90.0} {
            set fraction [expr {(-90.0 - $p0)/($p1 - $p0)}]
            set fa [lindex $freqs [expr {$index - 1}]]
            set fb [lindex $freqs $index]
            set f0 [expr {$fa*pow($fb/$fa, $fraction)}]
            break
        }
    }
    if {$f0 eq ""} {
        wrdata::fail "$label: the phase never turns by 90 degrees, no second-order response"
    }
    if {$first > 0.1*$f0} {
        wrdata::fail "$label: the sweep starts at [format %g $first] Hz, too close to f0 [format %g $f0] Hz"
    }
    set q [wrdata::cabs [wrdata::interp $freqs $normalised $f0 $label]]
    for {set pass 0} {$pass < 4} {incr pass} {
        set first_point [two_pole $first $f0 $q]
        set f0 [refine $freqs $phases [expr {-90.0 + [wrdata::carg $first_point]}] $label]
        set q [expr {[wrdata::cabs [wrdata::interp $freqs $normalised $f0 $label]]/[wrdata::cabs $first_point]}]
    }
    list $f0 $q
}

proc tia_poles::refine {freqs phases target label} {
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set p0 [lindex $phases [expr {$index - 1}]]
        set p1 [lindex $phases $index]
        if {$p0 > $target && $p1 <= $target} {
            set fraction [expr {($target - $p0)/($p1 - $p0)}]
            set fa [lindex $freqs [expr {$index - 1}]]
            set fb [lindex $freqs $index]
            return [expr {$fa*pow($fb/$fa, $fraction)}]
        }
    }
    wrdata::fail "$label: the phase never reaches [format %.1f $target] degrees"
}

# Differential feedback factor of the network at f, behind source resistance rs per side
proc tia_poles::feedback {net rs f} {
    variable pi
    set w [expr {2.0*$pi*$f}]
    set rf [dict get $net rf]
    set dc [expr {[dict get $net c1] - [dict get $net c2]}]
    set cin [expr {[dict get $net c1] + [dict get $net c2] + [dict get $net c3]}]
    wrdata::cdiv [list [expr {1.0/$rf}] [expr {$w*$dc}]] \
        [list [expr {1.0/$rs + 1.0/$rf}] [expr {$w*$cin}]]
}

# Loop crossover: first frequency where the open-loop gain times the feedback factor falls to 1
proc tia_poles::crossover {freqs gain net rs label} {
    set previous ""
    foreach f $freqs a $gain {
        set loop [wrdata::cabs [wrdata::cmul $a [feedback $net $rs $f]]]
        if {$previous ne "" && $previous >= 1.0 && $loop < 1.0} {
            lassign $previous_point fa la
            return [expr {$fa*pow($f/$fa, log($la)/log($la/$loop))}]
        }
        set previous $loop
        set previous_point [list $f $loop]
    }
    wrdata::fail "$label: the loop gain never falls through 1"
}

# One path: R_S, omega_u, second pole, loop crossover and the fitted response
proc tia_poles::path {dir name net rsMixer bw} {
    variable pi
    set data [wrdata::load [file join $dir zt_$name.dat]]
    set label [dict get $data label]
    lassign [wrdata::require $data frequency real] freqs
    wrdata::ascending $data frequency $freqs
    lassign [wrdata::require $data {vod vid isrc} complex] vod vid isrc
    set fRef [expr {$bw*0.5e6}]
    set fDroop [expr {$bw*1e6}]
    set fReject [expr {$bw*5e6}]
    foreach needed [list 1e6 $fReject 1e9] {
        wrdata::interp $freqs $freqs $needed "$label: frequency"
    }

    # Source resistance per side: vid over the differential current into the source at 10 MHz
    set zsource [wrdata::cdiv [wrdata::interp $freqs $vid 1e7 $label] [wrdata::interp $freqs $isrc 1e7 $label]]
    set rs [lindex $zsource 0]
    if {!($rs > 0.0)} {
        wrdata::fail "$label: source resistance [format %g $rs] ohm is not positive"
    }

    # Open-loop gain A = -vod/vid; second pole where its phase reaches -135 degrees
    set gain [lmap o $vod i $vid {wrdata::cscale [wrdata::cdiv $o $i] -1.0}]
    set phases [wrdata::unwrap [lmap value $gain {wrdata::carg $value}]]
    set p2 [refine $freqs $phases -135.0 "$label: open-loop gain"]

    # omega_u of the integrator, taken at 50 MHz with the second pole removed
    set a50 [wrdata::cabs [wrdata::interp $freqs $gain 5e7 $label]]
    set wu [expr {2.0*$pi*5e7*$a50*sqrt(1.0 + pow(5e7/$p2, 2))}]
    set fc [crossover $freqs $gain $net $rsMixer $label]

    # Closed loop: fit, and droop and rejection read from the simulated response
    lassign [fit $freqs $vod $label] f0 q
    set gRef [wrdata::db [wrdata::cabs [wrdata::interp $freqs $vod $fRef $label]]]
    set gDroop [wrdata::db [wrdata::cabs [wrdata::interp $freqs $vod $fDroop $label]]]
    set gReject [wrdata::db [wrdata::cabs [wrdata::interp $freqs $vod $fReject $label]]]
    wrdata::note [format "%s: R_S %.0f ohm, omega_u 2pi*%.1f MHz, p2 %.1f MHz, crossover %.1f MHz, f0 %.2f MHz, Q %.3f" \
        $label $rs [expr {$wu/2.0/$pi/1e6}] [expr {$p2/1e6}] [expr {$fc/1e6}] [expr {$f0/1e6}] $q]
    dict create rs $rs wu $wu p2 $p2 fc $fc f0 $f0 q $q droop [expr {$gRef - $gDroop}] rej [expr {$gRef - $gReject}]
}

# R_F delta-C over (1 + R_F/R_S)/omega_u, the two terms of 1/(Q omega0)
proc tia_poles::damping_ratio {net rs wu} {
    set rf [dict get $net rf]
    expr {$rf*([dict get $net c1] - [dict get $net c2])*$wu/(1.0 + $rf/$rs)}
}

proc tia_poles::predict {net rs wu {bw 40}} {
    variable pi
    set rf [dict get $net rf]
    set cin [expr {[dict get $net c1] + [dict get $net c2] + [dict get $net c3]}]
    set dc [expr {[dict get $net c1] - [dict get $net c2]}]
    set w0 [expr {sqrt($wu/($rf*$cin))}]
    set damping [expr {$rf*$dc + (1.0 + $rf/$rs)/$wu}]
    set q [expr {1.0/($damping*$w0)}]
    set f0 [expr {$w0/2.0/$pi}]
    set droop [expr {[two_pole_db [expr {$bw*0.5e6}] $f0 $q] - [two_pole_db [expr {$bw*1e6}] $f0 $q]}]
    set rej [expr {[two_pole_db [expr {$bw*0.5e6}] $f0 $q] - [two_pole_db [expr {$bw*5e6}] $f0 $q]}]
    dict create f0 $f0 q $q droop $droop rej $rej
}

proc tia_poles::mean {paths key} {
    expr {([dict get [lindex $paths 0] $key] + [dict get [lindex $paths 1] $key])/2.0}
}

# Mixer R_S of each path, per side, from rs_mixer.txt (I then Q)
proc tia_poles::mixer_rs {dir} {
    set values [words $dir rs_mixer.txt 2]
    foreach value $values path {I Q} {
        if {![wrdata::is_number $value] || !($value > 0.0)} {
            wrdata::fail "rs_mixer.txt: $path mixer R_S '$value' is not a positive number"
        }
    }
    wrdata::note [format "mixer R_S: I %.1f ohm, Q %.1f ohm" {*}$values]
    return $values
}

proc tia_poles::measure {dir netPath res cap bw} {
    variable sheet
    variable area
    set net [network $netPath [corner_key $res $sheet res] [corner_key $cap $area cap] $bw]
    check_levels $dir
    lassign [mixer_rs $dir] rsI rsQ

    # The prediction and the crossover take the mixer's R_S, which the TIA sees in use. The fit is
    # of the test state, whose source is the test path, so its R_S is printed beside it.
    set rsMixer [expr {($rsI + $rsQ)/2.0}]
    set paths [list [path $dir i $net $rsMixer $bw] [path $dir q $net $rsMixer $bw]]
    set wu [mean $paths wu]
    set p2 [tcl::mathfunc::min {*}[lmap item $paths {dict get $item p2}]]
    set fc [tcl::mathfunc::max {*}[lmap item $paths {dict get $item fc}]]
    set model [predict $net $rsMixer $wu $bw]
    list rs_mixer_ohm $rsMixer \
        rs_test_ohm [mean $paths rs] \
        wu_mhz [expr {$wu/2.0/acos(-1.0)/1e6}] \
        p2_mhz [expr {$p2/1e6}] \
        crossover_mhz [expr {$fc/1e6}] \
        p2_over_crossover [expr {$p2/$fc}] \
        damping_ratio [damping_ratio $net $rsMixer $wu] \
        f0_pred_mhz [expr {[dict get $model f0]/1e6}] \
        q_pred [dict get $model q] \
        droop_pred_db [dict get $model droop] \
        rej_pred_db [dict get $model rej] \
        f0_fit_mhz [expr {[mean $paths f0]/1e6}] \
        q_fit [mean $paths q] \
        droop_fit_db [tcl::mathfunc::max [dict get [lindex $paths 0] droop] [dict get [lindex $paths 1] droop]] \
        rej_fit_db [tcl::mathfunc::min [dict get [lindex $paths 0] rej] [dict get [lindex $paths 1] rej]]
}

proc tia_poles::main {arguments} {
    variable usage
    variable root
    wrdata::main tia_poles $usage {
        # check the operating points alone, as the loop bench does
        if {[lindex $arguments 0] eq "-levels"} {
            lassign [wrdata::options [lrange $arguments 1 end] {}] options positional
            if {[llength $positional]} {
                wrdata::usage_error "unexpected argument [lindex $positional 0]"
            }
            check_levels [dict get $options -dir]
            list op_states_in_range 3
        } else {
            set res [expr {[info exists ::env(SIGNOFF_RES)] && $::env(SIGNOFF_RES) ne "" ? $::env(SIGNOFF_RES) : "typ"}]
            set cap [expr {[info exists ::env(SIGNOFF_CAP)] && $::env(SIGNOFF_CAP) ne "" ? $::env(SIGNOFF_CAP) : "typ"}]
            set bw [expr {[info exists ::env(SIGNOFF_BW)] && $::env(SIGNOFF_BW) ne "" ? $::env(SIGNOFF_BW) : 40}]
            lassign [wrdata::options $arguments [list \
                -net [list [file join $root spice tia_net.sp] text] \
                -res [list $res text] -cap [list $cap text] -bw [list $bw text]]] options positional
            if {[llength $positional]} {
                wrdata::usage_error "unexpected argument [lindex $positional 0]"
            }
            set bw [dict get $options -bw]
            if {[string is double -strict $bw] && $bw == round($bw)} {
                set bw [expr {int(round($bw))}]
            }
            measure [dict get $options -dir] [dict get $options -net] [dict get $options -res] \
                [dict get $options -cap] $bw
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    tia_poles::main $::argv
}
