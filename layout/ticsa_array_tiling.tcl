# PITCH
# ticsa_bitcell.tcl and ticsa_array_edge.tcl leave the cell's width, height and strap height and
# the heights of the two edge rows beside their layouts.
set file [open ticsa_bitcell.pitch]
lassign [read $file] width height strap
close $file
set file [open ticsa_array_edge.pitch]
lassign [read $file] edgeBottom edgeTop
close $file

load ticsa_bitcell
load ticsa_array_edge_bottom
load ticsa_array_edge_top

proc place {args} {
    box values 0 0 0 0
    getcell {*}$args
}

# Rows r and r + 1 share the VDD edge for even r, and the bitline edge for odd r.
proc rowBase {row base} {
    return [expr {$base + $::edgeBottom + $row * $::height}]
}

proc strapHeight {row base} {
    if {$row % 2 == 0} {
        return [expr {[rowBase [expr {$row + 1}] $base] - $::strap}]
    }
    return [expr {[rowBase $row $base] + $::strap}]
}

# Paints the array's columns into the edit cell, bottom edge row from y = base. Row r drives
# WL r and column c holds BL c and BLB c. Even rows are flipped upside down, so both ends of
# the array are VDD edges and the bottom one faces the slices' precharge well.
proc tile {columns base} {
    set width $::width
    set height $::height

    # CELLS
    for {set column 0} {$column < $columns} {incr column} {
        set x [format %.3f [expr {$column * $width}]]
        place ticsa_array_edge_bottom child 0 0 parent ${x}um [format %.3f $base]um
        for {set row 0} {$row < 16} {incr row} {
            if {$row % 2 == 0} {
                set y [format %.3f [rowBase [expr {$row + 1}] $base]]
                place ticsa_bitcell v child 0 0 parent ${x}um ${y}um
            } else {
                set y [format %.3f [rowBase $row $base]]
                place ticsa_bitcell child 0 0 parent ${x}um ${y}um
            }
        }
        place ticsa_array_edge_top child 0 0 parent ${x}um [format %.3f [rowBase 16 $base]]um
    }

    # SUPPLY BUSES
    # Each pair of rows has its own VDD rail or VSS line, so two Metal2 buses left of the first
    # column join them all: VDD through Via1, VSS through Via2.
    for {set row 0} {$row <= 16} {incr row 2} {
        set y [rowBase $row $base]
        box values -0.75um [expr {$y - 0.15}]um 0 [expr {$y + 0.15}]um
        paint m1
        box values -0.7um [expr {$y - 0.1}]um -0.5um [expr {$y + 0.1}]um
        paint via1
    }
    box values -0.75um [expr {[rowBase 0 $base] - 0.15}]um -0.45um [expr {[rowBase 16 $base] + 0.15}]um
    paint m2
    for {set row 1} {$row < 16} {incr row 2} {
        set y [rowBase $row $base]
        box values -1.35um [expr {$y - 0.1}]um 0 [expr {$y + 0.1}]um
        paint m3
        box values -1.3um [expr {$y - 0.1}]um -1.1um [expr {$y + 0.1}]um
        paint via2
    }
    box values -1.35um [expr {[rowBase 1 $base] - 0.15}]um -1.05um [expr {[rowBase 15 $base] + 0.15}]um
    paint m2
}

# A small patch of the pin's own metal gives each label a shape in the top cell.
proc pin {name layer x y} {
    box values [expr {$x - 0.08}]um [expr {$y - 0.08}]um [expr {$x + 0.08}]um [expr {$y + 0.08}]um
    paint $layer
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc wordPins {base} {
    for {set row 0} {$row < 16} {incr row} {
        pin WL$row m3 1.3 [strapHeight $row $base]
    }
}
