* Ticsa fragment: bit-order words at 100 MHz, March C- fragment at the 5 ns self-test clock
.include $ROOT/spice/ticsa_array.spice
.include $ROOT/spice/ticsa.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/stimulus/fragment_stimulus.spice

* Trapezoidal as in the pattern deck, whose tail this sequence was, at the same tighter reltol because at
* the default the fs run stopped on the time step. A 10 aF shunt on every node lets the second mismatch
* sample pass the point where it stopped as SAE fired.
.option method=trap klu noopiter reltol=5e-4 cshunt=1e-17
.tran 10p {tstop} 0 50p

.control
set num_threads=1
set filetype=ascii
save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run
rusage everything
write fragment.raw
.endc
.end
