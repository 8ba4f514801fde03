proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

set file [open ticsa_bitcell.pitch]
lassign [read $file] width height strap
close $file

# Both ends of the array are VDD edges, where the cell closes its rail, well tie and well by
# itself, so the edge rows only keep the next block clear and carry the well and the bitlines.

# BOTTOM EDGE
# Between the array and the column slices. The slice's PCB0 line lies 0.16 um below its top
# edge, so 0.17 um keeps row 0's VDD rail 0.18 um (M1.b) from it. The well runs down to merge
# with the slice's precharge well.
set bottom 0.17
cellname create ticsa_array_edge_bottom
load ticsa_array_edge_bottom
rect nwell 0 0 $width $bottom
rect m2 0.68 0 0.9 $bottom
rect m2 1.7 0 1.92 $bottom
select top cell
writeall force ticsa_array_edge_bottom
gds write ticsa_array_edge_bottom.gds

# TOP EDGE
# The cell's well reaches 0.39 um past its VDD edge (NW.e around the well tie).
set top 0.39
cellname create ticsa_array_edge_top
load ticsa_array_edge_top
rect nwell 0 0 $width $top
select top cell
writeall force ticsa_array_edge_top
gds write ticsa_array_edge_top.gds

set file [open ticsa_array_edge.pitch w]
puts $file "$bottom $top"
close $file
quit -noprompt
