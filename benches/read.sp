* Ticsa read: farthest row, opposing background, opposite value written in the same column just before
.include $ROOT/spice/ticsa_array.spice
.include $ROOT/spice/ticsa.spice
.include $ROOT/benches/drivers.spice
.include $ROOT/benches/stimulus/read_stimulus.spice

* noopiter goes straight to gmin stepping. From the .ic start the plain Newton solve fails after about 100
* full iterations, and gmin stepping finds the same operating point with or without it.
* The 10 aF shunt on every node is the fragment deck's remedy for a time-step stop that follows the order of
* the equations: one mismatch sample at ff, 1.08 V, 125 C stopped at 18.8 ns without it.
.option method=gear klu noopiter cshunt=1e-17
.tran 10p {tstop} 0 50p

.control
set num_threads=1
set filetype=ascii
save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xdut.sae)
+ v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
+ v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
+ v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
+ v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
+ v(xdut.iso) v(xdut.wde) v(xdut.pcb0) v(xdut.pcb1) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13)
+ v(xdut.sa0) v(xdut.sab0) v(xdut.sa1) v(xdut.sab1) v(xdut.sa2) v(xdut.sab2) v(xdut.sa3) v(xdut.sab3)
+ v(xdut.sa4) v(xdut.sab4) v(xdut.sa5) v(xdut.sab5) v(xdut.sa6) v(xdut.sab6) v(xdut.sa7) v(xdut.sab7)
+ v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb)
+ v(xdut.xslice3.dl) v(xdut.xslice3.dlb) v(xdut.xslice4.dl) v(xdut.xslice4.dlb) v(xdut.xslice5.dl) v(xdut.xslice5.dlb)
+ v(xdut.xslice6.dl) v(xdut.xslice6.dlb) v(xdut.xslice7.dl) v(xdut.xslice7.dlb)
+ v(xdut.xarray.xr14c0.q) v(xdut.xarray.xr14c0.qb) v(xdut.xarray.xr14c2.q) v(xdut.xarray.xr14c2.qb)
+ v(xdut.xarray.xr14c4.q) v(xdut.xarray.xr14c4.qb) v(xdut.xarray.xr14c6.q) v(xdut.xarray.xr14c6.qb)
+ v(xdut.xarray.xr14c8.q) v(xdut.xarray.xr14c8.qb) v(xdut.xarray.xr14c10.q) v(xdut.xarray.xr14c10.qb)
+ v(xdut.xarray.xr14c12.q) v(xdut.xarray.xr14c12.qb) v(xdut.xarray.xr14c14.q) v(xdut.xarray.xr14c14.qb)
+ v(xdut.xarray.xr14c1.q) v(xdut.xarray.xr14c1.qb) v(xdut.xarray.xr14c3.q) v(xdut.xarray.xr14c3.qb)
+ v(xdut.xarray.xr14c5.q) v(xdut.xarray.xr14c5.qb) v(xdut.xarray.xr14c7.q) v(xdut.xarray.xr14c7.qb)
+ v(xdut.xarray.xr14c9.q) v(xdut.xarray.xr14c9.qb) v(xdut.xarray.xr14c11.q) v(xdut.xarray.xr14c11.qb)
+ v(xdut.xarray.xr14c13.q) v(xdut.xarray.xr14c13.qb) v(xdut.xarray.xr14c15.q) v(xdut.xarray.xr14c15.qb)
run
let iso = v(xdut.iso)
let wde = v(xdut.wde)
let pcb0 = v(xdut.pcb0)
let pcb1 = v(xdut.pcb1)
let wl14 = v(xdut.wl14)
let wl15 = v(xdut.wl15)
let sa = v(xdut.sa0)
let sab = v(xdut.sab0)
let dl = v(xdut.xslice0.dl)
let dlb = v(xdut.xslice0.dlb)
let sae = v(xdut.sae)
let bl0 = v(xdut.bl0)
let bl1 = v(xdut.bl1)
let bl2 = v(xdut.bl2)
let bl3 = v(xdut.bl3)
let bl4 = v(xdut.bl4)
let bl5 = v(xdut.bl5)
let bl6 = v(xdut.bl6)
let bl7 = v(xdut.bl7)
let bl8 = v(xdut.bl8)
let bl9 = v(xdut.bl9)
let bl10 = v(xdut.bl10)
let bl11 = v(xdut.bl11)
let bl12 = v(xdut.bl12)
let bl13 = v(xdut.bl13)
let bl14 = v(xdut.bl14)
let bl15 = v(xdut.bl15)
let blb0 = v(xdut.blb0)
let blb1 = v(xdut.blb1)
let blb2 = v(xdut.blb2)
let blb3 = v(xdut.blb3)
let blb4 = v(xdut.blb4)
let blb5 = v(xdut.blb5)
let blb6 = v(xdut.blb6)
let blb7 = v(xdut.blb7)
let blb8 = v(xdut.blb8)
let blb9 = v(xdut.blb9)
let blb10 = v(xdut.blb10)
let blb11 = v(xdut.blb11)
let blb12 = v(xdut.blb12)
let blb13 = v(xdut.blb13)
let blb14 = v(xdut.blb14)
let blb15 = v(xdut.blb15)
write read.raw clk vdd sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ iso wde pcb0 pcb1 wl14 wl15 sa sab dl dlb
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13)
+ v(xdut.sa0) v(xdut.sab0) v(xdut.sa1) v(xdut.sab1) v(xdut.sa2) v(xdut.sab2) v(xdut.sa3) v(xdut.sab3)
+ v(xdut.sa4) v(xdut.sab4) v(xdut.sa5) v(xdut.sab5) v(xdut.sa6) v(xdut.sab6) v(xdut.sa7) v(xdut.sab7)
+ v(xdut.xslice0.dl) v(xdut.xslice0.dlb) v(xdut.xslice1.dl) v(xdut.xslice1.dlb) v(xdut.xslice2.dl) v(xdut.xslice2.dlb)
+ v(xdut.xslice3.dl) v(xdut.xslice3.dlb) v(xdut.xslice4.dl) v(xdut.xslice4.dlb) v(xdut.xslice5.dl) v(xdut.xslice5.dlb)
+ v(xdut.xslice6.dl) v(xdut.xslice6.dlb) v(xdut.xslice7.dl) v(xdut.xslice7.dlb)
+ v(xdut.xarray.xr14c0.q) v(xdut.xarray.xr14c0.qb) v(xdut.xarray.xr14c2.q) v(xdut.xarray.xr14c2.qb)
+ v(xdut.xarray.xr14c4.q) v(xdut.xarray.xr14c4.qb) v(xdut.xarray.xr14c6.q) v(xdut.xarray.xr14c6.qb)
+ v(xdut.xarray.xr14c8.q) v(xdut.xarray.xr14c8.qb) v(xdut.xarray.xr14c10.q) v(xdut.xarray.xr14c10.qb)
+ v(xdut.xarray.xr14c12.q) v(xdut.xarray.xr14c12.qb) v(xdut.xarray.xr14c14.q) v(xdut.xarray.xr14c14.qb)
+ v(xdut.xarray.xr14c1.q) v(xdut.xarray.xr14c1.qb) v(xdut.xarray.xr14c3.q) v(xdut.xarray.xr14c3.qb)
+ v(xdut.xarray.xr14c5.q) v(xdut.xarray.xr14c5.qb) v(xdut.xarray.xr14c7.q) v(xdut.xarray.xr14c7.qb)
+ v(xdut.xarray.xr14c9.q) v(xdut.xarray.xr14c9.qb) v(xdut.xarray.xr14c11.q) v(xdut.xarray.xr14c11.qb)
+ v(xdut.xarray.xr14c13.q) v(xdut.xarray.xr14c13.qb) v(xdut.xarray.xr14c15.q) v(xdut.xarray.xr14c15.qb)
.endc
.end
