* Ticsa pattern: checkerboard and inverse over all 32 words at 100 MHz
.include $ROOT/spice/ticsa_array.spice
.include $ROOT/spice/ticsa.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/stimulus/pattern_stimulus.spice

* Trapezoidal with a 200 ps largest step, where the other decks take gear and 50 ps. The rows of this bench
* count errors only, and the longer step lets the idle part of each 10 ns cycle pass in a quarter of the
* points. At the default reltol a mismatch sample stopped on the time step, as gear did before.
.option method=trap klu noopiter reltol=5e-4
.tran 10p {tstop} 0 200p

.control
set num_threads=1
set filetype=ascii
save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run
rusage everything
write pattern.raw
.endc
.end
