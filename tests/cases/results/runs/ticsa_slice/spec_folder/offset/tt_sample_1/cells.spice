.subckt ticsa_slice bl blb
.ends
