source [file join [file dirname [info script]] ticsa_array_tiling.tcl]

cellname create ticsa_array_core
load ticsa_array_core
tile 16 0

# PINS
# The bitlines are labelled in the bottom edge row, where they meet the slices.
for {set column 0} {$column < 16} {incr column} {
    set x [expr {$column * $width}]
    pin BL$column m2 [expr {$x + 0.79}] [expr {$edgeBottom / 2}]
    pin BLB$column m2 [expr {$x + 1.81}] [expr {$edgeBottom / 2}]
}
wordPins 0
pin VDD m1 0.3 [rowBase 0 0]
pin VSS m3 0.6 [rowBase 1 0]

# OUTPUT
select top cell
writeall force ticsa_array_core
gds write ticsa_array_core.gds
quit -noprompt
