.subckt ticsa_junction BL0_A BLB0_A BL1_A BLB1_A BL0_B BLB0_B BL1_B BLB1_B PCB0 PCB1 S0 S1 ISO SAE WDE DIN_A SA_A SAB_A DIN_B SA_B SAB_B
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* SLICES
XS BL0_A BLB0_A BL1_A BLB1_A BL0_B BLB0_B BL1_B BLB1_B PCB0 PCB1 S0 S1 ISO SAE WDE
+ DIN_A SA_A SAB_A DIN_B SA_B SAB_B VDD VSS ticsa_slice_pair
* COLUMNS
xr0c0 BL0_A BLB0_A WL0 VDD VSS ticsa_bitcell
xr0c1 BL1_A BLB1_A WL0 VDD VSS ticsa_bitcell
xr0c2 BL0_B BLB0_B WL0 VDD VSS ticsa_bitcell
xr0c3 BL1_B BLB1_B WL0 VDD VSS ticsa_bitcell
xr1c0 BL0_A BLB0_A WL1 VDD VSS ticsa_bitcell
xr1c1 BL1_A BLB1_A WL1 VDD VSS ticsa_bitcell
xr1c2 BL0_B BLB0_B WL1 VDD VSS ticsa_bitcell
xr1c3 BL1_B BLB1_B WL1 VDD VSS ticsa_bitcell
xr2c0 BL0_A BLB0_A WL2 VDD VSS ticsa_bitcell
xr2c1 BL1_A BLB1_A WL2 VDD VSS ticsa_bitcell
xr2c2 BL0_B BLB0_B WL2 VDD VSS ticsa_bitcell
xr2c3 BL1_B BLB1_B WL2 VDD VSS ticsa_bitcell
xr3c0 BL0_A BLB0_A WL3 VDD VSS ticsa_bitcell
xr3c1 BL1_A BLB1_A WL3 VDD VSS ticsa_bitcell
xr3c2 BL0_B BLB0_B WL3 VDD VSS ticsa_bitcell
xr3c3 BL1_B BLB1_B WL3 VDD VSS ticsa_bitcell
xr4c0 BL0_A BLB0_A WL4 VDD VSS ticsa_bitcell
xr4c1 BL1_A BLB1_A WL4 VDD VSS ticsa_bitcell
xr4c2 BL0_B BLB0_B WL4 VDD VSS ticsa_bitcell
xr4c3 BL1_B BLB1_B WL4 VDD VSS ticsa_bitcell
xr5c0 BL0_A BLB0_A WL5 VDD VSS ticsa_bitcell
xr5c1 BL1_A BLB1_A WL5 VDD VSS ticsa_bitcell
xr5c2 BL0_B BLB0_B WL5 VDD VSS ticsa_bitcell
xr5c3 BL1_B BLB1_B WL5 VDD VSS ticsa_bitcell
xr6c0 BL0_A BLB0_A WL6 VDD VSS ticsa_bitcell
xr6c1 BL1_A BLB1_A WL6 VDD VSS ticsa_bitcell
xr6c2 BL0_B BLB0_B WL6 VDD VSS ticsa_bitcell
xr6c3 BL1_B BLB1_B WL6 VDD VSS ticsa_bitcell
xr7c0 BL0_A BLB0_A WL7 VDD VSS ticsa_bitcell
xr7c1 BL1_A BLB1_A WL7 VDD VSS ticsa_bitcell
xr7c2 BL0_B BLB0_B WL7 VDD VSS ticsa_bitcell
xr7c3 BL1_B BLB1_B WL7 VDD VSS ticsa_bitcell
xr8c0 BL0_A BLB0_A WL8 VDD VSS ticsa_bitcell
xr8c1 BL1_A BLB1_A WL8 VDD VSS ticsa_bitcell
xr8c2 BL0_B BLB0_B WL8 VDD VSS ticsa_bitcell
xr8c3 BL1_B BLB1_B WL8 VDD VSS ticsa_bitcell
xr9c0 BL0_A BLB0_A WL9 VDD VSS ticsa_bitcell
xr9c1 BL1_A BLB1_A WL9 VDD VSS ticsa_bitcell
xr9c2 BL0_B BLB0_B WL9 VDD VSS ticsa_bitcell
xr9c3 BL1_B BLB1_B WL9 VDD VSS ticsa_bitcell
xr10c0 BL0_A BLB0_A WL10 VDD VSS ticsa_bitcell
xr10c1 BL1_A BLB1_A WL10 VDD VSS ticsa_bitcell
xr10c2 BL0_B BLB0_B WL10 VDD VSS ticsa_bitcell
xr10c3 BL1_B BLB1_B WL10 VDD VSS ticsa_bitcell
xr11c0 BL0_A BLB0_A WL11 VDD VSS ticsa_bitcell
xr11c1 BL1_A BLB1_A WL11 VDD VSS ticsa_bitcell
xr11c2 BL0_B BLB0_B WL11 VDD VSS ticsa_bitcell
xr11c3 BL1_B BLB1_B WL11 VDD VSS ticsa_bitcell
xr12c0 BL0_A BLB0_A WL12 VDD VSS ticsa_bitcell
xr12c1 BL1_A BLB1_A WL12 VDD VSS ticsa_bitcell
xr12c2 BL0_B BLB0_B WL12 VDD VSS ticsa_bitcell
xr12c3 BL1_B BLB1_B WL12 VDD VSS ticsa_bitcell
xr13c0 BL0_A BLB0_A WL13 VDD VSS ticsa_bitcell
xr13c1 BL1_A BLB1_A WL13 VDD VSS ticsa_bitcell
xr13c2 BL0_B BLB0_B WL13 VDD VSS ticsa_bitcell
xr13c3 BL1_B BLB1_B WL13 VDD VSS ticsa_bitcell
xr14c0 BL0_A BLB0_A WL14 VDD VSS ticsa_bitcell
xr14c1 BL1_A BLB1_A WL14 VDD VSS ticsa_bitcell
xr14c2 BL0_B BLB0_B WL14 VDD VSS ticsa_bitcell
xr14c3 BL1_B BLB1_B WL14 VDD VSS ticsa_bitcell
xr15c0 BL0_A BLB0_A WL15 VDD VSS ticsa_bitcell
xr15c1 BL1_A BLB1_A WL15 VDD VSS ticsa_bitcell
xr15c2 BL0_B BLB0_B WL15 VDD VSS ticsa_bitcell
xr15c3 BL1_B BLB1_B WL15 VDD VSS ticsa_bitcell
.ends
