Ticsa sense amplifier input offset under the macro's own ISO and SAE edges

.param edges=1

* SUPPLY
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* SLICE
* Column 0 is read with its precharge off from the start; column 1 stays precharged. The slice and its
* output latch stay ahead of the .if below, so their mismatch draw is the same with and without it.
Vpcb pcb 0 {vdd}
Vs0 s0 0 {vdd}
Vs1 s1 0 0
Vdin din 0 0
Xslice bl0 blb0 bl1 blb1 pcb vss s0 s1 iso sae wde din sa sab vdd vss ticsa_slice

* OUTPUT LATCH AND DOUT LOAD
Xlatch sa sab sae dout vdd vss ticsa_outlatch
Xdout_load dout_bar dout vdd vss sg13g2_inv_1
XCdout dout vss cparasitic C=10f
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

* BITLINES
* Each line of column 0 sits at VDD less its drop through 2k from the operating point on, so lines,
* data lines and sense nodes have settled before ISO rises.
Vdrop_bl bl0_source vdd 0
Vdrop_blb blb0_source vdd 0
Rbl0 bl0_source bl0 2k
Rblb0 blb0_source blb0 2k
XCbl0 bl0 vss cparasitic C=25f
XCblb0 blb0 vss cparasitic C=25f
XCbl1 bl1 vss cparasitic C=25f
XCblb1 blb1 vss cparasitic C=25f

* EDGE PASS
* The timing block, fired by a clock edge, makes ISO and SAE once. The search then replays them without
* it (edges=0), so each of its steps costs little more than the slice and its latch.
.if (edges == 1)

* CLOCK AND REGISTERED CONTROLS
vbench vbench 0 {vdd}
Vclk_in clk_in 0 PULSE(0 {vdd} 0.1n 100p 100p 10n 20n)
xbclk clk clk_in vbench 0 sg13g2_buf_1
Vcer cer 0 {vdd}
Vwer wer 0 0

* TIMING
xtiming clk cer wer acc wlen iso sae wde vdd vss ticsa_timing
XCiso iso vss cparasitic C=9.2f
XCsae sae vss cparasitic C=9.2f
XCwde wde vss cparasitic C=9.2f
XCwlen wlen vss cparasitic C=12.8f
.ic v(xtiming.go)=0 v(sa_others)={vdd} v(sab_others)={vdd}

* WLEN LOAD
* enable inputs of the 16 row NANDs
XMwlen_n vss wlen vss vss sg13_lv_nmos w=24u l=0.13u ng=16
XMwlen_p vdd wlen vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=16

* OTHER SEVEN BITS
* One sense amplifier with every device seven times as wide, its data lines and sense nodes seven times
* as heavy, and the SAE gates of seven output latches load ISO and SAE as the other bits of a read do.
* Its data lines hold a read's split, so it fires with the slice.
XMiso_others sa_others iso dl_others vdd sg13_lv_pmos w=14u l=0.13u ng=14
XMisob_others sab_others iso dlb_others vdd sg13_lv_pmos w=14u l=0.13u ng=14
XMp_others sa_others sab_others vdd vdd sg13_lv_pmos w=10.5u l=0.3u ng=7
XMpb_others sab_others sa_others vdd vdd sg13_lv_pmos w=10.5u l=0.3u ng=7
XMn_others sa_others sab_others tail_others vss sg13_lv_nmos w=28u l=0.25u ng=28
XMnb_others sab_others sa_others tail_others vss sg13_lv_nmos w=28u l=0.25u ng=28
XMtail_others tail_others sae vss vss sg13_lv_nmos w=28u l=0.13u ng=28
XMin_p_others san_others sa_others vdd vdd sg13_lv_pmos w=7u l=0.13u ng=7
XMin_n_others san_others sa_others vss vss sg13_lv_nmos w=3.5u l=0.13u ng=7
XMinb_p_others sabn_others sab_others vdd vdd sg13_lv_pmos w=7u l=0.13u ng=7
XMinb_n_others sabn_others sab_others vss vss sg13_lv_nmos w=3.5u l=0.13u ng=7
XMlatch_n_others vss sae vss vss sg13_lv_nmos w=35u l=0.13u ng=35
XMlatch_p_others vdd sae vdd vdd sg13_lv_pmos w=42u l=0.13u ng=28
XCsa_others sa_others vss cparasitic C=44.8f
XCsab_others sab_others vss cparasitic C=44.8f
XCdl_others dl_others vss cparasitic C=221f
XCdlb_others dlb_others vss cparasitic C=221f
Vdl_others dl_others_source 0 {vdd}
Vdlb_others dlb_others_source 0 {vdd-0.15}
Rdl_others dl_others_source dl_others 286
Rdlb_others dlb_others_source dlb_others 286

.else

* REPLAYED CONTROLS
* ISO and SAE as the first pass recorded them at the slice, set by alter before each transient
Viso iso 0 PWL(0 0 1n 0)
Vsae sae 0 PWL(0 0 1n 0)
Vwde wde 0 0

.endif

* noopiter and KLU, as in the macro decks: in five of 30 samples at ss the operating point of the edge pass
* failed with Sparse and the plain Newton solve
.option method=gear reltol=1e-4 klu noopiter

.control
set num_threads=1
* no offset is printed until the edge pass has brought SAE up
let failures = 1

* EDGES
* The pass stops once SAE is full, before RELEASE can take it down again. ngspice may log that stop as
* too many iterations without convergence; the recorded part is complete.
let supply = @vvdd[dc]
let full_mark = 0.99*supply
save v(iso) v(sae)
stop when v(sae) > $&full_mark
tran 5p 5n
let low_mark = 0.1*supply
let high_mark = 0.9*supply
let iso_mark = supply - 0.3
meas tran iso_start when v(iso)=low_mark rise=1
meas tran iso_off when v(iso)=iso_mark rise=1
meas tran sae_on when v(sae)=0.3 rise=1
meas tran sae_low when v(sae)=low_mark rise=1
meas tran sae_high when v(sae)=high_mark rise=1
let sae_slew_ps = 1e12*(sae_high - sae_low)
let iso_before_sae_ps = 1e12*(sae_on - iso_off)
print sae_slew_ps iso_before_sae_ps

* REPLAY
* From 100 ps before ISO to the end of the pass. A point is kept every 20 ps, or sooner where either line
* has moved by 50 mV, because each point of a PWL source is a breakpoint and a denser copy doubles the
* cost of a search step. Each line then holds its last level.
setplot const
let start = tran1.iso_start - 100e-12
let stop_search = tran1.sae_high - start + 0.9e-9
let last = length(tran1.time) - 1
if tran1.v(sae)[last] >= full_mark
  let failures = 0
else
  echo "SAE never came up in the edge pass"
end
let first = 0
while tran1.time[first] < start
  let first = first + 1
end
let iso_wave = vector(2*(last - first + 1))
let sae_wave = vector(2*(last - first + 1))
let count = 0
let kept = first
let k = first
while k <= last
  let since = tran1.time[k] - tran1.time[kept]
  let iso_move = abs(tran1.v(iso)[k] - tran1.v(iso)[kept])
  let sae_move = abs(tran1.v(sae)[k] - tran1.v(sae)[kept])
  if k = first or k = last or since >= 20e-12 or iso_move >= 0.05 or sae_move >= 0.05
    let kept = k
    let iso_wave[2*count] = tran1.time[k] - tran1.time[first]
    let iso_wave[2*count + 1] = tran1.v(iso)[k]
    let sae_wave[2*count] = iso_wave[2*count]
    let sae_wave[2*count + 1] = tran1.v(sae)[k]
    let count = count + 1
  end
  let k = k + 1
end
let iso_wave = iso_wave[0, 2*count - 1]
let sae_wave = sae_wave[0, 2*count - 1]
set stop_value = "$&stop_search"
print count
destroy all
alterparam edges=0
reset
delete all
alter @viso[pwl] = iso_wave
alter @vsae[pwl] = sae_wave

* BISECTION
* A run that stops short of its end time leaves the result unprinted rather than guessing a side.
* A latch still unresolved at the end is taken by the sign of its split.
save v(sa) v(sab)
let lower = -0.06
let upper = 0.06
let step = 0
if failures > 0
  let step = 10
end
while step < 10
  let split = (lower + upper)/2
  let drop_bl = 0
  let drop_blb = 0
  if split > 0
    let drop_blb = -split
  else
    let drop_bl = split
  end
  alter vdrop_bl dc = $&drop_bl
  alter vdrop_blb dc = $&drop_blb
  let difference = 0
  let finish = 0
  tran 5p $stop_value
  let finish = time[length(time) - 1]
  let difference = v(sa)[length(time) - 1] - v(sab)[length(time) - 1]
  set difference_value = "$&difference"
  set valid_value = 0
  if finish > 0.995*stop_search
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
  echo "no offset: the edge pass failed or $&failures search runs stopped short"
end
.endc

.end
