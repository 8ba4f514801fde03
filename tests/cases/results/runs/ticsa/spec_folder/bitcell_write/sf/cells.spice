.subckt ticsa_bitcell bl blb wl
.ends
