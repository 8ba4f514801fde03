.subckt ticsa_slice bl blb
.ends
.subckt sg13g2_inv_1 a y
.ends
.subckt ticsa_timing clk sae
.ends
.subckt ticsa_bitcell bl blb wl
.ends
