* Ticsa standby leakage: clock stopped low, wordlines low, precharge on
.include $ROOT/spice/ticsa_array.spice
.include $ROOT/spice/ticsa.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/leakage_stimulus.spice
.include $ROOT/benches/cell_nodes.spice

* one idle clock at 10 ns, then 60 ns stopped; taken from a transient because a failed operating point goes unseen
* noopiter goes straight to gmin stepping. From the .ic start the plain Newton solve fails after about 100
* full iterations, and gmin stepping finds the same operating point with or without it.
.option method=gear klu noopiter
.tran 10p 80n 40n 200p

.control
set num_threads=1
set filetype=ascii
save i(vdd) v(vdd)
run
meas tran iavg avg i(vdd) from=60n to=80n
let ileak_ua = -iavg * 1e6
print ileak_ua
write cells.raw
.endc
.end
