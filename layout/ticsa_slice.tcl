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
# Every row is placed below the one above it, from the bitline edge down to the ground rail.
set top 28.14
set yP0 [expr {$top - 0.8}]
set yP1 [expr {$yP0 - 1.78}]
set yMP [expr {$yP1 - 2.48}]
set pmosBottom [expr {$yMP - 1.0}]
set yMN [expr {$pmosBottom - 1.3}]
set nmosBottom [expr {$yMN - 0.5}]
set yD1 [expr {$nmosBottom - 0.8}]
set yD2 [expr {$nmosBottom - 1.35}]
set yMW [expr {$nmosBottom - 1.46}]
set yJ [expr {$yMW - 0.85}]
set yT [expr {$yMW - 0.8}]
set yU [expr {$yMW - 1.71}]
set yV1 [expr {$yMW - 1.275}]
set yWN [expr {$yV1 - 1.055}]
set writeGap [expr {$yWN - 0.5}]
set yWP [expr {$writeGap - 1.3}]
set yR3 [expr {$yWP - 1.015}]
set yMI [expr {$yR3 - 1.165}]
set yJ2 [expr {$yMI - 0.85}]
set yR4 [expr {$yJ2 - 0.44}]
set yLP [expr {$yR4 - 1.265}]
set yX1 [expr {$yLP - 1.75}]
set yX2 [expr {$yLP - 2.3}]
set yA [expr {$yX2 - 1.25}]
set yB [expr {$yA - 2.0}]
set yT1 [expr {$yB - 1.25}]
set yT2 [expr {$yT1 - 0.55}]
set yMT [expr {$yB - 3.0}]
set yV2 [expr {$yMT - 1.055}]
set bottom [expr {$yV2 - 0.35}]

# WELLS
rect nwell -0.3 [expr {$pmosBottom - 0.4}] 5.5 $top
rect nwell -0.3 [expr {$yLP - 1.26}] 5.5 [expr {$writeGap - 0.4}]

# PRECHARGE
# One five-finger strip per column (BL, VDD, BL, BLB, VDD, BLB), so the equalizer sits in the
# middle and each pull-up keeps its two 0.6 um fingers.
line m1 [expr {$yP0 + 0.44}] [expr {$yP0 + 0.64}]
device p 1.45 $yP0 0.6 0.13 5 top
line m1 [expr {$yP1 + 0.44}] [expr {$yP1 + 0.64}]
device p 3.75 $yP1 0.6 0.13 5 top
foreach {x y} [list 0.685 $yP0 2.215 $yP0 2.985 $yP1 4.515 $yP1] {
    strip $x [expr {$y - 0.7}] [expr {$y - 0.2}]
}
ntap [expr {$yP0 - 0.815}]
ntap [expr {$yP1 - 0.815}]
foreach {first last y} [list 0.175 1.195 $yP0 1.705 2.725 $yP0 2.475 3.495 $yP1 4.005 5.025 $yP1] {
    via 1 $first $y
    via 1 $last $y
    rect m2 [expr {$first - 0.11}] [expr {$y - 0.15}] [expr {$last + 0.11}] [expr {$y + 0.15}]
}

# BITLINES
foreach x {0.79 1.81 3.39 4.41} {
    track m2 $x [expr {$yMN - 0.15}] $top
}

# COLUMN MUX
line m1 [expr {$yMP + 1.14}] [expr {$yMP + 1.34}]
device p 1.045 $yMP 2.0 0.13 1 top
device p 2.065 $yMP 2.0 0.13 1 top
device p 3.135 $yMP 2.0 0.13 1 bottom
device p 4.155 $yMP 2.0 0.13 1 bottom
line m1 [expr {$pmosBottom - 0.52}] [expr {$pmosBottom - 0.28}]
device n 1.045 $yMN 1.0 0.13 1 top
device n 2.065 $yMN 1.0 0.13 1 top
device n 3.135 $yMN 1.0 0.13 1 bottom
device n 4.155 $yMN 1.0 0.13 1 bottom
line m1 [expr {$nmosBottom - 0.44}] [expr {$nmosBottom - 0.2}]
foreach x {0.79 1.30 1.81 2.32 2.88 3.39 3.90 4.41} {
    via 1 $x $yMP
    via 1 $x $yMN
}
# S1 jumpers at both edges, so DL and DLB see the same.
foreach x {0.30 4.90} {
    via 1 $x [expr {$yMP + 1.23}] h
    via 1 $x [expr {$nmosBottom - 0.32}] h
    track m2 $x [expr {$nmosBottom - 0.32}] [expr {$yMP + 1.23}]
}

# DATA LINES
# The two outer taps continue down and the inner ones meet them on Metal3. The DL stub runs
# on to the depth of the DLB one.
track m2 1.30 $yMI $yMP
track m2 3.90 $yMI $yMP
track m2 2.88 [expr {$yD2 - 0.15}] $yMP
track m2 2.32 $yD2 $yMP
via 2 1.30 $yD1
via 2 2.88 $yD1
rect m3 1.19 [expr {$yD1 - 0.11}] 2.99 [expr {$yD1 + 0.11}]
via 2 2.32 $yD2
via 2 3.90 $yD2
rect m3 2.21 [expr {$yD2 - 0.11}] 4.01 [expr {$yD2 + 0.11}]

# WRITE DRIVER
line m1 [expr {$yMW + 0.64}] [expr {$yMW + 0.84}]
device n 1.30 $yMW 1.0 0.13 2 top
device n 3.90 $yMW 1.0 0.13 2 top
via 1 1.30 $yMW
via 1 3.90 $yMW
foreach {left right} {0.79 1.81 3.39 4.41} {
    strip $left [expr {$yJ - 0.1}] [expr {$yMW - 0.3}]
    strip $right [expr {$yJ - 0.1}] [expr {$yMW - 0.3}]
    rect m1 [expr {$left - 0.13}] [expr {$yJ - 0.1}] [expr {$right + 0.13}] [expr {$yJ + 0.1}]
}
ptap $yV1
device n 0.79 $yWN 1.0 0.13 2 bottom
device n 4.41 $yWN 1.0 0.13 2 bottom
foreach x {0.28 1.30 3.90 4.92} {
    strip $x [expr {$yWN + 0.3}] $yV1
}
device p 1.045 $yWP 1.0 0.13 1 top
device p 4.155 $yWP 1.0 0.13 1 top
foreach x {1.045 4.155} {
    rect poly [expr {$x - 0.15}] [expr {$writeGap - 0.73}] [expr {$x + 0.15}] [expr {$writeGap - 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$writeGap - 0.66}] [expr {$x + 0.08}] [expr {$writeGap - 0.14}]
}
rect m1 0.19 [expr {$writeGap - 0.30}] 0.5 [expr {$writeGap - 0.14}]
rect m1 0.19 [expr {$writeGap - 0.44}] 0.41 [expr {$writeGap - 0.14}]
stack 0.30 [expr {$writeGap - 0.29}] 1 4
rect m1 4.70 [expr {$writeGap - 0.30}] 5.01 [expr {$writeGap - 0.14}]
rect m1 4.79 [expr {$writeGap - 0.44}] 5.01 [expr {$writeGap - 0.14}]
via 1 4.90 [expr {$writeGap - 0.29}]
foreach x {1.30 3.90} {
    strip $x $yR3 [expr {$yWP - 0.3}]
}
ntap $yR3

# DRIVER NETS
# The two inverters mirror each other, so DTRUE and DINB cross on Metal3. Each Metal2
# stub beside DL has its twin beside DLB, including the ends beyond the vias.
foreach x {0.79 4.41} {
    via 1 $x $yWN
    via 1 $x $yWP
    track m2 $x $yWP $yT
}
foreach x {1.81 3.39} {
    via 1 $x $yMW
    track m2 $x $yU $yMW
}
track m2 0.30 [expr {$writeGap - 0.29}] $yU
track m2 4.90 [expr {$writeGap - 0.29}] $yU
via 2 4.41 $yT
via 2 1.81 $yT
rect m3 0.68 [expr {$yT - 0.11}] 4.52 [expr {$yT + 0.11}]
via 2 0.79 $yU
via 2 3.39 $yU
via 2 4.90 $yU
rect m3 0.19 [expr {$yU - 0.11}] 5.01 [expr {$yU + 0.11}]

# ISOLATION PAIR
line m1 [expr {$yMI + 0.64}] [expr {$yMI + 0.84}]
device p 1.30 $yMI 1.0 0.13 2 top
device p 3.90 $yMI 1.0 0.13 2 top
via 1 1.30 $yMI
via 1 3.90 $yMI
foreach {left right} {0.79 1.81 3.39 4.41} {
    strip $left [expr {$yJ2 - 0.1}] [expr {$yMI - 0.3}]
    strip $right [expr {$yJ2 - 0.1}] [expr {$yMI - 0.3}]
    rect m1 [expr {$left - 0.13}] [expr {$yJ2 - 0.11}] [expr {$right + 0.13}] [expr {$yJ2 + 0.11}]
}
via 1 0.90 $yJ2 h
via 1 4.30 $yJ2 h
ntap $yR4

# PMOS LATCH
device p 1.24 $yLP 1.5 0.3 1 bottom
device p 3.96 $yLP 1.5 0.3 1 bottom
foreach x {1.58 3.62} {
    strip $x $yR4 [expr {$yLP + 0.5}]
}
via 1 0.90 $yLP
via 1 4.30 $yLP
foreach x {1.40 3.80} {
    rect m1 [expr {$x - 0.11}] [expr {$yLP - 1.25}] [expr {$x + 0.11}] [expr {$yLP - 0.95}]
    via 1 $x [expr {$yLP - 1.10}]
}
track m2 1.40 $yX1 [expr {$yLP - 1.10}]
track m2 3.80 $yX2 [expr {$yLP - 1.10}]
via 2 1.40 $yX1
via 2 4.30 $yX1
rect m3 1.29 [expr {$yX1 - 0.11}] 4.41 [expr {$yX1 + 0.11}]
via 2 3.80 $yX2
via 2 0.90 $yX2
rect m3 0.79 [expr {$yX2 - 0.11}] 3.91 [expr {$yX2 + 0.11}]

# SENSE NODES
track m2 0.90 $bottom $yJ2
track m2 4.30 $bottom $yJ2

# NMOS LATCH
# Rows ABBA over BAAB (A is MN1, B is MN2), so each device has one end and one inner finger
# per row and the same drain area on SA and SAB. Gate pads are painted, so that each row
# contacts one device above and the other below.
device n 2.6 $yA 1.0 0.25 4 none 0
device n 2.6 $yB 1.0 0.25 4 none 0
foreach {x y} [list 2.285 $yA 2.915 $yA 1.655 $yB 3.545 $yB] {
    gatepoly $x [expr {$y + 0.5}] [expr {$y + 0.72}]
    pad $x [expr {$y + 0.72}]
}
foreach {x y} [list 1.655 $yA 3.545 $yA 2.285 $yB 2.915 $yB] {
    gatepoly $x [expr {$y - 0.72}] [expr {$y - 0.5}]
    pad $x [expr {$y - 0.72}]
}
rect m1 0.79 [expr {$yA + 0.64}] 3.97 [expr {$yA + 0.80}]
strip 1.34 [expr {$yA + 0.3}] [expr {$yA + 0.7}]
strip 3.86 [expr {$yA + 0.3}] [expr {$yA + 0.7}]
rect m1 1.525 [expr {$yA - 0.80}] 4.41 [expr {$yA - 0.64}]
strip 2.60 [expr {$yA - 0.7}] [expr {$yA - 0.3}]
rect m1 0.79 [expr {$yB + 0.64}] 3.675 [expr {$yB + 0.80}]
strip 2.60 [expr {$yB + 0.3}] [expr {$yB + 0.7}]
rect m1 1.21 [expr {$yB - 0.80}] 4.41 [expr {$yB - 0.64}]
strip 1.34 [expr {$yB - 0.7}] [expr {$yB - 0.3}]
strip 3.86 [expr {$yB - 0.7}] [expr {$yB - 0.3}]
foreach y [list $yA $yB] {
    rect m1 0.79 [expr {$y + 0.64}] 1.01 [expr {$y + 0.94}]
    via 1 0.90 [expr {$y + 0.79}]
    rect m1 4.19 [expr {$y - 0.94}] 4.41 [expr {$y - 0.64}]
    via 1 4.30 [expr {$y - 0.79}]
}

# DUMMIES
# Shorted to VSS. Their outer contacts lie on the slice edges and merge with the neighbour's.
foreach y [list $yA $yB] {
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
track m2 0.0 [expr {$yV2 - 0.15}] [expr {$yA + 0.15}]
track m2 5.2 [expr {$yV2 - 0.15}] [expr {$yA + 0.15}]

# TAIL
foreach x {1.97 3.23} {
    via 1 $x $yA
    via 1 $x $yB
    track m2 $x $yT1 $yA
    via 2 $x $yT1
}
rect m3 1.86 [expr {$yT1 - 0.11}] 3.34 [expr {$yT1 + 0.11}]
line m1 [expr {$yMT + 0.64}] [expr {$yMT + 0.84}]
device n 2.6 $yMT 1.0 0.13 4 top
foreach x {2.09 3.11} {
    via 1 $x $yMT
    track m2 $x $yMT $yT2
    via 2 $x $yT2
}
rect m3 1.98 [expr {$yT2 - 0.11}] 3.22 [expr {$yT2 + 0.11}]
rect m3 2.49 $yT2 2.71 $yT1
foreach x {1.58 2.60 3.62} {
    strip $x $yV2 [expr {$yMT - 0.3}]
}
ptap $yV2
via 1 0.0 $yV2 h
via 1 5.2 $yV2 h

# SUPPLIES
# Metal4 straps join the rails, VDD just right of the centre and VSS just left of it.
foreach y [list [expr {$yP0 - 0.815}] [expr {$yP1 - 0.815}] $yR3 $yR4] {
    stack 2.90 $y 1 4 h
}
track m4 2.90 [expr {$yR4 - 0.15}] [expr {$yP0 - 0.665}]
foreach y [list $yV1 $yV2] {
    via 1 2.30 $y h
    rect m2 2.19 [expr {$y - 0.34}] 2.41 [expr {$y + 0.34}]
    via 2 2.30 $y v h
    rect m3 1.96 [expr {$y - 0.11}] 2.64 [expr {$y + 0.11}]
    via 3 2.30 $y h
}
track m4 2.30 [expr {$yV2 - 0.15}] [expr {$yV1 + 0.15}]
track m4 0.30 $bottom [expr {$writeGap - 0.29}]

# PINS
pin BL0 m2 0.79 [expr {$top - 0.1}]
pin BLB0 m2 1.81 [expr {$top - 0.1}]
pin BL1 m2 3.39 [expr {$top - 0.1}]
pin BLB1 m2 4.41 [expr {$top - 0.1}]
pin PCB0 m1 0.1 [expr {$yP0 + 0.54}]
pin PCB1 m1 0.1 [expr {$yP1 + 0.54}]
pin S1 m1 0.1 [expr {$yMP + 1.24}]
pin S0 m1 0.1 [expr {$pmosBottom - 0.40}]
pin WDE m1 0.1 [expr {$yMW + 0.74}]
pin ISO m1 0.1 [expr {$yMI + 0.74}]
pin SAE m1 0.1 [expr {$yMT + 0.74}]
pin DIN m4 0.30 [expr {$bottom + 0.1}]
pin SA m2 0.90 [expr {$bottom + 0.1}]
pin SAB m2 4.30 [expr {$bottom + 0.1}]
pin VDD m1 0.1 [expr {$yP0 - 0.815}]
pin VSS m1 0.1 $yV2

# OUTPUT
select top cell
writeall force
gds write ticsa_slice.gds
set file [open ticsa_slice.pins w]
puts $file $pins
close $file
puts "slice bottom [snap $bottom]"
quit -noprompt
