# Bench run folders with known answers, for the plot tests

namespace eval plot_runs {
    variable dir [file dirname [file normalize [info script]]]

    # Gain I in dB at 20, 40 and 200 MHz per corner; Q sits 1 dB higher
    variable gains {
        tt      {20e6 30.0 40e6 29.0 200e6 10.0}
        ss_cold {20e6 29.0 40e6 27.5 200e6 8.0}
        ss_hot  {20e6 27.0 40e6 25.0 200e6 6.0}
        ff_cold {20e6 33.0 40e6 32.8 200e6 14.0}
    }

    # Parallel RLC input per corner: R in ohm, L in nH, C in pF
    variable inputs {
        tt      {38.0 0.7 1.005}
        ss_cold {45.0 0.7 1.005}
        ss_hot  {60.0 0.72 1.0}
        ff_cold {30.0 0.68 1.02}
    }

    # TIA loop T = fu/(jf) / (1 + jf/(k fu)) per corner: {fu k}
    variable loops {
        tt     {100e6 2.0}
        ss_hot {40e6 1.0}
    }
}

# Folder a bench run leaves its deck's files in, with signoff's netlist copy
proc plot_runs::run {runs bench corner {netlist extracted}} {
    set top [file join $runs ${bench}_$corner]
    set dir [file join $top spec $bench $corner]
    file mkdir $dir [file join $top netlists]
    switch -- $netlist {
        extracted {
            support::write_text [file join $top netlists rx_core.spice] \
                "* rx_core, extracted by Magic\n.subckt rx_core RF VDD VSS\n.ends\n"
        }
        schematic {
            support::write_text [file join $top netlists rx_core.schematic.spice] \
                "* rx_core\n.subckt rx_core RF VDD VSS\n.ends\n"
        }
    }
    return $dir
}

# tones.dat with the RF pin at LO+offset and both outputs at each offset
proc plot_runs::tones {dir table} {
    set lo 6e9
    set times [support::range 0.0 25e-12 2000]
    set rfTones [list [list $lo 0.2 0]]
    set iTones [list]
    set qTones [list]
    set amplitude 2e-3
    foreach {offset gain} $table {
        lappend rfTones [list [expr {$lo + $offset}] $amplitude 15]
        lappend iTones [list $offset [expr {$amplitude*[support::from_db $gain]}] 40]
        lappend qTones [list $offset [expr {$amplitude*[support::from_db [expr {$gain + 1.0}]]}] 130]
        set amplitude [expr {$amplitude*0.7}]
    }
    set rf [support::cosines $times $rfTones]
    set bbi [support::cosines $times $iTones]
    set bbq [support::cosines $times $qTones]
    support::write [file join $dir tones.dat] [list time $times rf $rf \
        bbi_p [lmap d $bbi {expr {0.55 + 0.5*$d}}] bbi_n [lmap d $bbi {expr {0.55 - 0.5*$d}}] \
        bbq_p [lmap d $bbq {expr {0.55 + 0.5*$d}}] bbq_n [lmap d $bbq {expr {0.55 - 0.5*$d}}]]
}

proc plot_runs::impedance {input frequency} {
    lassign $input r l c
    set w [expr {2.0*acos(-1.0)*$frequency}]
    wrdata::cdiv {1.0 0.0} [list [expr {1.0/$r}] [expr {$w*$c*1e-12 - 1.0/($w*$l*1e-9)}]]
}

proc plot_runs::reflection_db {input frequency} {
    set z [impedance $input $frequency]
    set gamma [wrdata::cdiv [wrdata::csub $z {50.0 0.0}] [wrdata::cadd $z {50.0 0.0}]]
    expr {20.0*log10([wrdata::cabs $gamma])}
}

# s11.dat from 4 to 8 GHz in 50 MHz steps, source 1 V behind 50 ohm
proc plot_runs::s11 {dir input} {
    set freqs [support::range 4e9 50e6 81]
    set pin [lmap f $freqs {
        set z [impedance $input $f]
        wrdata::cdiv $z [wrdata::cadd $z {50.0 0.0}]
    }]
    support::write [file join $dir s11.dat] [list frequency $freqs vs [lmap f $freqs {list 1.0 0.0}] vpin $pin]
}

proc plot_runs::loop_gain {loop frequency} {
    lassign $loop fu k
    set integrator [wrdata::cdiv [list $fu 0.0] [list 0.0 $frequency]]
    wrdata::cdiv $integrator [list 1.0 [expr {$frequency/($k*$fu)}]]
}

# Unity crossing and margin of the loop in closed form: {frequency margin}
proc plot_runs::loop_answer {loop} {
    lassign $loop fu k
    set x [expr {sqrt((-$k*$k + sqrt(pow($k, 4) + 4.0*$k*$k))/2.0)}]
    list [expr {$x*$fu}] [expr {90.0 - atan($x/$k)*180.0/acos(-1.0)}]
}

# Tian probe file whose injections give T: Tv = Ti = 2T + 1
proc plot_runs::loop {path loop} {
    set freqs [lmap k [support::range 0 1 216] {expr {1e6*pow(10.0, $k/50.0)}}]
    set vy [lmap f $freqs {
        wrdata::cscale [wrdata::cadd [wrdata::cscale [loop_gain $loop $f] 2.0] {1.0 0.0}] -1.0
    }]
    set one [lmap f $freqs {list 1.0 0.0}]
    support::write $path [list frequency $freqs vx $one vy $vy ix $one iy $vy]
}

# Model file in the format make model-gain writes
proc plot_runs::model {dir corner table} {
    file mkdir $dir
    set lines [list "# offset_hz gain_db"]
    foreach {offset gain} $table {
        lappend lines [format "%.6e %.4f" $offset $gain]
    }
    support::write_text [file join $dir gain_$corner.dat] "[join $lines \n]\n"
}

# Every run and model file the plots read, under one scratch folder
proc plot_runs::build {} {
    variable gains
    variable inputs
    variable loops
    set top [support::scratch]
    set runs [file join $top runs]
    set model [file join $top model]
    dict for {corner table} $gains {
        tones [run $runs rx_tran $corner] $table
        model $model $corner [list 1e6 [expr {[dict get $table 20e6] + 0.5}] 300e6 [expr {[dict get $table 200e6] - 6.0}]]
    }
    dict for {corner input} $inputs {
        s11 [run $runs rx_s11 $corner] $input
    }
    dict for {corner loop} $loops {
        set dir [run $runs tia_loop $corner]
        loop [file join $dir dm_i_mixer.dat] $loop
    }
    return [dict create runs $runs model $model data [file join $top data] doc [file join $top doc] \
        limits [file join [set [namespace current]::dir] plot_limits.toml] \
        corners {tt ss_cold ss_hot ff_cold} loop_corners {tt ss_hot}]
}
