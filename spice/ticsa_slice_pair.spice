.subckt ticsa_slice_pair BL0_A BLB0_A BL1_A BLB1_A BL0_B BLB0_B BL1_B BLB1_B PCB0 PCB1 S0 S1 ISO SAE WDE
+ DIN_A SA_A SAB_A DIN_B SA_B SAB_B VDD VSS
XA BL0_A BLB0_A BL1_A BLB1_A PCB0 PCB1 S0 S1 ISO SAE WDE DIN_A SA_A SAB_A VDD VSS ticsa_slice
XB BL0_B BLB0_B BL1_B BLB1_B PCB0 PCB1 S0 S1 ISO SAE WDE DIN_B SA_B SAB_B VDD VSS ticsa_slice
.ends
