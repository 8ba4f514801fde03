# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A shape and its mirror image about the vertical centre line.
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2.6 - $x2}] $y1 [expr {2.6 - $x1}] $y2
}

proc cut {layer x y {size 0.16}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Word line tap on a vertical cell edge: poly contact, then Via1 and Via2 up to the strap.
proc wordtap {x} {
    rect poly [expr {$x - 0.15}] [expr {$::yWord - 0.15}] [expr {$x + 0.15}] [expr {$::yWord + 0.15}]
    cut pc $x $::yWord
    rect m1 [expr {$x - 0.15}] [expr {$::yWord - 0.13}] [expr {$x + 0.15}] [expr {$::yWordVia + 0.145}]
    rect m2 [expr {$x - 0.11}] [expr {$::yWordVia - 0.15}] [expr {$x + 0.11}] [expr {$::yWordStrap + 0.15}]
    cut via1 $x $::yWordVia 0.2
    cut via2 $x $::yWordStrap 0.2
}

proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

cellname create ticsa_bitcell
load ticsa_bitcell
box values 0 0 0 0

# ROWS
# Rows are mirrored about both horizontal edges. The bottom edge shares the bitline contacts,
# the substrate tie and the VSS line with the row below, and the top edge shares the VDD rail,
# the well tie and the well with the row above. Columns abut without mirroring and share the
# word line taps on the vertical edges. The cell is symmetric about its vertical centre line
# except for the two cross-couple contacts, which sit at different heights so that their
# Metal1 runs can pass each other.
set yWord 0.285
set yWordVia 0.41
set yWordStrap 0.8  ;# 0.6 um clear of the VSS line, where the word line load is least
set yPull 0.86  ;# pull-down end caps 0.18 um above the word line poly
set yCrossL 1.23
set yCrossR 1.57  ;# one Metal1 pitch above the left contact
set yLoad 1.94
# pSD reaches 0.3 um past the pull-up gates, and the well tie starts 0.03 um beyond it
set top [expr {$yLoad + 0.555}]

# WELL
# The well encloses the shared tie by 0.24 um past the top edge, and runs on along the row.
rect nwell 0 [expr {$yLoad - 0.46}] 2.6 [expr {$top + 0.39}]

# ACCESS AND PULL-DOWN
pair ndiff 0.45 -0.15 0.75 0.15
pair ndiff 0.5 0.15 0.7 0.71
rect ndiff 0.5 [expr {$yPull - 0.15}] 2.1 [expr {$yPull + 0.15}]
cut ndc 0.6 0
cut ndc 2.0 0
foreach x {0.65 1.3 1.95} {
    cut ndc $x $yPull
}
# The word line poly stops short of the substrate tie in the centre, so each half has its
# own tap on its edge.
rect poly -0.15 [expr {$yWord - 0.065}] 0.88 [expr {$yWord + 0.065}]
rect poly 1.72 [expr {$yWord - 0.065}] 2.75 [expr {$yWord + 0.065}]
wordtap 0
wordtap 2.6

# SUBSTRATE TIE
# 0.6 um tall for the pSD area rule (pSD.k), which the poly split leaves room for.
rect psd 1.03 -0.3 1.57 0.3
cut psc 1.3 0

# PULL-UP
rect pdiff 0.5 [expr {$yLoad - 0.15}] 0.8 [expr {$yLoad + 0.15}]
rect pdiff 1.15 [expr {$yLoad - 0.15}] 1.45 [expr {$yLoad + 0.15}]
rect pdiff 1.8 [expr {$yLoad - 0.15}] 2.1 [expr {$yLoad + 0.15}]
pair pdiff 0.8 [expr {$yLoad - 0.075}] 1.15 [expr {$yLoad + 0.075}]
foreach x {0.65 1.3 1.95} {
    cut pdc $x $yLoad
}

# GATES
# Left inverter (gate QB) and right inverter (gate Q), each with a pad for its cross-couple
# contact. The pads lean towards the centre so that the Metal1 runs keep their space from the
# storage node straps.
set gateTop [expr {$yLoad + 0.075 + 0.18}]
rect poly 0.95 [expr {$yPull - 0.33}] 1.08 [expr {$yCrossL - 0.15}]
rect poly 0.89 [expr {$yCrossL - 0.15}] 1.19 [expr {$yCrossL + 0.15}]
rect poly 0.88 [expr {$yCrossL + 0.15}] 1.08 $gateTop
cut pc 1.04 $yCrossL
rect poly 1.52 [expr {$yPull - 0.33}] 1.65 [expr {$yCrossR - 0.15}]
rect poly 1.41 [expr {$yCrossR - 0.15}] 1.72 [expr {$yCrossR + 0.15}]
rect poly 1.52 [expr {$yCrossR + 0.15}] 1.72 $gateTop
cut pc 1.56 $yCrossR

# WELL TIE
rect nsd 0.3 [expr {$top - 0.15}] 2.3 [expr {$top + 0.15}]
cut nsc 1.3 $top

# STORAGE NODES
pair m1 0.57 [expr {$yPull - 0.13}] 0.73 [expr {$yLoad + 0.13}]
rect m1 0.73 [expr {$yCrossR - 0.08}] 1.69 [expr {$yCrossR + 0.08}]
rect m1 0.91 [expr {$yCrossL - 0.08}] 1.87 [expr {$yCrossL + 0.08}]

# GROUND
rect m1 1.15 -0.15 1.45 0.15
rect m1 1.2 0.15 1.4 [expr {$yPull - 0.08}]
rect m1 1.17 [expr {$yPull - 0.08}] 1.43 [expr {$yPull + 0.08}]
rect m2 1.19 -0.33 1.41 0.33
cut via1 1.3 0 0.2
cut via2 1.3 0 0.2
rect m3 0 -0.1 2.6 0.1

# SUPPLY
rect m1 1.17 [expr {$yLoad - 0.08}] 1.43 $top
rect m1 0 [expr {$top - 0.15}] 2.6 [expr {$top + 0.15}]

# BITLINES
pair m1 0.47 -0.13 0.94 0.13
pair m2 0.68 -0.15 0.9 [expr {$top + 0.15}]
cut via1 0.79 0 0.2
cut via1 1.81 0 0.2

# WORD LINE STRAP
rect m3 -0.15 [expr {$yWordStrap - 0.1}] 2.75 [expr {$yWordStrap + 0.1}]

# PINS
pin BL m2 0.79 [expr {$top / 2}]
pin BLB m2 1.81 [expr {$top / 2}]
pin WL m3 1.3 $yWordStrap
pin VSS m3 0.6 0
pin VDD m1 0.3 $top
pin Q m1 0.65 1.3
pin QB m1 1.95 1.0

# OUTPUT
select top cell
writeall force
gds write ticsa_bitcell.gds
set file [open ticsa_bitcell.pitch w]
puts $file "2.6 [snap $top] $yWordStrap"
close $file
quit -noprompt
