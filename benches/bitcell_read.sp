* Ticsa bitcell read current, bitline and wordline held at VDD

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdd 0 ticsa_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
save i(vbl) v(xcell.q)
tran 1p 1n
meas tran ibl find i(vbl) at=0.9n
meas tran q_low_v find v(xcell.q) at=0.9n
let iread_ua = -ibl * 1e6
print iread_ua
.endc
.end
