* Ticsa 32 x 8 SRAM macro

.subckt ticsa CLK CE WE A0 A1 A2 A3 A4 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS

* INPUT REGISTERS
xrce cer CLK CE VDD VDD VSS sg13g2_dfrbpq_1
xrwe wer CLK WE VDD VDD VSS sg13g2_dfrbpq_1
xra0 ar0 ar0b CLK A0 VDD VDD VSS sg13g2_dfrbp_1
xra1 ar1 CLK A1 VDD VDD VSS sg13g2_dfrbpq_1
xra2 ar2 CLK A2 VDD VDD VSS sg13g2_dfrbpq_1
xra3 ar3 CLK A3 VDD VDD VSS sg13g2_dfrbpq_1
xra4 ar4 CLK A4 VDD VDD VSS sg13g2_dfrbpq_1
xrd0 dr0 CLK DIN0 VDD VDD VSS sg13g2_dfrbpq_1
xrd1 dr1 CLK DIN1 VDD VDD VSS sg13g2_dfrbpq_1
xrd2 dr2 CLK DIN2 VDD VDD VSS sg13g2_dfrbpq_1
xrd3 dr3 CLK DIN3 VDD VDD VSS sg13g2_dfrbpq_1
xrd4 dr4 CLK DIN4 VDD VDD VSS sg13g2_dfrbpq_1
xrd5 dr5 CLK DIN5 VDD VDD VSS sg13g2_dfrbpq_1
xrd6 dr6 CLK DIN6 VDD VDD VSS sg13g2_dfrbpq_1
xrd7 dr7 CLK DIN7 VDD VDD VSS sg13g2_dfrbpq_1

* COLUMN SELECT
* s0 picks the even column of each pair, s1 the odd one. Each carries 16 mux gates of 5 um and 42 um of
* wire, about 85 fF. They are driven side by side from Q and Q_N, so the newly selected column's enable
* has settled before ACC rises.
xsel0 s0 ar0 VDD VSS sg13g2_inv_8
xsel1 s1 ar0b VDD VSS sg13g2_inv_8
xws0 s0 VSS cparasitic c=9.2f
xws1 s1 VSS cparasitic c=9.2f

* PRECHARGE ENABLES
* Only the selected column's precharge turns off. The half-selected column stays clamped to VDD, so its
* cells cannot pull it down while the wordline is open.
xpc0 pcb0 acc s0 VDD VSS sg13g2_and2_2
xpc1 pcb1 acc s1 VDD VSS sg13g2_and2_2
xwpc0 pcb0 VSS cparasitic c=9.2f
xwpc1 pcb1 VSS cparasitic c=9.2f

* ROW DECODE
xpda ar1 ar2 pa0 pa1 pa2 pa3 VDD VSS ticsa_predecoder
xpdb ar3 ar4 pb0 pb1 pb2 pb3 VDD VSS ticsa_predecoder
xwpa0 pa0 VSS cparasitic c=12.8f
xwpa1 pa1 VSS cparasitic c=12.8f
xwpa2 pa2 VSS cparasitic c=12.8f
xwpa3 pa3 VSS cparasitic c=12.8f
xwpb0 pb0 VSS cparasitic c=12.8f
xwpb1 pb1 VSS cparasitic c=12.8f
xwpb2 pb2 VSS cparasitic c=12.8f
xwpb3 pb3 VSS cparasitic c=12.8f

xwl0 pa0 pb0 wlen wl0 VDD VSS ticsa_wldriver
xwl1 pa1 pb0 wlen wl1 VDD VSS ticsa_wldriver
xwl2 pa2 pb0 wlen wl2 VDD VSS ticsa_wldriver
xwl3 pa3 pb0 wlen wl3 VDD VSS ticsa_wldriver
xwl4 pa0 pb1 wlen wl4 VDD VSS ticsa_wldriver
xwl5 pa1 pb1 wlen wl5 VDD VSS ticsa_wldriver
xwl6 pa2 pb1 wlen wl6 VDD VSS ticsa_wldriver
xwl7 pa3 pb1 wlen wl7 VDD VSS ticsa_wldriver
xwl8 pa0 pb2 wlen wl8 VDD VSS ticsa_wldriver
xwl9 pa1 pb2 wlen wl9 VDD VSS ticsa_wldriver
xwl10 pa2 pb2 wlen wl10 VDD VSS ticsa_wldriver
xwl11 pa3 pb2 wlen wl11 VDD VSS ticsa_wldriver
xwl12 pa0 pb3 wlen wl12 VDD VSS ticsa_wldriver
xwl13 pa1 pb3 wlen wl13 VDD VSS ticsa_wldriver
xwl14 pa2 pb3 wlen wl14 VDD VSS ticsa_wldriver
xwl15 pa3 pb3 wlen wl15 VDD VSS ticsa_wldriver

* ARRAY
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS ticsa_array

* COLUMN SLICES
xslice0 bl0 blb0 bl1 blb1 pcb0 pcb1 s0 s1 iso sae wde dr0 sa0 sab0 VDD VSS ticsa_slice
xslice1 bl2 blb2 bl3 blb3 pcb0 pcb1 s0 s1 iso sae wde dr1 sa1 sab1 VDD VSS ticsa_slice
xslice2 bl4 blb4 bl5 blb5 pcb0 pcb1 s0 s1 iso sae wde dr2 sa2 sab2 VDD VSS ticsa_slice
xslice3 bl6 blb6 bl7 blb7 pcb0 pcb1 s0 s1 iso sae wde dr3 sa3 sab3 VDD VSS ticsa_slice
xslice4 bl8 blb8 bl9 blb9 pcb0 pcb1 s0 s1 iso sae wde dr4 sa4 sab4 VDD VSS ticsa_slice
xslice5 bl10 blb10 bl11 blb11 pcb0 pcb1 s0 s1 iso sae wde dr5 sa5 sab5 VDD VSS ticsa_slice
xslice6 bl12 blb12 bl13 blb13 pcb0 pcb1 s0 s1 iso sae wde dr6 sa6 sab6 VDD VSS ticsa_slice
xslice7 bl14 blb14 bl15 blb15 pcb0 pcb1 s0 s1 iso sae wde dr7 sa7 sab7 VDD VSS ticsa_slice

* OUTPUT LATCHES
xout0 sa0 sab0 sae DOUT0 VDD VSS ticsa_outlatch
xout1 sa1 sab1 sae DOUT1 VDD VSS ticsa_outlatch
xout2 sa2 sab2 sae DOUT2 VDD VSS ticsa_outlatch
xout3 sa3 sab3 sae DOUT3 VDD VSS ticsa_outlatch
xout4 sa4 sab4 sae DOUT4 VDD VSS ticsa_outlatch
xout5 sa5 sab5 sae DOUT5 VDD VSS ticsa_outlatch
xout6 sa6 sab6 sae DOUT6 VDD VSS ticsa_outlatch
xout7 sa7 sab7 sae DOUT7 VDD VSS ticsa_outlatch

* TIMING
* control lines run across the 8 slices on Metal3 (42 um at 0.22 fF/um); ACC stays local
xtiming CLK cer wer acc wlen iso sae wde VDD VSS ticsa_timing
xwiso iso VSS cparasitic c=9.2f
xwsae sae VSS cparasitic c=9.2f
xwwde wde VSS cparasitic c=9.2f
xwwlen wlen VSS cparasitic c=12.8f
.ends ticsa
