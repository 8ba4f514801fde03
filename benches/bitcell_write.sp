* Ticsa bitcell write of both values, cell alone with its bitline load

* SUPPLIES AND STIMULUS
vdd vdd 0 {vdd}
vwe we 0 pwl(0 0 0.1n 0 0.2n {vdd})
vwlsrc wlsrc 0 pwl(0 0 0.25n 0 0.35n {vdd} 0.75n {vdd} 0.85n 0)
rwl wlsrc wl 1k

* WRITE 0, cell starts at Q = 1
* The bench NMOS stands in for the write pass gate and mux in series
xa bla blba wl vdd 0 ticsa_bitcell
xcbla bla 0 cparasitic c=45f
xcblba blba 0 cparasitic c=45f
xdrva bla we 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ic v(xa.q)={vdd} v(xa.qb)=0 v(bla)={vdd} v(blba)={vdd}

* WRITE 1, cell starts at Q = 0
xb blb blbb wl vdd 0 ticsa_bitcell
xcblb blb 0 cparasitic c=45f
xcblbb blbb 0 cparasitic c=45f
xdrvb blbb we 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ic v(xb.q)=0 v(xb.qb)={vdd} v(blb)={vdd} v(blbb)={vdd}

.control
set num_threads=1
save v(vdd) v(wl) v(xa.q) v(xa.qb) v(xb.q) v(xb.qb) v(bla) v(blbb)
tran 1p 1.5n

let vhalf = 0
meas tran vhalf find v(vdd) at=0.1n
let vhalf = vhalf / 2
let twl = -1
let tx0 = -1
let tx1 = -1
meas tran twl when v(wl)=vhalf rise=1
meas tran tx0 when v(xa.q)=v(xa.qb) cross=1
meas tran tx1 when v(xb.q)=v(xb.qb) cross=1
let qa = v(xa.q)[length(v(xa.q)) - 1] - v(xa.qb)[length(v(xa.q)) - 1]
let qb = v(xb.q)[length(v(xb.q)) - 1] - v(xb.qb)[length(v(xb.q)) - 1]

* a failed measure leaves -1, which counts as no flip
let ok0 = (twl gt 0) and (tx0 gt 0) and (qa lt 0)
let ok1 = (twl gt 0) and (tx1 gt 0) and (qb gt 0)
let write0_ns = -1
let write1_ns = -1
if ok0
  let write0_ns = (tx0 - twl) * 1e9
end
if ok1
  let write1_ns = (tx1 - twl) * 1e9
end
let flipped = ok0 and ok1
let write_ns = -1
if flipped
  let write_ns = write0_ns
  if write1_ns gt write0_ns
    let write_ns = write1_ns
  end
end
echo "flipped0 = $&ok0"
echo "flipped1 = $&ok1"
echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
echo "flipped = $&flipped"
echo "write_ns = $&write_ns"
.endc
.end
