# Model gain curves of the BW20 and BW80 modes, for the plot tests

namespace eval mode_curves {
    # gain in dB at 1 and 300 MHz per mode
    variable gains {
        20 {1e6 31.0 300e6 -12.0}
        80 {1e6 30.5 300e6 18.0}
    }
}

# Mode files at the mode corner, in the format make model-gain-modes writes
proc mode_curves::add {settings} {
    variable gains
    set model [dict get $settings model]
    file mkdir $model
    dict for {edge table} $gains {
        set lines [list "# offset_hz gain_db: model conversion gain, BW$edge mode"]
        foreach {offset gain} $table {
            lappend lines [format "%.6e %.4f" $offset $gain]
        }
        support::write_text [file join $model gain_tt_bw$edge.dat] "[join $lines \n]\n"
    }
    return [dict merge $settings [dict create mode_corner tt mode_edges {20 80}]]
}

# Every run and model file the plots read, the mode curves among them
proc mode_curves::build {} {
    add [plot_runs::build]
}
