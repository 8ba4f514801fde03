# A small patch of the pin's own metal gives each label a shape in the top cell.
proc pin {name layer x y} {
    box values [expr {$x - 0.08}]um [expr {$y - 0.08}]um [expr {$x + 0.08}]um [expr {$y + 0.08}]um
    paint $layer
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# PIN POSITIONS
# ticsa_slice.tcl leaves its pin list beside the layout.
set file [open ticsa_slice.pins]
set pins [read $file]
close $file

load ticsa_slice
cellname create ticsa_slice_pair
load ticsa_slice_pair

# SLICES
# The second slice sits one slice width to the right, so the edge contacts coincide.
box values 0 0 0 0
getcell ticsa_slice child 0 0 parent 0 0
box values 0 0 0 0
getcell ticsa_slice child 0 0 parent 5.2um 0

# PINS
# The shared lines are labelled once, each slice's own nets with its suffix.
foreach {name layer x y} $pins {
    if {$name in {BL0 BLB0 BL1 BLB1 DIN SA SAB}} {
        pin ${name}_A $layer $x $y
        pin ${name}_B $layer [expr {$x + 5.2}] $y
    } else {
        pin $name $layer $x $y
    }
}

# OUTPUT
select top cell
writeall force ticsa_slice_pair
gds write ticsa_slice_pair.gds
quit -noprompt
