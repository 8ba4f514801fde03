# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc line {layer y1 y2} {
    rect $layer 0 $y1 5.2 $y2
}

proc device {kind x y width length fingers pads {connect 1}} {
    set top [expr {$pads in {top both}}]
    set bottom [expr {$pads in {bottom both}}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${kind}mos w $width l $length nf $fingers \
        guard 0 gate_ring 0 conn_gates $connect topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    # A pad on one side only moves the diffusion 0.095 um off the cell origin.
    set shift [expr {0.095 * ($bottom - $top)}]
    box values 0 0 0 0
    getcell $cell child 0um [snap $shift]um parent [snap $x]um [snap $y]um
}

proc landing {layer x y direction} {
    if {$direction eq "h"} {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    } else {
        rect $layer [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    }
}

# Landings on horizontal lines and rails lie along them, so they stay inside the line.
proc via {level x y {lower v} {upper v}} {
    landing m$level $x $y $lower
    landing m[expr {$level + 1}] $x $y $upper
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked vias keep 0.68 um tall landings on the metals between, for the minimum area rule.
proc stack {x y from to {lower v}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y [expr {$level == $from ? $lower : "v"}]
        if {$level > $from} {
            rect m$level [expr {$x - 0.11}] [expr {$y - 0.34}] [expr {$x + 0.11}] [expr {$y + 0.34}]
        }
    }
}

proc track {layer x y1 y2} {
    rect $layer [expr {$x - 0.11}] $y1 [expr {$x + 0.11}] $y2
}

proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

proc gatepoly {x y1 y2} {
    rect poly [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2
}

proc ntap {y} {
    rect nsd 0 [expr {$y - 0.155}] 5.2 [expr {$y + 0.155}]
    rect nsc 0.2 [expr {$y - 0.08}] 5.0 [expr {$y + 0.08}]
    line m1 [expr {$y - 0.145}] [expr {$y + 0.145}]
}

proc ptap {y} {
    rect psd 0 [expr {$y - 0.155}] 5.2 [expr {$y + 0.155}]
    rect psc 0.2 [expr {$y - 0.08}] 5.0 [expr {$y + 0.08}]
    line m1 [expr {$y - 0.145}] [expr {$y + 0.145}]
}

proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    lappend ::pins $name $layer [snap $x] [snap $y]
}

cellname create ticsa_slice
load ticsa_slice
box values 0 0 0 0

# ROWS
# The top is chosen so that the bottom edge lands on y = 0.
set top 28.14
set yPrecharge0 [expr {$top - 0.8}]
set yPrecharge1 [expr {$yPrecharge0 - 1.78}]
set yMuxPmos [expr {$yPrecharge1 - 2.48}]
set muxPmosBottom [expr {$yMuxPmos - 1.0}]
set yMuxNmos [expr {$muxPmosBottom - 1.3}]
set muxNmosBottom [expr {$yMuxNmos - 0.5}]
set yDataLine [expr {$muxNmosBottom - 0.8}]
set yDataLineBar [expr {$muxNmosBottom - 1.35}]
set yWritePass [expr {$muxNmosBottom - 1.46}]
set yDriverBars [expr {$yWritePass - 0.85}]
set yTrueLine [expr {$yWritePass - 0.8}]
set yInverseLine [expr {$yWritePass - 1.71}]
set yGround1 [expr {$yWritePass - 1.275}]
set yInverterNmos [expr {$yGround1 - 1.055}]
set inverterGap [expr {$yInverterNmos - 0.5}]
set yInverterPmos [expr {$inverterGap - 1.3}]
set yDriverSupply [expr {$yInverterPmos - 1.015}]
set yIsolation [expr {$yDriverSupply - 1.165}]
set ySenseBars [expr {$yIsolation - 0.85}]
set yLatchSupply [expr {$ySenseBars - 0.44}]
set yLatchPmos [expr {$yLatchSupply - 1.265}]
set yCrossSab [expr {$yLatchPmos - 1.75}]
set yCrossSa [expr {$yLatchPmos - 2.3}]
set yRowA [expr {$yCrossSa - 1.25}]
set yRowB [expr {$yRowA - 2.0}]
set yTailUpper [expr {$yRowB - 1.25}]
set yTailLower [expr {$yTailUpper - 0.55}]
set yTail [expr {$yRowB - 3.0}]
set yGround2 [expr {$yTail - 1.055}]
set bottom [expr {$yGround2 - 0.35}]

# WELLS
# Both wells reach 0.3 um past the slice edges and merge with the neighbour's, because the
# precharge strips come within 0.03 um of the edge.
rect nwell -0.3 [expr {$muxPmosBottom - 0.4}] 5.5 $top
rect nwell -0.3 [expr {$yLatchPmos - 1.26}] 5.5 [expr {$inverterGap - 0.4}]

# PRECHARGE
# One five-finger strip per column (BL, VDD, BL, BLB, VDD, BLB), so the equalizer sits in the
# middle and each pull-up keeps its two 0.6 um fingers.
line m1 [expr {$yPrecharge0 + 0.44}] [expr {$yPrecharge0 + 0.64}]
device p 1.45 $yPrecharge0 0.6 0.13 5 top
line m1 [expr {$yPrecharge1 + 0.44}] [expr {$yPrecharge1 + 0.64}]
device p 3.75 $yPrecharge1 0.6 0.13 5 top
foreach {x y} [list 0.685 $yPrecharge0 2.215 $yPrecharge0 2.985 $yPrecharge1 4.515 $yPrecharge1] {
    strip $x [expr {$y - 0.7}] [expr {$y - 0.2}]
}
ntap [expr {$yPrecharge0 - 0.815}]
ntap [expr {$yPrecharge1 - 0.815}]
foreach {first last y} [list 0.175 1.195 $yPrecharge0 1.705 2.725 $yPrecharge0 2.475 3.495 $yPrecharge1 4.005 5.025 $yPrecharge1] {
    via 1 $first $y
    via 1 $last $y
    rect m2 [expr {$first - 0.11}] [expr {$y - 0.15}] [expr {$last + 0.11}] [expr {$y + 0.15}]
}

# BITLINES
foreach x {0.79 1.81 3.39 4.41} {
    track m2 $x [expr {$yMuxNmos - 0.15}] $top
}

# COLUMN MUX
line m1 [expr {$yMuxPmos + 1.14}] [expr {$yMuxPmos + 1.34}]
device p 1.045 $yMuxPmos 2.0 0.13 1 top
device p 2.065 $yMuxPmos 2.0 0.13 1 top
device p 3.135 $yMuxPmos 2.0 0.13 1 bottom
device p 4.155 $yMuxPmos 2.0 0.13 1 bottom
line m1 [expr {$muxPmosBottom - 0.52}] [expr {$muxPmosBottom - 0.28}]
device n 1.045 $yMuxNmos 1.0 0.13 1 top
device n 2.065 $yMuxNmos 1.0 0.13 1 top
device n 3.135 $yMuxNmos 1.0 0.13 1 bottom
device n 4.155 $yMuxNmos 1.0 0.13 1 bottom
line m1 [expr {$muxNmosBottom - 0.44}] [expr {$muxNmosBottom - 0.2}]
foreach x {0.79 1.30 1.81 2.32 2.88 3.39 3.90 4.41} {
    via 1 $x $yMuxPmos
    via 1 $x $yMuxNmos
}
# S1 jumpers at both edges, so DL and DLB see the same.
foreach x {0.30 4.90} {
    via 1 $x [expr {$yMuxPmos + 1.23}] h
    via 1 $x [expr {$muxNmosBottom - 0.32}] h
    track m2 $x [expr {$muxNmosBottom - 0.32}] [expr {$yMuxPmos + 1.23}]
}

# DATA LINES
# The two outer taps continue down and the inner ones meet them on Metal3. The DL stub runs
# on to the depth of the DLB one.
track m2 1.30 $yIsolation $yMuxPmos
track m2 3.90 $yIsolation $yMuxPmos
track m2 2.88 [expr {$yDataLineBar - 0.15}] $yMuxPmos
track m2 2.32 $yDataLineBar $yMuxPmos
via 2 1.30 $yDataLine
via 2 2.88 $yDataLine
rect m3 1.19 [expr {$yDataLine - 0.11}] 2.99 [expr {$yDataLine + 0.11}]
via 2 2.32 $yDataLineBar
via 2 3.90 $yDataLineBar
rect m3 2.21 [expr {$yDataLineBar - 0.11}] 4.01 [expr {$yDataLineBar + 0.11}]

# WRITE DRIVER
line m1 [expr {$yWritePass + 0.64}] [expr {$yWritePass + 0.84}]
device n 1.30 $yWritePass 1.0 0.13 2 top
device n 3.90 $yWritePass 1.0 0.13 2 top
via 1 1.30 $yWritePass
via 1 3.90 $yWritePass
foreach {left right} {0.79 1.81 3.39 4.41} {
    strip $left [expr {$yDriverBars - 0.1}] [expr {$yWritePass - 0.3}]
    strip $right [expr {$yDriverBars - 0.1}] [expr {$yWritePass - 0.3}]
    rect m1 [expr {$left - 0.13}] [expr {$yDriverBars - 0.1}] [expr {$right + 0.13}] [expr {$yDriverBars + 0.1}]
}
ptap $yGround1
device n 0.79 $yInverterNmos 1.0 0.13 2 bottom
device n 4.41 $yInverterNmos 1.0 0.13 2 bottom
foreach x {0.28 1.30 3.90 4.92} {
    strip $x [expr {$yInverterNmos + 0.3}] $yGround1
}
device p 1.045 $yInverterPmos 1.0 0.13 1 top
device p 4.155 $yInverterPmos 1.0 0.13 1 top
foreach x {1.045 4.155} {
    rect poly [expr {$x - 0.15}] [expr {$inverterGap - 0.73}] [expr {$x + 0.15}] [expr {$inverterGap - 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$inverterGap - 0.66}] [expr {$x + 0.08}] [expr {$inverterGap - 0.14}]
}
rect m1 0.19 [expr {$inverterGap - 0.30}] 0.5 [expr {$inverterGap - 0.14}]
rect m1 0.19 [expr {$inverterGap - 0.44}] 0.41 [expr {$inverterGap - 0.14}]
stack 0.30 [expr {$inverterGap - 0.29}] 1 4
rect m1 4.70 [expr {$inverterGap - 0.30}] 5.01 [expr {$inverterGap - 0.14}]
rect m1 4.79 [expr {$inverterGap - 0.44}] 5.01 [expr {$inverterGap - 0.14}]
via 1 4.90 [expr {$inverterGap - 0.29}]
foreach x {1.30 3.90} {
    strip $x $yDriverSupply [expr {$yInverterPmos - 0.3}]
}
ntap $yDriverSupply

# DRIVER NETS
# The two inverters mirror each other, so DTRUE and DINB cross on Metal3. Each Metal2
# stub beside DL has its twin beside DLB, including the ends beyond the vias.
foreach x {0.79 4.41} {
    via 1 $x $yInverterNmos
    via 1 $x $yInverterPmos
    track m2 $x $yInverterPmos $yTrueLine
}
foreach x {1.81 3.39} {
    via 1 $x $yWritePass
    track m2 $x $yInverseLine $yWritePass
}
track m2 0.30 [expr {$inverterGap - 0.29}] $yInverseLine
track m2 4.90 [expr {$inverterGap - 0.29}] $yInverseLine
via 2 4.41 $yTrueLine
via 2 1.81 $yTrueLine
rect m3 0.68 [expr {$yTrueLine - 0.11}] 4.52 [expr {$yTrueLine + 0.11}]
via 2 0.79 $yInverseLine
via 2 3.39 $yInverseLine
via 2 4.90 $yInverseLine
rect m3 0.19 [expr {$yInverseLine - 0.11}] 5.01 [expr {$yInverseLine + 0.11}]

# ISOLATION PAIR
line m1 [expr {$yIsolation + 0.64}] [expr {$yIsolation + 0.84}]
device p 1.30 $yIsolation 1.0 0.13 2 top
device p 3.90 $yIsolation 1.0 0.13 2 top
via 1 1.30 $yIsolation
via 1 3.90 $yIsolation
foreach {left right} {0.79 1.81 3.39 4.41} {
    strip $left [expr {$ySenseBars - 0.1}] [expr {$yIsolation - 0.3}]
    strip $right [expr {$ySenseBars - 0.1}] [expr {$yIsolation - 0.3}]
    rect m1 [expr {$left - 0.13}] [expr {$ySenseBars - 0.11}] [expr {$right + 0.13}] [expr {$ySenseBars + 0.11}]
}
via 1 0.90 $ySenseBars h
via 1 4.30 $ySenseBars h
ntap $yLatchSupply

# PMOS LATCH
device p 1.24 $yLatchPmos 1.5 0.3 1 bottom
device p 3.96 $yLatchPmos 1.5 0.3 1 bottom
foreach x {1.58 3.62} {
    strip $x $yLatchSupply [expr {$yLatchPmos + 0.5}]
}
via 1 0.90 $yLatchPmos
via 1 4.30 $yLatchPmos
foreach x {1.40 3.80} {
    rect m1 [expr {$x - 0.11}] [expr {$yLatchPmos - 1.25}] [expr {$x + 0.11}] [expr {$yLatchPmos - 0.95}]
    via 1 $x [expr {$yLatchPmos - 1.10}]
}
track m2 1.40 $yCrossSab [expr {$yLatchPmos - 1.10}]
track m2 3.80 $yCrossSa [expr {$yLatchPmos - 1.10}]
via 2 1.40 $yCrossSab
via 2 4.30 $yCrossSab
rect m3 1.29 [expr {$yCrossSab - 0.11}] 4.41 [expr {$yCrossSab + 0.11}]
via 2 3.80 $yCrossSa
via 2 0.90 $yCrossSa
rect m3 0.79 [expr {$yCrossSa - 0.11}] 3.91 [expr {$yCrossSa + 0.11}]

# SENSE NODES
track m2 0.90 $bottom $ySenseBars
track m2 4.30 $bottom $ySenseBars

# NMOS LATCH
# Rows ABBA over BAAB (A is MN1, B is MN2), so each device has its end fingers in one row and
# its inner fingers in the other, and SA and SAB get the same drain area. Gate pads are painted, so that each row
# contacts one device above and the other below.
device n 2.6 $yRowA 1.0 0.25 4 none 0
device n 2.6 $yRowB 1.0 0.25 4 none 0
foreach {x y} [list 2.285 $yRowA 2.915 $yRowA 1.655 $yRowB 3.545 $yRowB] {
    gatepoly $x [expr {$y + 0.5}] [expr {$y + 0.72}]
    pad $x [expr {$y + 0.72}]
}
foreach {x y} [list 1.655 $yRowA 3.545 $yRowA 2.285 $yRowB 2.915 $yRowB] {
    gatepoly $x [expr {$y - 0.72}] [expr {$y - 0.5}]
    pad $x [expr {$y - 0.72}]
}
rect m1 0.79 [expr {$yRowA + 0.64}] 3.97 [expr {$yRowA + 0.80}]
strip 1.34 [expr {$yRowA + 0.3}] [expr {$yRowA + 0.7}]
strip 3.86 [expr {$yRowA + 0.3}] [expr {$yRowA + 0.7}]
rect m1 1.525 [expr {$yRowA - 0.80}] 4.41 [expr {$yRowA - 0.64}]
strip 2.60 [expr {$yRowA - 0.7}] [expr {$yRowA - 0.3}]
rect m1 0.79 [expr {$yRowB + 0.64}] 3.675 [expr {$yRowB + 0.80}]
strip 2.60 [expr {$yRowB + 0.3}] [expr {$yRowB + 0.7}]
rect m1 1.21 [expr {$yRowB - 0.80}] 4.41 [expr {$yRowB - 0.64}]
strip 1.34 [expr {$yRowB - 0.7}] [expr {$yRowB - 0.3}]
strip 3.86 [expr {$yRowB - 0.7}] [expr {$yRowB - 0.3}]
foreach y [list $yRowA $yRowB] {
    rect m1 0.79 [expr {$y + 0.64}] 1.01 [expr {$y + 0.94}]
    via 1 0.90 [expr {$y + 0.79}]
    rect m1 4.19 [expr {$y - 0.94}] 4.41 [expr {$y - 0.64}]
    via 1 4.30 [expr {$y - 0.79}]
}

# DUMMIES
# Shorted to VSS. Their outer contacts lie on the slice edges and merge with the neighbour's.
foreach y [list $yRowA $yRowB] {
    device n 0.315 $y 1.0 0.25 1 bottom
    device n 4.885 $y 1.0 0.25 1 top
    rect m1 -0.13 [expr {$y - 0.80}] 0.76 [expr {$y - 0.64}]
    strip 0.0 [expr {$y - 0.7}] [expr {$y - 0.3}]
    strip 0.63 [expr {$y - 0.7}] [expr {$y - 0.3}]
    rect m1 4.44 [expr {$y + 0.64}] 5.33 [expr {$y + 0.80}]
    strip 4.57 [expr {$y + 0.3}] [expr {$y + 0.7}]
    strip 5.2 [expr {$y + 0.3}] [expr {$y + 0.7}]
    via 1 0.0 $y
    via 1 5.2 $y
}
track m2 0.0 [expr {$yGround2 - 0.15}] [expr {$yRowA + 1.42}]
track m2 5.2 [expr {$yGround2 - 0.15}] [expr {$yRowA + 1.42}]

# LATCH SHIELDS
# Ground rails above and below the latch. The lower one keeps the SAB pieces, which lie lower
# than the SA ones, away from the rising SAE line, and the upper one gives SA the same load.
foreach y [list [expr {$yRowA + 1.27}] [expr {$yRowB - 1.27}]] {
    ptap $y
    via 1 0.0 $y h
    via 1 5.2 $y h
}

# TAIL
foreach x {1.97 3.23} {
    via 1 $x $yRowA
    via 1 $x $yRowB
    track m2 $x $yTailUpper $yRowA
    via 2 $x $yTailUpper
}
rect m3 1.86 [expr {$yTailUpper - 0.11}] 3.34 [expr {$yTailUpper + 0.11}]
line m1 [expr {$yTail + 0.64}] [expr {$yTail + 0.84}]
device n 2.6 $yTail 1.0 0.13 4 top
foreach x {2.09 3.11} {
    via 1 $x $yTail
    track m2 $x $yTail $yTailLower
    via 2 $x $yTailLower
}
rect m3 1.98 [expr {$yTailLower - 0.11}] 3.22 [expr {$yTailLower + 0.11}]
rect m3 2.49 $yTailLower 2.71 $yTailUpper
foreach x {1.58 2.60 3.62} {
    strip $x $yGround2 [expr {$yTail - 0.3}]
}
ptap $yGround2
via 1 0.0 $yGround2 h
via 1 5.2 $yGround2 h

# SUPPLIES
# Metal4 straps join the rails, VDD just right of the centre and VSS just left of it.
foreach y [list [expr {$yPrecharge0 - 0.815}] [expr {$yPrecharge1 - 0.815}] $yDriverSupply $yLatchSupply] {
    stack 2.90 $y 1 4 h
}
track m4 2.90 [expr {$yLatchSupply - 0.15}] [expr {$yPrecharge0 - 0.665}]
foreach y [list $yGround1 $yGround2] {
    via 1 2.30 $y h
    rect m2 2.19 [expr {$y - 0.34}] 2.41 [expr {$y + 0.34}]
    via 2 2.30 $y v h
    rect m3 1.96 [expr {$y - 0.11}] 2.64 [expr {$y + 0.11}]
    via 3 2.30 $y h
}
track m4 2.30 [expr {$yGround2 - 0.15}] [expr {$yGround1 + 0.15}]
track m4 0.30 $bottom [expr {$inverterGap - 0.29}]

# A ground twin of the DIN strap gives SAB the load that DIN puts on SA.
track m4 4.90 $bottom [expr {$inverterGap - 0.29}]
rect m4 2.19 [expr {$yGround2 - 0.11}] 5.01 [expr {$yGround2 + 0.11}]

# PINS
pin BL0 m2 0.79 [expr {$top - 0.1}]
pin BLB0 m2 1.81 [expr {$top - 0.1}]
pin BL1 m2 3.39 [expr {$top - 0.1}]
pin BLB1 m2 4.41 [expr {$top - 0.1}]
pin PCB0 m1 0.1 [expr {$yPrecharge0 + 0.54}]
pin PCB1 m1 0.1 [expr {$yPrecharge1 + 0.54}]
pin S1 m1 0.1 [expr {$yMuxPmos + 1.24}]
pin S0 m1 0.1 [expr {$muxPmosBottom - 0.40}]
pin WDE m1 0.1 [expr {$yWritePass + 0.74}]
pin ISO m1 0.1 [expr {$yIsolation + 0.74}]
pin SAE m1 0.1 [expr {$yTail + 0.74}]
pin DIN m4 0.30 [expr {$bottom + 0.1}]
pin SA m2 0.90 [expr {$bottom + 0.1}]
pin SAB m2 4.30 [expr {$bottom + 0.1}]
pin VDD m1 0.1 [expr {$yPrecharge0 - 0.815}]
pin VSS m1 0.1 $yGround2

# OUTPUT
select top cell
writeall force
gds write ticsa_slice.gds
set file [open ticsa_slice.pins w]
puts $file $pins
close $file
puts "slice bottom [snap $bottom]"
quit -noprompt
