# Merge extracted fingers into schematic devices

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval merge {
    variable usage "tclsh scripts/merge_fingers.tcl -extracted NETLIST -out NETLIST ?-cell NAME? SCHEMATIC ..."
    variable mosModel {^sg13_\w*[np]mos$}
}

# Read a SPICE file as logical lines {number text raw}, with + lines joined
proc merge::read_lines {path} {
    if {![file exists $path]} {
        wrdata::fail "missing file $path"
    }
    if {[catch {open $path r} channel]} {
        wrdata::fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines [list]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string match +* [string trimleft $line]] && [llength $lines] > 0} {
            lassign [lindex $lines end] first joined raw
            lset lines end [list $first "$joined [string range [string trimleft $line] 1 end]" "$raw\n$line"]
            continue
        }
        lappend lines [list $number $line $line]
    }
    return $lines
}

# Convert a SPICE number with an SI suffix
proc merge::number {text where} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]} {
        wrdata::fail "$where: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa*[dict get $scale [string tolower $suffix]]}
}

# Split an instance line into name, nets, model and parameters
proc merge::instance {text where} {
    set tokens [regexp -all -inline {\S+} $text]
    set params [dict create]
    set positional [list]
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $token -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] > 0 || [string match *=* $token]} {
            wrdata::fail "$where: cannot parse '$token'"
        } else {
            lappend positional [string tolower $token]
        }
    }
    if {[llength $positional] < 2} {
        wrdata::fail "$where: cannot parse instance line '$text'"
    }
    return [list [lindex $tokens 0] [lrange $positional 0 end-1] [lindex $positional end] $params]
}

proc merge::is_mos {model nets} {
    variable mosModel
    expr {[regexp $mosModel $model] && [llength $nets] == 4}
}

# Key a group by model, gate, bulk, the channel nets in either order, and l
proc merge::key {model nets length} {
    lassign $nets drain gate source bulk
    list $model $gate $bulk [lsort [list $drain $source]] [format %.5g [expr {$length*1e6}]]
}

proc merge::describe {key} {
    lassign $key model gate bulk pair length
    return "$model gate $gate bulk $bulk channel [join $pair /] l=${length}u"
}

# Read the schematic files into subcircuits {ports lines}
proc merge::subcircuits {paths} {
    set cells [dict create]
    foreach path $paths {
        set cell ""
        foreach entry [read_lines $path] {
            lassign $entry number text
            set where "[file tail $path]:$number"
            set text [string trim [lindex [split $text ";"] 0]]
            set lower [string tolower $text]
            if {$text eq "" || [string match {\**} $text]} {
                continue
            }
            if {[string match .subckt* $lower]} {
                set tokens [regexp -all -inline {\S+} $lower]
                if {[llength $tokens] < 2} {
                    wrdata::fail "$where: .subckt without a name"
                }
                set cell [lindex $tokens 1]
                dict set cells $cell [list [lrange $tokens 2 end] {}]
            } elseif {[string match .ends* $lower]} {
                set cell ""
            } elseif {[string match x* $lower] && $cell ne ""} {
                set body [lindex [dict get $cells $cell] 1]
                lappend body [list $where [instance $text $where]]
                dict set cells $cell [list [lindex [dict get $cells $cell] 0] $body]
            } else {
                wrdata::fail "$where: cannot parse '$text'"
            }
        }
    }
    return $cells
}

# Flatten a cell into its MOS instances, named and wired as Magic names them (x1/n is x1_n)
proc merge::flatten {cells cell prefix netMap devicesName modelsName} {
    upvar 1 $devicesName devices $modelsName models
    lassign [dict get $cells $cell] ports body
    foreach item $body {
        lassign $item where parsed
        lassign $parsed name nets model params
        set name [string tolower $name]
        set mapped [lmap net $nets {
            if {[dict exists $netMap $net]} {
                dict get $netMap $net
            } elseif {$prefix eq ""} {
                set net
            } else {
                string cat $prefix _ $net
            }
        }]
        set path [expr {$prefix eq "" ? $name : "${prefix}_$name"}]
        if {[dict exists $cells $model]} {
            set childPorts [lindex [dict get $cells $model] 0]
            if {[llength $childPorts] != [llength $mapped]} {
                wrdata::fail "$where: $name has [llength $mapped] nets, $model has [llength $childPorts] ports"
            }
            set childMap [dict create]
            foreach port $childPorts net $mapped {
                dict set childMap $port $net
            }
            flatten $cells $model $path $childMap devices models
        } else {
            dict set models $model 1
        }
        if {![dict exists $cells $model] && [is_mos $model $mapped]} {
            foreach param {w l} {
                if {![dict exists $params $param]} {
                    wrdata::fail "$where: $name has no $param"
                }
            }
            set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            if {![string is integer -strict $ng] || $ng < 1 || ![string is integer -strict $copies] || $copies < 1} {
                wrdata::fail "$where: $name needs whole ng and m"
            }
            set length [number [dict get $params l] $where]
            dict lappend devices [key $model $mapped $length] [dict create name $path \
                drain [lindex $mapped 0] width [expr {$copies*[number [dict get $params w] $where]}] \
                fingers [expr {$ng*$copies}]]
        }
    }
}

# Parse the extracted netlist, keeping every line and grouping the MOS fingers
proc merge::extracted {path models} {
    set lines [list]
    set groups [dict create]
    set dummies 0
    set label [file tail $path]
    foreach entry [read_lines $path] {
        lassign $entry number text raw
        set where "$label:$number"
        set trimmed [string trim $text]
        set lower [string tolower $trimmed]
        set item [dict create raw $raw]
        if {$trimmed eq "" || [string match {\**} $trimmed]
                || [regexp {^\.(subckt|ends|end)\M} $lower]} {
            lappend lines $item
            continue
        }
        if {[regexp -nocase {^[crl]} $trimmed]} {
            set tokens [regexp -all -inline {\S+} $trimmed]
            if {[llength $tokens] != 4} {
                wrdata::fail "$where: cannot parse '$trimmed'"
            }
            number [lindex $tokens 3] $where
            lappend lines $item
            continue
        }
        if {![regexp -nocase {^x} $trimmed]} {
            wrdata::fail "$where: cannot parse '$trimmed'"
        }
        lassign [instance $trimmed $where] name nets model params
        if {![dict exists $models $model]} {
            wrdata::fail "$where: cannot parse '$trimmed', the schematic has no device $model"
        }
        dict for {param value} $params {
            if {$param in {w l ad as pd ps}} {
                number $value $where
            }
        }
        if {![is_mos $model $nets]} {
            lappend lines $item
            continue
        }

        # Keep shorted dummies as drawn, since LVS drops them too
        if {[llength [lsort -unique $nets]] == 1} {
            incr dummies
            lappend lines $item
            continue
        }
        foreach param {w l ad as pd ps} {
            if {![dict exists $params $param]} {
                wrdata::fail "$where: $name has no $param"
            }
        }
        set key [key $model $nets [number [dict get $params l] $where]]
        if {![dict exists $groups $key]} {
            dict set item group $key
            lappend lines $item
        }
        dict lappend groups $key [dict create name $name nets $nets model $model params $params \
            written [lrange [regexp -all -inline {\S+} $trimmed] 1 5] raw $raw where $where]
    }
    return [list $lines $groups $dummies]
}

proc merge::format_value {value scale suffix} {
    return "[format %.6g [expr {$value/$scale}]]$suffix"
}

# Write one device for a run of fingers, oriented as the schematic instance
proc merge::combine {fingers instance} {
    set first [lindex $fingers 0]
    set drain [dict get $instance drain]
    lassign [dict get $first written] drainName gate sourceName bulk
    if {[lindex [dict get $first nets] 0] ne $drain} {
        lassign [list $sourceName $drainName] drainName sourceName
    }
    set sums {w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach finger $fingers {
        set params [dict get $finger params]
        set where [dict get $finger where]
        set swapped [expr {[lindex [dict get $finger nets] 0] ne $drain}]
        dict set sums w [expr {[dict get $sums w] + [number [dict get $params w] $where]}]
        foreach {own other} {ad as as ad pd ps ps pd} {
            set target [expr {$swapped ? $other : $own}]
            dict set sums $target [expr {[dict get $sums $target] + [number [dict get $params $own] $where]}]
        }
    }
    set words [list X[dict get $instance name] $drainName $gate $sourceName $bulk [lindex [dict get $first written] 4]]
    foreach {param scale suffix} {ad 1e-12 p pd 1e-6 u as 1e-12 p ps 1e-6 u w 1e-6 u} {
        lappend words "$param=[format_value [dict get $sums $param] $scale $suffix]"
    }
    lappend words "l=[dict get $first params l]" "ng=[llength $fingers]"
    dict for {param value} [dict get $first params] {
        if {$param ni {w l ad as pd ps ng m}} {
            lappend words "$param=$value"
        }
    }
    return [join $words " "]
}

# Check a finger group against its schematic instances and write its lines
proc merge::group_lines {key fingers schematic} {
    set label [describe $key]
    set instances [dict get $schematic $key]
    set expected 0
    set width 0.0
    foreach instance $instances {
        incr expected [dict get $instance fingers]
        set width [expr {$width + [dict get $instance width]}]
    }
    set drawn 0.0
    foreach finger $fingers {
        set drawn [expr {$drawn + [number [dict get $finger params w] [dict get $finger where]]}]
    }
    set names [join [lmap instance $instances {dict get $instance name}] ", "]
    if {[llength $fingers] != $expected} {
        wrdata::fail "$label: [llength $fingers] fingers drawn, the schematic ($names) has $expected"
    }
    if {abs($drawn - $width) > 0.01*$width} {
        wrdata::fail [format "%s: %.4g um drawn, the schematic (%s) has %.4g um" $label [expr {$drawn*1e6}] $names [expr {$width*1e6}]]
    }

    # Give each schematic instance its share of fingers in file order
    set result [list]
    set start 0
    foreach instance $instances {
        set count [dict get $instance fingers]
        set share [lrange $fingers $start [expr {$start + $count - 1}]]
        incr start $count
        if {$count == 1} {
            lappend result [dict get [lindex $share 0] raw]
        } else {
            lappend result [combine $share $instance]
        }
    }
    return $result
}

proc merge::run {extractedPath outPath cell schematicPaths} {
    if {[llength $schematicPaths] == 0} {
        wrdata::usage_error "no schematic file"
    }

    # Read the schematic and the extraction
    set cells [subcircuits $schematicPaths]
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        wrdata::fail "no .subckt $cell in [join $schematicPaths {, }]"
    }
    set schematic [dict create]
    set models [dict create]
    set ports [lindex [dict get $cells $cell] 0]
    set topMap [dict create]
    foreach port $ports {
        dict set topMap $port $port
    }
    flatten $cells $cell "" $topMap schematic models
    lassign [extracted $extractedPath $models] lines groups dummies

    # Match the drawn groups and the schematic's both ways
    dict for {key fingers} $groups {
        if {![dict exists $schematic $key]} {
            set first [lindex $fingers 0]
            wrdata::fail "[dict get $first where]: [dict get $first name] ([describe $key]) has no counterpart in the schematic"
        }
    }
    dict for {key instances} $schematic {
        if {![dict exists $groups $key]} {
            wrdata::fail "[describe $key]: [join [lmap instance $instances {dict get $instance name}] {, }] not found in [file tail $extractedPath]"
        }
    }

    # Build the whole text before writing anything
    set output [list]
    set devices 0
    set fingers 0
    foreach item $lines {
        if {[dict exists $item group]} {
            set key [dict get $item group]
            set merged [group_lines $key [dict get $groups $key] $schematic]
            incr fingers [llength [dict get $groups $key]]
            incr devices [llength $merged]
            lappend output {*}$merged
        } else {
            lappend output [dict get $item raw]
        }
    }
    set output [linsert $output 1 "* parallel fingers merged into the schematic's devices by scripts/merge_fingers.tcl"]

    # Write through a temporary file, so a failure leaves no netlist
    set temporary $outPath.part
    file mkdir [file dirname $outPath]
    set channel [open $temporary w]
    puts $channel [join $output \n]
    close $channel
    file rename -force $temporary $outPath
    wrdata::note "merge_fingers: $fingers fingers into $devices devices, shorted dummies kept as drawn: $dummies, wrote $outPath"
    return [list fingers $fingers devices $devices dummies $dummies]
}

proc merge::main {arguments} {
    variable usage
    set outPath ""
    wrdata::main merge_fingers $usage {
        lassign [wrdata::options $arguments {-extracted {{} text} -out {{} text} -cell {rx_core text}}] \
            options positional
        set outPath [dict get $options -out]
        if {[dict get $options -extracted] eq "" || $outPath eq ""} {
            wrdata::usage_error "-extracted and -out are needed"
        }
        file delete $outPath $outPath.part
        run [dict get $options -extracted] $outPath [dict get $options -cell] $positional
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    merge::main $::argv
}
