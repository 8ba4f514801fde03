* Ticsa standby leakage: clock stopped low, then stopped high, wordlines low, precharge on
.include $ROOT/spice/ticsa_array.spice
.include $ROOT/spice/ticsa.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/stimulus/leakage_stimulus.spice
.include $ROOT/benches/stimulus/cell_nodes.spice

* An idle clock at 10 ns and 67 ns stopped low, then an idle edge at 82 ns and 40 ns stopped high. Each
* window starts 20 ns or more after the last clock edge, where the current lies within 0.1% of its settled
* value. Taken from a transient because a failed operating point goes unseen.
* noopiter goes straight to gmin stepping. From the .ic start the plain Newton solve fails after about 100
* full iterations, and gmin stepping finds the same operating point with or without it.
.option method=gear klu noopiter
.tran 10p {tstop} 40n 200p

.control
set num_threads=1
set filetype=ascii
save i(vdd) v(vdd)
run
meas tran ilow avg i(vdd) from=60n to=80n
meas tran ihigh avg i(vdd) from=102n to=122n
let ileak_low_ua = -ilow * 1e6
let ileak_high_ua = -ihigh * 1e6
let ileak_ua = ileak_low_ua
if ileak_high_ua > ileak_low_ua
  let ileak_ua = ileak_high_ua
end
print ileak_low_ua
print ileak_high_ua
print ileak_ua
write cells.raw
.endc
.end
