Ticsa sense amplifier input offset

* SUPPLY
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* CONTROLS
Vpcb pcb_source 0 PULSE(0 {vdd} 0.2n 100p 100p 10n 20n)
Viso iso_source 0 PULSE(0 {vdd} 1.0n 100p 100p 10n 20n)
Vsae sae_source 0 PULSE(0 {vdd} 1.1n 100p 100p 10n 20n)
Rpcb pcb_source pcb 500
Riso iso_source iso 500
Rsae sae_source sae 500
Vs0 s0 0 {vdd}
Vs1 s1 0 0
Vwde wde 0 0
Vdin din 0 0

* SLICE
Xslice bl0 blb0 bl1 blb1 pcb vss s0 s1 iso sae wde din sa sab vdd vss ticsa_slice

* BITLINES
* Column 0 is read. Each of its lines is pulled 0.4 ns after precharge ends to VDD less
* its drop through 2k, which settles the lines, data lines and latch nodes before ISO.
Vdrop_bl bl0_source vdd PULSE(0 0 0.4n 100p 100p 10n 20n)
Vdrop_blb blb0_source vdd PULSE(0 0 0.4n 100p 100p 10n 20n)
Rbl0 bl0_source bl0 2k
Rblb0 blb0_source blb0 2k
XCbl0 bl0 vss cparasitic C=25f
XCblb0 blb0 vss cparasitic C=25f
XCbl1 bl1 vss cparasitic C=25f
XCblb1 blb1 vss cparasitic C=25f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(sa) v(sab)
setplot const
let lower = -0.06
let upper = 0.06
let failures = 0
let step = 0

* BISECTION
* A run that stops short of its end time leaves the result unprinted rather than
* guessing a side. A latch still unresolved at 2 ns is taken by the sign of its split.
while step < 10
  let split = (lower + upper)/2
  let drop_bl = 0
  let drop_blb = 0
  if split > 0
    let drop_blb = -split
  else
    let drop_bl = split
  end
  alter @vdrop_bl[pulse] = [ 0 $&drop_bl 0.4n 100p 100p 10n 20n ]
  alter @vdrop_blb[pulse] = [ 0 $&drop_blb 0.4n 100p 100p 10n 20n ]
  let difference = 0
  let finish = 0
  tran 5p 2n
  let finish = time[length(time) - 1]
  let difference = v(sa)[length(time) - 1] - v(sab)[length(time) - 1]
  set difference_value = "$&difference"
  set valid_value = 0
  if finish > 1.99e-9
    set valid_value = 1
  end
  setplot const
  if $valid_value = 0
    let failures = failures + 1
  end
  if $difference_value > 0
    let upper = split
  else
    let lower = split
  end
  destroy all
  let step = step + 1
end

* RESULT
if failures = 0
  let offset_mv = 1000*(lower + upper)/2
  print offset_mv
else
  echo "offset search incomplete, $&failures runs unresolved"
end
.endc

.end
