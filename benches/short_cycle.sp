* Ticsa random reads and writes at the shortest cycle of the timed model at ss, 1.08 V, 125 C
.include $ROOT/spice/ticsa_array.spice
.include $ROOT/spice/ticsa.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/stimulus/short_cycle_stimulus.spice

* the read bench's solver settings, so that access compares with it
.option method=gear klu
.tran 10p {tstop} 0 50p

.control
set num_threads=1
set filetype=ascii
save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run
rusage everything
let wl0 = v(xdut.wl0)
let wl1 = v(xdut.wl1)
let wl2 = v(xdut.wl2)
let wl3 = v(xdut.wl3)
let wl4 = v(xdut.wl4)
let wl5 = v(xdut.wl5)
let wl6 = v(xdut.wl6)
let wl7 = v(xdut.wl7)
let wl8 = v(xdut.wl8)
let wl9 = v(xdut.wl9)
let wl10 = v(xdut.wl10)
let wl11 = v(xdut.wl11)
let wl12 = v(xdut.wl12)
let wl13 = v(xdut.wl13)
let wl14 = v(xdut.wl14)
let wl15 = v(xdut.wl15)
write short_cycle.raw clk vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc
.end
