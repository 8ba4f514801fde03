* Ticsa bitcell held in a read, both bitlines and the word line at VDD, both stored values

vdd vdd 0 {vdd}
vwl wl 0 pwl(0 0 50p {vdd})
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}

* Q low in x0, so BL carries its read current; Q high in x1, so BLB does
x0 bl0 blb0 wl vdd 0 ticsa_bitcell
x1 bl1 blb1 wl vdd 0 ticsa_bitcell
.ic v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)={vdd} v(x1.qb)=0

.control
set num_threads=1
save v(vdd) i(vbl0) i(vblb1) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb)
tran 1p 2n

* a failed measure keeps the old value, so each starts where its row fails
let supply = 100
let i0 = 0
let i1 = 0
let bump0 = 10
let bump1 = 10
meas tran supply find v(vdd) at=1.9n
meas tran i0 find i(vbl0) at=1.9n
meas tran i1 find i(vblb1) at=1.9n
meas tran bump0 max v(x0.q) from=0.1n to=2n
meas tran bump1 max v(x1.qb) from=0.1n to=2n

* held is 1 only if both cells end with their stored value more than VDD/2 apart
let last = length(v(x0.q)) - 1
let margin0 = v(x0.qb)[last] - v(x0.q)[last]
let margin1 = v(x1.q)[last] - v(x1.qb)[last]
let held = 1
if margin0 < supply / 2
  let held = 0
end
if margin1 < supply / 2
  let held = 0
end

* the weaker read current and the higher bump of the two
let iworst = i0
if i1 > i0
  let iworst = i1
end
let bump = bump0
if bump1 > bump0
  let bump = bump1
end
let iread_ua = -1e6 * iworst
let bump_mv = 1e3 * bump
print iread_ua bump_mv held
.endc
.end
