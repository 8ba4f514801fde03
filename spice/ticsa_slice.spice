.subckt ticsa_slice BL0 BLB0 BL1 BLB1 PCB0 PCB1 S0 S1 ISO SAE WDE DIN SA SAB VDD VSS

* PRECHARGE AND EQUALIZER
* each column has its own enable, so the half-selected column stays precharged through an access
Xprecharge0 BL0 BLB0 PCB0 VDD ticsa_precharge
Xprecharge1 BL1 BLB1 PCB1 VDD ticsa_precharge

* COLUMN MUX
Xmux BL0 BLB0 BL1 BLB1 DL DLB S0 S1 VDD VSS ticsa_colmux

* SENSE AND WRITE
Xsense DL DLB ISO SAE SA SAB VDD VSS ticsa_senseamp
Xwrite DIN WDE DL DLB VDD VSS ticsa_writedriver

.ends
