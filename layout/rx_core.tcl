# rx_core layout

# Draw both leaf cells from their own scripts, each from Magic's start-up grid and units,
# because a different snap grid rounds the drawn geometry differently.
set here [file dirname [file normalize [info script]]]
set ::core_build 1
foreach script {lnta.tcl mixer_lo.tcl} {
    snap lambda
    units microns
    source [file join $here $script]
}

# floorplan (um): rx_lnta centred on x = 0, the mixer paths beside it with the Q path mirrored
set lntaHalf 74.5
set mixWidth [dict get $mixer_lo::frame width]
set mixAxis [dict get $mixer_lo::frame axis]
set gap 5.0
set yDrive 10.5
set yMix [expr {$yDrive - $mixAxis}]
set xMixI [expr {-$lntaHalf - $gap - $mixWidth}]
set xMixQ [expr {$lntaHalf + $gap + $mixWidth}]
set yVgbBus [expr {$yMix - 2.3}]

# start rx_core from an empty cell, because load reads back an older rx_core.mag
load rx_core
box -1000um -1000um 1000um 1000um
select area
delete
units microns
snap internal

proc core_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# label a port on metal already drawn in a leaf cell, by drawing it again in the top cell
proc core_pin {name layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# place the three cells
getcell rx_lnta child 0 0 parent 0um 0um
identify xlnta
getcell rx_mixlo child 0 0 parent ${xMixI}um ${yMix}um
identify xmixi
getcell rx_mixlo h child 0 0 parent ${xMixQ}um ${yMix}um
identify xmixq
puts "rx_core: cells placed"

# join each transconductor output to its coupling capacitor on Metal3, both the same length
set xD [dict get $mixer_lo::frame d]
core_rect metal3 [expr {$xMixI + $xD}] [expr {$yDrive - 0.3}] -73.5 [expr {$yDrive + 0.3}]
core_rect metal3 73.5 [expr {$yDrive - 0.3}] [expr {$xMixQ - $xD}] [expr {$yDrive + 0.3}]
box -76.0um [expr {$yDrive - 0.3}]um -75.0um [expr {$yDrive + 0.3}]um
label DI c metal3
box 75.0um [expr {$yDrive - 0.3}]um 76.0um [expr {$yDrive + 0.3}]um
label DQ c metal3

# join the supply straps across both gaps on Metal4
foreach side {-1 1} {
    set xa [expr {$side * $lntaHalf}]
    set xb [expr {$side * ($lntaHalf + $gap)}]
    core_rect metal4 $xa $yMix $xb 5.0
    core_rect metal4 $xa [expr {$yMix + 51.0}] $xb 77.0
}

# VGB bus under the core on Metal2, fed from both mixer cells
set xVgb [dict get $mixer_lo::frame vgb]
foreach x [list [expr {$xMixI + $xVgb}] [expr {$xMixQ - $xVgb}]] {
    core_rect metal3 [expr {$x - 0.15}] [expr {$yVgbBus - 0.3}] [expr {$x + 0.15}] $yMix
    core_rect via2 [expr {$x - 0.1}] [expr {$yVgbBus - 0.1}] [expr {$x + 0.1}] [expr {$yVgbBus + 0.1}]
}
core_rect metal2 [expr {$xMixI + 0.9}] [expr {$yVgbBus - 0.3}] [expr {$xMixQ - 0.9}] [expr {$yVgbBus + 0.3}]
core_pin VGB metal2 -1.0 [expr {$yVgbBus - 0.3}] 1.0 [expr {$yVgbBus + 0.3}]
puts "rx_core: wires drawn"

# label the ports of the LNTA cell
core_pin RF metal3 -0.5 242.7 0.5 244.0
core_pin FBB metal3 25.6 242.6 26.6 244.0
core_pin FBA metal3 41.0 242.6 42.0 244.0
core_pin IB_FB metal3 -74.0 0.0 -73.0 1.5
core_pin IB_GM metal3 15.85 0.0 16.85 3.0
core_pin VSS metal4 -74.5 0.0 74.5 5.0
core_pin VDD metal4 -74.5 72.0 74.5 77.0

# label the ports of both mixer cells, the Q names on the mirrored copy
foreach key {lo bbp bbn rf} {
    set at($key) [dict get $mixer_lo::frame $key]
}
foreach {cell x0 sign lop lon bbp bbn rf} [list \
        I $xMixI 1 LOI_P LOI_N MXI_P MXI_N RFI \
        Q $xMixQ -1 LOQ_P LOQ_N MXQ_P MXQ_N RFQ] {
    core_pin $lop metal3 $x0 [expr {$yMix + 29.07}] [expr {$x0 + $sign * $at(lo)}] [expr {$yMix + 29.37}]
    core_pin $lon metal3 $x0 [expr {$yMix + 15.63}] [expr {$x0 + $sign * $at(lo)}] [expr {$yMix + 15.93}]
    core_pin $bbp metal3 [expr {$x0 + $sign * ($at(bbp) - 0.15)}] $yMix [expr {$x0 + $sign * ($at(bbp) + 0.15)}] [expr {$yMix + 6.1}]
    core_pin $bbn metal3 [expr {$x0 + $sign * ($at(bbn) - 0.15)}] $yMix [expr {$x0 + $sign * ($at(bbn) + 0.15)}] [expr {$yMix + 6.1}]
    core_pin $rf metal3 [expr {$x0 + $sign * ($at(rf) - 0.15)}] [expr {$yMix + 50.06}] [expr {$x0 + $sign * ($at(rf) + 0.15)}] [expr {$yMix + 56.0}]
}
puts "rx_core: ports labelled"

select clear
writeall force
gds write rx_core
puts "rx_core: written to rx_core.gds"
