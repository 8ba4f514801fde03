* Ticsa supply current: alternating write and read at 100 MHz
.include $ROOT/spice/ticsa_array.spice
.include $ROOT/spice/ticsa.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/stimulus/current_stimulus.spice
.include $ROOT/benches/stimulus/cell_nodes.spice

* the first (idle) cycle is start-up and the nanosecond after the last cycle is margin, so both are left out
* noopiter goes straight to gmin stepping. From the .ic start the plain Newton solve fails after about 100
* full iterations, and gmin stepping finds the same operating point with or without it.
.option method=gear klu noopiter
.tran 10p {tstop} 20n 50p

.control
set num_threads=1
set filetype=ascii
save i(vdd) v(vdd)
run
let tend = time[length(time) - 1] - 1n
meas tran iavg avg i(vdd) from=20n to=$&tend
let idd_ua = -iavg * 1e6
print idd_ua
write cells.raw
.endc
.end
