source [file join [file dirname [info script]] ticsa_array_tiling.tcl]

# PIN POSITIONS
# ticsa_slice.tcl leaves its pin list beside the layout. The bitline pins lie 0.1 um below the
# slice's top edge.
set file [open ticsa_slice.pins]
set pins [read $file]
close $file
foreach {name layer x y} $pins {
    set slicePin($name) [list $x $y]
}
set sliceTop [expr {[lindex $slicePin(BL0) 1] + 0.1}]

load ticsa_slice_pair
cellname create ticsa_junction
load ticsa_junction

# SLICES AND COLUMNS
place ticsa_slice_pair child 0 0 parent 0 0
tile 4 $sliceTop

# SUPPLY JOINS
# The array's buses run down to the slices' VDD rail and lower VSS rail.
set yVdd [lindex $slicePin(VDD) 1]
set yVss [lindex $slicePin(VSS) 1]
box values -0.75um [expr {$yVdd - 0.145}]um 0 [expr {$yVdd + 0.145}]um
paint m1
box values -0.7um [expr {$yVdd - 0.1}]um -0.5um [expr {$yVdd + 0.1}]um
paint via1
box values -0.75um [expr {$yVdd - 0.15}]um -0.45um [rowBase 0 $sliceTop]um
paint m2
box values -1.35um [expr {$yVss - 0.145}]um 0 [expr {$yVss + 0.145}]um
paint m1
box values -1.3um [expr {$yVss - 0.1}]um -1.1um [expr {$yVss + 0.1}]um
paint via1
box values -1.35um [expr {$yVss - 0.15}]um -1.05um [rowBase 1 $sliceTop]um
paint m2

# PINS
# As in ticsa_slice_pair, with the word lines of the columns above.
foreach {name layer x y} $pins {
    if {$name in {BL0 BLB0 BL1 BLB1 DIN SA SAB}} {
        pin ${name}_A $layer $x $y
        pin ${name}_B $layer [expr {$x + 5.2}] $y
    } else {
        pin $name $layer $x $y
    }
}
wordPins $sliceTop

# OUTPUT
select top cell
writeall force ticsa_junction
gds write ticsa_junction.gds
quit -noprompt
