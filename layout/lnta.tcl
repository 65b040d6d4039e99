# rx_lnta layout

# set sizes and positions (um)
set halfWidth 74.5
set cellTop   244.0
set vssStrap  {0 5}
set vddStrap  {72 77}
set pitch     1.1

# set row and inverter heights
set yRowB 38.7
set yRowA [expr {$yRowB + 5.0}]
set yRowN [expr {$yRowA + 7.94}]
set yInvN [expr {$yRowN + 6.595}]
set yInvP [expr {$yInvN + 9.04}]
set yV1   [expr {($yInvN + $yInvP) / 2.0}]
set yGate(GN) [expr {$yRowN - 0.095}]
set yGate(GP) [expr {($yRowA + $yRowB) / 2.0 - 0.095}]

# set side columns
set xOut   15.0
set xVdd   {18.5 21.5}
set xVss   {22.5 25.5}
set xResN  27.5
set xResP  31.0
set yRes   38.2
set resHead 30.28
set fbHead  8.28
set xHub   37.0
set xCapIn 38.5
set yDI    {10.0 11.0}
set yIbgm  {2.0 3.0}

# set capacitor arrays and bias parts
set yCapP   117.75
set yCapIn  201.45
set xFb     41.5
set yFb     87.95
set xBias   -41.5
set yBias   109.45
set xLineFb -73.5

# Clear the cell first, because load reads back an older rx_lnta.mag from the folder.
load rx_lnta
box -1000um -1000um 1000um 1000um
select area
delete
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stack vias from metal level lo up to level hi
proc stack {x y lo hi} {
    set pad {1 0.3 2 0.4 3 0.4 4 0.4 5 0.8 6 1.64}
    for {set level $lo} {$level < $hi} {incr level} {
        square metal$level $x $y [dict get $pad $level]
        square metal[expr {$level + 1}] $x $y [dict get $pad [expr {$level + 1}]]
        square via$level $x $y [expr {$level == 5 ? 0.62 : 0.2}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generate a device cell and return its name
proc device {type params} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type scratch {*}[dict merge [sg13g2::${type}_defaults] $params]
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

# place a cell by its origin
proc place {def name x y {orient ""}} {
    getcell $def {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc tapbar {kind x1 y1 x2 y2} {
    rect [dict get {p psd n nsd} $kind] $x1 $y1 $x2 $y2
    rect [dict get {p psc n nsc} $kind] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# draw a 0.6 um tap ring inside the given outline
proc tapring {kind x1 y1 x2 y2} {
    tapbar $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tapbar $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
    tapbar $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    tapbar $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# Magic writes rppd without EXTBlock, so the LVS deck would not see a resistor. A mask
# hint over the body and heads, short of the guard ring contacts (Rppd.c), puts it back.
proc extblock {def w l} {
    set x [expr {$w / 2.0 + 0.18}]
    set y [expr {$l / 2.0 + 0.61}]
    load $def
    units microns
    property MASKHINTS_EXTBLOCK "-$x -$y $x $y"
    load rx_lnta
    units microns
}

# join a drain or source finger to the M3 bus crossing it, with M2 only at the crossing
proc striptap {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    square via1 $x $y 0.2
    square via2 $x $y 0.2
}

# take a diode's source finger up to M4 without widening its M2
proc sourcevia {x y} {
    square via2 $x $y 0.2
    square metal3 $x $y 0.4
    square via3 $x $y 0.2
}

# The I units stand upright with their gate contact on top and the Q units are flipped,
# so each half's gates meet on a bus of their own. A flipped unit sits 0.19 um lower,
# which lines its channel up with the upright ones. Each row ends in a dummy.
proc unitrow {def name y pattern} {
    global pitch
    for {set k 0} {$k < 18} {incr k} {
        set x [expr {($k - 8.5) * $pitch}]
        if {[string index "D${pattern}U" $k] in {I U}} {
            place $def $name$k $x $y
        } else {
            place $def $name$k $x [expr {$y - 0.19}] v
        }
    }
}

# wire a row: M3 buses for both outputs and the supply, M2 buses for both gates
proc rowwires {y pattern supplyEnd} {
    global pitch xOut
    set xEnd  [expr {8.5 * $pitch + 0.4}]
    set xGate [expr {7.5 * $pitch + 0.1}]
    set yOutI [expr {$y + 1.0}]
    set yOutQ [expr {$y - 1.19}]
    set ySup  [expr {$y - 0.095}]
    rect metal3 [expr {-$xOut - 0.4}] [expr {$yOutI - 0.25}] $xEnd [expr {$yOutI + 0.25}]
    rect metal3 -$xEnd [expr {$yOutQ - 0.25}] [expr {$xOut + 0.4}] [expr {$yOutQ + 0.25}]
    rect metal3 -$supplyEnd [expr {$ySup - 0.25}] $supplyEnd [expr {$ySup + 0.25}]
    rect metal2 -12.4 [expr {$y + 1.73}] $xGate [expr {$y + 2.02}]
    rect metal2 -$xGate [expr {$y - 2.21}] 12.4 [expr {$y - 1.92}]
    for {set k 0} {$k < 18} {incr k} {
        set x [expr {($k - 8.5) * $pitch}]
        striptap [expr {$x + 0.255}] $ySup
        switch [string index "D${pattern}D" $k] {
            I {striptap [expr {$x - 0.255}] $yOutI}
            Q {striptap [expr {$x - 0.255}] $yOutQ}
            D {striptap [expr {$x - 0.255}] $ySup}
        }
    }
    set x0 [expr {-8.5 * $pitch}]
    rect metal2 [expr {$x0 - 0.355}] [expr {$y - 2.21}] [expr {$x0 + 0.355}] [expr {$ySup + 0.36}]
    rect metal2 [expr {-$x0 - 0.355}] [expr {$ySup - 0.36}] [expr {-$x0 + 0.355}] [expr {$y + 2.02}]
}

# The inverter fingers reach their M3 bus through M2 on one half of each finger only,
# so that drain and source M2 never run side by side and add to the load on V1.
proc fingertaps {x0 nf y drainSide} {
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + 0.51 * $i}]
        set side [expr {$i % 2 == 0 ? $drainSide : -$drainSide}]
        set y1 [expr {$y + $side * 0.45}]
        set y2 [expr {$y + $side * 2.1}]
        rect metal2 [expr {$x - 0.1}] [expr {$y1 - $side * 0.05}] [expr {$x + 0.1}] [expr {$y2 + $side * 0.05}]
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# generate the devices
set nUnit  [device sg13_lv_nmos {w 3.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0}]
set pUnit  [device sg13_lv_pmos {w 3.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0}]
set nInv   [device sg13_lv_nmos {w 5 l 0.13 nf 30 conn_gates 1 viasrc 0 viadrn 0}]
set pInv   [device sg13_lv_pmos {w 5 l 0.13 nf 60 conn_gates 1 viasrc 0 viadrn 0}]
set pDiode [device sg13_lv_pmos {w 2.1 l 0.13 nf 1}]
set capIn  [device cap_cmim {w 24.3 l 24.3 nx 3 ny 3}]
set capGn  [device cap_cmim {w 20 l 20}]
set capGp  [device cap_cmim {w 28 l 28}]
set capRef [device cap_cmim {w 26 l 26}]
set resBias [device rppd {w 0.5 l 60 bar 0}]
set resFb   [device rppd {w 2 l 16 bar 0}]
extblock $resBias 0.5 60
extblock $resFb 2 16
puts "rx_lnta: devices generated"

# draw the supply straps and spines
pin VSS metal4 -$halfWidth [lindex $vssStrap 0] $halfWidth [lindex $vssStrap 1]
pin VDD metal4 -$halfWidth [lindex $vddStrap 0] $halfWidth [lindex $vddStrap 1]
foreach side {-1 1} {
    rect metal4 [expr {$side * [lindex $xVdd 0]}] 5.5 [expr {$side * [lindex $xVdd 1]}] [lindex $vddStrap 0]
    rect metal4 [expr {$side * [lindex $xVss 0]}] 0 [expr {$side * [lindex $xVss 1]}] [expr {$yInvN - 0.2}]
}

# place the transconductor rows
set patternI "IQQIIQQIIQQIIQQI"
set patternQ "QIIQQIIQQIIQQIIQ"
unitrow $nUnit gmn $yRowN $patternI
unitrow $pUnit gmpa $yRowA $patternI
unitrow $pUnit gmpb $yRowB $patternQ
rowwires $yRowN $patternI [lindex $xVss 1]
rowwires $yRowA $patternI [lindex $xVdd 1]
rowwires $yRowB $patternQ [lindex $xVdd 1]

# draw the row taps and well
rect nwell -11.3 [expr {$yRowB - 3.715}] 11.3 [expr {$yRowA + 3.525}]
tapring n -11 [expr {$yRowB - 3.415}] 11 [expr {$yRowA + 3.225}]
tapring p -11 [expr {$yRowN - 3.415}] 11 [expr {$yInvN + 3.97}]
tapbar p -11 [expr {$yRowN + 2.625}] 11 [expr {$yRowN + 3.225}]
foreach side {-1 1} {
    foreach y [list $yRowN $yRowA $yRowB] {
        stack [expr {$side * 10.7}] [expr {$y - 0.095}] 1 3
    }
    stack [expr {$side * 10.7}] [expr {$yInvN - 1.275}] 1 3
}

# tap the row supply buses onto the spines
foreach side {-1 1} {
    set xg [expr {$side * ([lindex $xVss 0] + [lindex $xVss 1]) / 2.0}]
    set xv [expr {$side * ([lindex $xVdd 0] + [lindex $xVdd 1]) / 2.0}]
    foreach x [list $xg $xv $xv] y [list $yRowN $yRowA $yRowB] {
        rect via3 [expr {$x - 1.2}] [expr {$y - 0.295}] [expr {$x + 1.2}] [expr {$y + 0.105}]
    }
}

# join the output buses on the DI and DQ spines
foreach side {-1 1} {
    set x [expr {$side * $xOut}]
    rect metal4 [expr {$x - 0.4}] [lindex $yDI 0] [expr {$x + 0.4}] [expr {$yRowN + 1.25}]
    foreach y [list $yRowN $yRowA $yRowB] {
        square via3 $x [expr {$side < 0 ? $y + 1.0 : $y - 1.19}] 0.2
    }
    square via3 $x [expr {([lindex $yDI 0] + [lindex $yDI 1]) / 2.0}] 0.2
}

# join the gate buses and run them out to the caps
# Via4 must stay 0.81 um off a MIM (MIM.i), so bottom plates are reached through a
# Metal5 tab with the via outside the plate.
rect metal2 -12.4 [expr {$yRowB + 1.73}] -12.0 [expr {$yRowA + 2.02}]
rect metal2 12.0 [expr {$yRowB - 2.21}] 12.4 [expr {$yRowA - 1.92}]
rect metal2 -11.9 [expr {$yGate(GN) - 0.15}] -11.5 [expr {$yRowN + 2.02}]
rect metal2 11.5 [expr {$yRowN - 2.21}] 11.9 [expr {$yGate(GN) + 0.15}]
foreach side {-1 1} {
    foreach node {GN GP} xStart {11.5 12.0} {
        set y $yGate($node)
        rect metal2 [expr {$side * $xStart}] [expr {$y - 0.15}] [expr {$side * ($xHub + 0.3)}] [expr {$y + 0.15}]
        stack [expr {$side * $xHub}] $y 2 5
        rect metal5 [expr {$side * ($xHub - 0.4)}] [expr {$y - 0.5}] [expr {$side * ($xCapIn + 0.5)}] [expr {$y + 0.5}]
    }
}
puts "rx_lnta: transconductor rows drawn"

# place the inverter
place $nInv xfb_xmn 0 $yInvN
place $pInv xfb_xmp 0 $yInvP
foreach y [list [expr {$yInvN - 2.72}] [expr {$yInvN + 2.72}]] {
    rect metal2 -7.75 [expr {$y - 0.145}] 7.75 [expr {$y + 0.145}]
}
foreach y [list [expr {$yInvP - 2.72}] [expr {$yInvP + 2.72}]] {
    rect metal2 -15.4 [expr {$y - 0.145}] 15.4 [expr {$y + 0.145}]
}

# draw the inverter buses, V1 between the two devices
rect metal3 -7.75 [expr {$yInvN + 0.25}] 7.75 [expr {$yInvN + 2.3}]
rect metal3 -[lindex $xVss 1] [expr {$yInvN - 2.3}] [lindex $xVss 1] [expr {$yInvN - 0.25}]
rect metal3 -15.4 [expr {$yInvP - 2.3}] 15.4 [expr {$yInvP - 0.25}]
rect metal3 -[lindex $xVdd 1] [expr {$yInvP + 0.25}] [lindex $xVdd 1] [expr {$yInvP + 2.3}]
rect metal3 -11.5 [expr {$yInvN + 2.0}] 11.5 [expr {$yInvP - 2.0}]
fingertaps -7.65 30 $yInvN 1
fingertaps -15.3 60 $yInvP -1

# tap the inverter onto the supplies
foreach side {-1 1} {
    set xg [expr {$side * ([lindex $xVss 0] + [lindex $xVss 1]) / 2.0}]
    set xv [expr {$side * ([lindex $xVdd 0] + [lindex $xVdd 1]) / 2.0}]
    rect via3 [expr {$xg - 1.2}] [expr {$yInvN - 2.1}] [expr {$xg + 1.2}] [expr {$yInvN - 0.45}]
    rect via3 [expr {$xv - 1.2}] [expr {$yInvP + 0.45}] [expr {$xv + 1.2}] [expr {$yInvP + 2.1}]
    rect metal4 [expr {$side * 1.5}] [expr {$yInvP + 0.25}] [expr {$side * 15.3}] [lindex $vddStrap 0]
    rect via3 [expr {$side * 1.6}] [expr {$yInvP + 0.45}] [expr {$side * 15.2}] [expr {$yInvP + 2.1}]
}

# draw the PMOS taps and well
rect nwell -17.16 [expr {$yInvP - 4.27}] 17.16 [expr {$yInvP + 4.27}]
tapring n -16.86 [expr {$yInvP - 3.97}] 16.86 [expr {$yInvP + 3.97}]
foreach side {-1 1} {
    stack [expr {$side * 16.56}] [expr {$yInvP + 1.275}] 1 3
}

# bring FBB down to the NMOS gates and GP to the PMOS gates
rect metal2 -0.3 [expr {$yInvN - 3.6}] 0.3 [expr {$yInvN - 2.575}]
stack 0 [expr {$yInvN - 3.3}] 2 6
rect metal2 -0.3 [expr {$yInvP + 2.575}] 0.3 [expr {$yInvP + 3.6}]
stack 0 [expr {$yInvP + 3.3}] 2 5

# take V1 up to TopMetal1 on both sides
foreach side {-1 1} {
    stack [expr {$side * 11}] $yV1 3 6
    rect metal6 [expr {$side * 10}] [expr {$yV1 - 0.9}] [expr {$side * ($xCapIn + 3)}] [expr {$yV1 + 0.9}]
}
puts "rx_lnta: inverter drawn"

# place the IB_GM capacitor, plate tabs onto VDD and IB_GM
place $capRef xdgm 0 20.1
foreach side {-1 1} {
    rect metal5 [expr {$side * 13}] 18 [expr {$side * 21.5}] 20
    stack [expr {$side * 20}] 19 4 5
}
rect metal6 12 27.5 17.5 31.5
stack 16.35 29.5 2 6
rect metal2 16.15 2.3 16.55 29.5
rect metal3 -[expr {$xResP + 0.2}] [lindex $yIbgm 0] [expr {$xResP + 0.2}] [lindex $yIbgm 1]
square via2 16.35 2.5 0.2
pin IB_GM metal3 15.85 0 16.85 [lindex $yIbgm 1]

# place the IB_GM reference, drain on the IB_GM riser
place $pDiode xrgm 16.655 20
rect nwell 15.4 16.5 18.6 23.6
tapbar n 15.8 22.6 18.2 23.2
stack 17.9 22.9 1 4
rect metal4 17.7 22.7 [lindex $xVdd 0] 23.1
rect metal2 16.15 18.585 16.755 18.875
rect metal2 16.15 21.125 16.755 21.415
sourcevia 16.91 20
rect metal4 16.71 19.8 [lindex $xVdd 0] 20.2

# place the transconductor gate caps
foreach side {-1 1} half {I Q} {
    place $capGp xg${half}_xcp [expr {$side * ($xCapIn + 14.6)}] 29.4
    place $capGn xg${half}_xcn [expr {$side * ($xCapIn + 10.6)}] 56.6
    rect metal6 [expr {$side * 46}] 42 [expr {$side * 50}] 48
}

# place the gate bias resistors
foreach side {-1 1} half {I Q} {
    set xn [expr {$side * $xResN}]
    set xp [expr {$side * $xResP}]
    place $resBias xg${half}_xrn $xn $yRes
    place $resBias xg${half}_xrp $xp $yRes
    rect metal2 [expr {$xn - 0.2}] $yGate(GN) [expr {$xn + 0.2}] [expr {$yRes + $resHead}]
    stack $xp $yGate(GP) 2 3
    rect metal3 [expr {$xp - 0.2}] $yGate(GP) [expr {$xp + 0.2}] [expr {$yRes + $resHead}]
    stack $xp [expr {$yRes + $resHead}] 2 3
    stack $xn [expr {$yRes - $resHead}] 2 3
    rect metal3 [expr {$xn - 0.2}] [expr {$yRes - $resHead}] [expr {$xn + 0.2}] [lindex $yDI 1]
    rect metal2 [expr {$xp - 0.2}] 2.3 [expr {$xp + 0.2}] [expr {$yRes - $resHead}]
    square via2 $xp 2.5 0.2
}

# run DI and DQ out to the side edges
rect metal3 -$halfWidth [lindex $yDI 0] [expr {-$xOut + 0.4}] [lindex $yDI 1]
rect metal3 [expr {$xOut - 0.4}] [lindex $yDI 0] $halfWidth [lindex $yDI 1]
pin DI metal3 -$halfWidth [lindex $yDI 0] [expr {-$halfWidth + 1}] [lindex $yDI 1]
pin DQ metal3 [expr {$halfWidth - 1}] [lindex $yDI 0] $halfWidth [lindex $yDI 1]
puts "rx_lnta: transconductor caps and resistors drawn"

# The generator joins an array's units only along its columns, so the columns are joined
# here: top plates on TopMetal1 above each array, bottom plates on Metal5 below it. The
# TopMetal1 bar keeps 0.6 um from the MIM (MIM.e) and 1.64 um from the plates (TM1.b),
# and strips onto the 1.64 um tabs are exactly as wide as the tab.
place $capIn xfb_xcp 0 $yCapP
place $capIn xfb_xcin 0 $yCapIn
foreach y [list $yCapP $yCapIn] {
    rect metal5 -26.6 [expr {$y - 39.75}] 26.6 [expr {$y - 38.85}]
    foreach x {-26.1 0 26.1} {
        rect metal6 [expr {$x - 0.82}] [expr {$y + 38.85}] [expr {$x + 0.82}] [expr {$y + 39.8}]
    }
    rect metal6 -26.92 [expr {$y + 39.75}] 26.92 [expr {$y + 41.39}]
}

# join FBB: xcin bottom plates onto xcp top plates, and down to the NMOS gates
foreach x {-13.05 13.05} {
    stack $x [expr {$yCapP + 40.57}] 5 6
    rect metal5 [expr {$x - 0.4}] [expr {$yCapP + 40.57}] [expr {$x + 0.4}] [expr {$yCapIn - 39.5}]
}
rect metal6 -0.82 [expr {$yCapP - 38.9}] 0.82 [expr {$yInvN - 4.2}]

# join GP: xcp bottom plates down to the PMOS gates
rect metal5 -0.5 [expr {$yCapP - 39.1}] 0.5 [expr {$yInvP + 2.9}]

# draw the RF and FBB pins on the top edge
stack 0 [expr {$cellTop - 0.85}] 3 6
pin RF metal3 -0.5 [expr {$cellTop - 1.3}] 0.5 $cellTop
rect metal5 25.6 [expr {$yCapIn + 38.85}] 26.6 [expr {$cellTop - 0.6}]
stack 26.1 [expr {$cellTop - 1.0}] 3 5
pin FBB metal3 25.6 [expr {$cellTop - 1.4}] 26.6 $cellTop

# place the feedback resistor, V1 below and FBA above
place $resFb xfb_xrfb $xFb $yFb
rect metal6 [expr {$xFb - 0.9}] [expr {$yV1 - 0.9}] [expr {$xFb + 0.9}] [expr {$yFb - 7.45}]
stack $xFb [expr {$yFb - $fbHead}] 2 6
stack $xFb [expr {$yFb + $fbHead}] 2 3
rect metal3 [expr {$xFb - 0.5}] [expr {$yFb + $fbHead}] [expr {$xFb + 0.5}] $cellTop
pin FBA metal3 [expr {$xFb - 0.5}] [expr {$cellTop - 1.4}] [expr {$xFb + 0.5}] $cellTop
puts "rx_lnta: input arrays drawn"

# place the PMOS gate bias resistor, GP below and IB_FB above
place $resBias xfb_xrbp $xBias $yBias
rect metal5 -38 [expr {$yBias - 30.55}] [expr {$xBias - 0.4}] [expr {$yBias - 29.55}]
stack $xBias [expr {$yBias - 30.05}] 2 5
rect metal2 [expr {$xBias - 0.2}] [expr {$yBias - $resHead}] [expr {$xBias + 0.2}] [expr {$yBias - 29.85}]

# place the IB_FB capacitor, plate tabs onto VDD and IB_FB
place $capRef xdfb -58.2 140.6
rect metal6 -46 [expr {$yBias + $resHead - 1.03}] [expr {$xBias + 1.0}] [expr {$yBias + $resHead + 0.97}]
stack $xBias [expr {$yBias + $resHead}] 2 6
rect metal5 -60 [lindex $vddStrap 0] -56 127.5
rect via4 -59.5 [expr {[lindex $vddStrap 0] + 0.5}] -56.5 [expr {[lindex $vddStrap 1] - 0.5}]
rect metal6 [expr {$xLineFb - 0.9}] 148 -70 152
stack $xLineFb 150 2 6
rect metal2 [expr {$xLineFb - 0.2}] 0.8 [expr {$xLineFb + 0.2}] 150
square via2 $xLineFb 1.0 0.2
pin IB_FB metal3 [expr {$xLineFb - 0.5}] 0 [expr {$xLineFb + 0.5}] 1.5

# place the IB_FB reference, gate and drain on the IB_FB line
place $pDiode xrfb -68.655 85
rect nwell -70.6 81.5 -66.4 89.2
tapbar n -70.2 87.8 -66.8 88.4
stack -67.0 88.1 1 4
rect metal4 -67.2 [lindex $vddStrap 1] -66.8 88.3
sourcevia -68.4 85
rect metal4 -68.6 [lindex $vddStrap 1] -68.2 85.2
rect metal2 [expr {$xLineFb - 0.2}] 83.585 -68.555 83.875
rect metal2 [expr {$xLineFb - 0.2}] 86.125 -68.555 86.415
rect metal2 [expr {$xLineFb - 0.2}] 84.8 -68.81 85.2
puts "rx_lnta: bias references drawn"

select clear
writeall force

# Write GDS only when run alone. A second GDS write in one Magic session loses most of the
# pSD on every rppd, so the rx_core script writes its GDS once, at the end.
if {![info exists ::core_build]} {
    puts "rx_lnta: writing rx_lnta.gds"
    gds write rx_lnta
}
