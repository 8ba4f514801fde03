* Ticsa self-timed control at the 5 ns self-test clock, loaded as in the macro
.include $ROOT/benches/stimulus/timing_stimulus.spice

vbench vbench 0 {vdd}
vdd vdd 0 {vdd}

* CLOCK AND REGISTERS
xbclk clk clk_in vbench 0 sg13g2_buf_1
xbce ce ce_in vbench 0 sg13g2_buf_1
xbwe we we_in vbench 0 sg13g2_buf_1
xba0 a0 a0_in vbench 0 sg13g2_buf_1
xrce cer clk ce vdd vdd 0 sg13g2_dfrbpq_1
xrwe wer clk we vdd vdd 0 sg13g2_dfrbpq_1
xra0 ar0 ar0b clk a0 vdd vdd 0 sg13g2_dfrbp_1

xdut clk cer wer acc wlen iso sae wde vdd 0 ticsa_timing
* Start with the one-shot reset. Left free, the operating point can settle on the latch's balance point,
* which then sets several ns later and clears only at the first clock edge, so that edge is lost.
.ic v(xdut.go)=0

* COLUMN SELECT AND PRECHARGE ENABLES
* The mux devices sit with every channel terminal at VDD, where the precharged lines hold them.
xsel0 s0 ar0 vdd 0 sg13g2_inv_8
xsel1 s1 ar0b vdd 0 sg13g2_inv_8
xws0 s0 0 cparasitic c=9.2f
xws1 s1 0 cparasitic c=9.2f
xmux0 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xmux1 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xmux2 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xmux3 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xmux4 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xmux5 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xmux6 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xmux7 vdd vdd vdd vdd vdd vdd s0 s1 vdd 0 ticsa_colmux
xpc0 pcb0 acc s0 vdd 0 sg13g2_and2_2
xpc1 pcb1 acc s1 vdd 0 sg13g2_and2_2
xwpc0 pcb0 0 cparasitic c=9.2f
xwpc1 pcb1 0 cparasitic c=9.2f
xwiso iso 0 cparasitic c=9.2f
xwsae sae 0 cparasitic c=9.2f
xwwde wde 0 cparasitic c=9.2f
xwwlen wlen 0 cparasitic c=12.8f

* ROW DRIVERS, row 0 addressed
xwl0 vdd vdd wlen wl0 vdd 0 ticsa_wldriver
xwl1 0 vdd wlen wl1 vdd 0 ticsa_wldriver
xwl2 0 vdd wlen wl2 vdd 0 ticsa_wldriver
xwl3 0 vdd wlen wl3 vdd 0 ticsa_wldriver
xwl4 vdd 0 wlen wl4 vdd 0 ticsa_wldriver
xwl5 0 0 wlen wl5 vdd 0 ticsa_wldriver
xwl6 0 0 wlen wl6 vdd 0 ticsa_wldriver
xwl7 0 0 wlen wl7 vdd 0 ticsa_wldriver
xwl8 vdd 0 wlen wl8 vdd 0 ticsa_wldriver
xwl9 0 0 wlen wl9 vdd 0 ticsa_wldriver
xwl10 0 0 wlen wl10 vdd 0 ticsa_wldriver
xwl11 0 0 wlen wl11 vdd 0 ticsa_wldriver
xwl12 vdd 0 wlen wl12 vdd 0 ticsa_wldriver
xwl13 0 0 wlen wl13 vdd 0 ticsa_wldriver
xwl14 0 0 wlen wl14 vdd 0 ticsa_wldriver
xwl15 0 0 wlen wl15 vdd 0 ticsa_wldriver
* 32 access gates and the wire of 16 extracted cells
cwl0 wl0 0 23.1f

* SENSE AND WRITE LOADS, one slice of each kind per bit
xsa0 dl0 dlb0 iso sae sa0 sab0 vdd 0 ticsa_senseamp
xsa1 dl1 dlb1 iso sae sa1 sab1 vdd 0 ticsa_senseamp
xsa2 dl2 dlb2 iso sae sa2 sab2 vdd 0 ticsa_senseamp
xsa3 dl3 dlb3 iso sae sa3 sab3 vdd 0 ticsa_senseamp
xsa4 dl4 dlb4 iso sae sa4 sab4 vdd 0 ticsa_senseamp
xsa5 dl5 dlb5 iso sae sa5 sab5 vdd 0 ticsa_senseamp
xsa6 dl6 dlb6 iso sae sa6 sab6 vdd 0 ticsa_senseamp
xsa7 dl7 dlb7 iso sae sa7 sab7 vdd 0 ticsa_senseamp
xwd0 vdd wde dl0 dlb0 vdd 0 ticsa_writedriver
xwd1 vdd wde dl1 dlb1 vdd 0 ticsa_writedriver
xwd2 vdd wde dl2 dlb2 vdd 0 ticsa_writedriver
xwd3 vdd wde dl3 dlb3 vdd 0 ticsa_writedriver
xwd4 vdd wde dl4 dlb4 vdd 0 ticsa_writedriver
xwd5 vdd wde dl5 dlb5 vdd 0 ticsa_writedriver
xwd6 vdd wde dl6 dlb6 vdd 0 ticsa_writedriver
xwd7 vdd wde dl7 dlb7 vdd 0 ticsa_writedriver
xpr0 dl0 dlb0 pcb0 vdd ticsa_precharge
xpr1 dl1 dlb1 pcb0 vdd ticsa_precharge
xpr2 dl2 dlb2 pcb0 vdd ticsa_precharge
xpr3 dl3 dlb3 pcb0 vdd ticsa_precharge
xpr4 dl4 dlb4 pcb0 vdd ticsa_precharge
xpr5 dl5 dlb5 pcb0 vdd ticsa_precharge
xpr6 dl6 dlb6 pcb0 vdd ticsa_precharge
xpr7 dl7 dlb7 pcb0 vdd ticsa_precharge
xhalf0 h0 hb0 pcb1 vdd ticsa_precharge
xhalf1 h1 hb1 pcb1 vdd ticsa_precharge
xhalf2 h2 hb2 pcb1 vdd ticsa_precharge
xhalf3 h3 hb3 pcb1 vdd ticsa_precharge
xhalf4 h4 hb4 pcb1 vdd ticsa_precharge
xhalf5 h5 hb5 pcb1 vdd ticsa_precharge
xhalf6 h6 hb6 pcb1 vdd ticsa_precharge
xhalf7 h7 hb7 pcb1 vdd ticsa_precharge

* OUTPUT LATCHES, each with its DOUT load
xol0 sa0 sab0 sae q0 vdd 0 ticsa_outlatch
xol1 sa1 sab1 sae q1 vdd 0 ticsa_outlatch
xol2 sa2 sab2 sae q2 vdd 0 ticsa_outlatch
xol3 sa3 sab3 sae q3 vdd 0 ticsa_outlatch
xol4 sa4 sab4 sae q4 vdd 0 ticsa_outlatch
xol5 sa5 sab5 sae q5 vdd 0 ticsa_outlatch
xol6 sa6 sab6 sae q6 vdd 0 ticsa_outlatch
xol7 sa7 sab7 sae q7 vdd 0 ticsa_outlatch
xq0 y0 q0 vbench 0 sg13g2_inv_1
xq1 y1 q1 vbench 0 sg13g2_inv_1
xq2 y2 q2 vbench 0 sg13g2_inv_1
xq3 y3 q3 vbench 0 sg13g2_inv_1
xq4 y4 q4 vbench 0 sg13g2_inv_1
xq5 y5 q5 vbench 0 sg13g2_inv_1
xq6 y6 q6 vbench 0 sg13g2_inv_1
xq7 y7 q7 vbench 0 sg13g2_inv_1
xwq0 q0 0 cparasitic c=10f
xwq1 q1 0 cparasitic c=10f
xwq2 q2 0 cparasitic c=10f
xwq3 q3 0 cparasitic c=10f
xwq4 q4 0 cparasitic c=10f
xwq5 q5 0 cparasitic c=10f
xwq6 q6 0 cparasitic c=10f
xwq7 q7 0 cparasitic c=10f

.option method=gear klu
* a 20 ps largest step resolves the orders of the precharge, ISO, SAE and WDE edges to within 4 ps of a 10 ps one
.tran 10p {tstop} 0 20p

.control
set num_threads=1
set filetype=ascii
save v(clk) v(vdd) v(acc) v(wlen) v(iso) v(sae) v(wde) v(pcb0) v(pcb1) v(xdut.rbl)
run
write timing.raw
.endc
.end
