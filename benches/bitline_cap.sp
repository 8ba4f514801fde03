* Ticsa bitline capacitance, selected and half-selected, from a known charge
.include $ROOT/spice/ticsa_array.spice

vdd vdd 0 {vdd}

* ARRAY AND ONE SLICE, wordlines low
xarray bl0 bl1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ blb0 blb1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 ticsa_array
xslice bl0 blb0 bl1 blb1 pcb pcb s0 0 0 0 0 0 sa sab vdd 0 ticsa_slice
vs0 s0 0 {vdd}

* precharge on until 1 ns, then 10 uA for 1 ns out of BL0 (selected) and BL1 (half-selected)
vpcb pcb 0 pwl(0 0 0.9n 0 1n {vdd})
isel bl0 0 pwl(0 0 1.5n 0 1.51n 10u 2.5n 10u 2.51n 0)
ihalf bl1 0 pwl(0 0 1.5n 0 1.51n 10u 2.5n 10u 2.51n 0)

.option method=gear klu
.tran 10p 3n

.control
set num_threads=1
run
meas tran vsel_start find v(bl0) at=1.5n
meas tran vsel_end find v(bl0) at=2.8n
meas tran vhalf_start find v(bl1) at=1.5n
meas tran vhalf_end find v(bl1) at=2.8n
let charge = 10e-6 * 1.0e-9
let cbl_selected_ff = charge / (vsel_start - vsel_end) * 1e15
let cbl_half_ff = charge / (vhalf_start - vhalf_end) * 1e15
print cbl_selected_ff cbl_half_ff
.endc
.end
