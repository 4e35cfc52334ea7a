Match sense amplifier threshold on a floating precharged match line

.param dv=0.1
.option noinit

* SUPPLIES
vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}

* CONTROLS
vpre  pre_src  0 pwl(0 0 0.1n 0 0.2n {vdd})
rpre  pre_src  pre_n 200
vmsen msen_src 0 pwl(0 0 1.1n 0 1.2n {vdd})
rmsen msen_src msen 200
vclr  clr    0 0
vclamp clamp 0 0

* MATCH LINE
* The drawn row, so the line and the reference carry their extracted wiring. Every bit stores 1 against sl high
* and slb low, so every pulldown is off.
vwl  wl  0 0
vbl  bl  0 {vdd}
vblb blb 0 0
vsl  sl  0 {vdd}
vslb slb 0 0
xrow VDD VDDP 0 sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb wl pre_n msen clr clamp match cam_row

* INITIAL STATE
* The ones and the cleared hold latch are initial conditions, so the operating point is the precharged line and
* nothing moves before pre_n rises. A word-line write kicked the line and the cells, and the line took about 1 ns
* to recover at ss. The extracted row is flat, so the bits' nodes are xbitN_d and not xbitN.d.
* The compare nodes start at their DC level. Charged from 0 V 2 ns before msen, as in a search, they move the
* threshold by 0.2 to 1.6 mV, and by 8 mV at fs.
.ic v(xrow.xbit0_d)={vdd} v(xrow.xbit0_db)=0 v(xrow.xbit1_d)={vdd} v(xrow.xbit1_db)=0
+ v(xrow.xbit2_d)={vdd} v(xrow.xbit2_db)=0 v(xrow.xbit3_d)={vdd} v(xrow.xbit3_db)=0
+ v(xrow.xbit4_d)={vdd} v(xrow.xbit4_db)=0 v(xrow.xbit5_d)={vdd} v(xrow.xbit5_db)=0
+ v(xrow.xbit6_d)={vdd} v(xrow.xbit6_db)=0 v(xrow.xbit7_d)={vdd} v(xrow.xbit7_db)=0
+ v(xrow.xbit8_d)={vdd} v(xrow.xbit8_db)=0 v(xrow.xbit9_d)={vdd} v(xrow.xbit9_db)=0
+ v(xrow.xbit10_d)={vdd} v(xrow.xbit10_db)=0 v(xrow.xbit11_d)={vdd} v(xrow.xbit11_db)=0
+ v(xrow.xbit12_d)={vdd} v(xrow.xbit12_db)=0 v(xrow.xbit13_d)={vdd} v(xrow.xbit13_db)=0
+ v(xrow.xbit14_d)={vdd} v(xrow.xbit14_db)=0 v(xrow.xbit15_d)={vdd} v(xrow.xbit15_db)=0
.ic v(xrow.xsa_q)=0 v(xrow.xsa_qb)={vdd}

* FALL INJECTION
* A PMOS switch sets the floating line to vdd - dv after precharge, since an NMOS would not pass a level
* this close to its gate. The fall is read from the line itself just before msen, so the switch's own
* kick (about 20 mV upward) does not enter the figure.
vforce force 0 {vdd-dv}
vsw   sw_src 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 0.8n 0 0.9n {vdd})
rsw   sw_src sw 1k
xsw   xrow.ml sw inj VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rinj  inj force 2k

* LOAD
cload match 0 10f

.control

* BISECTION ON THE FALL
* threshold_mv is the mean of the last falls read as a match and as a mismatch. The level moves by alter, so the
* circuit is read in once. A 5 ps step limit moved the threshold by 0.4 mV from a 2 ps one.
* The decision is read 1 ns after msen starts to rise. Near the threshold at ss the match output is still rising
* then, so this time is part of the figure. Read 3 ns after msen, the threshold at ss is 26 mV higher.
set lo = 0
set hi = 0.6
set seen_match = 0
set seen_mismatch = 0
let steps = 0
while steps < 10
  let mid = ($lo + $hi) / 2
  set trial = "$&mid"
  let force_level = @vvdd[dc] - $trial
  set force_level = "$&force_level"
  alter vforce dc = $force_level
  tran 2p 2.1n 0 5p
  linearize v(xrow.ml) v(VDDP) v(match)
  let fall = v(VDDP)[545] - v(xrow.ml)[545]
  let decided_match = v(match)[1049] gt v(VDDP)[1049] / 2
  set fall = "$&fall"
  set decided_match = "$&decided_match"
  destroy all
  if $decided_match = 1
    set lo = $trial
    set fall_lo = $fall
    set seen_match = 1
  else
    set hi = $trial
    set fall_hi = $fall
    set seen_mismatch = 1
  end
  let steps = steps + 1
end

* RANGE CHECK
* Both decisions must have been seen, or the threshold lies outside the bisection's range.
if $seen_match = 0
  echo "sense: no match decision in the range"
  quit 1
end
if $seen_mismatch = 0
  echo "sense: no mismatch decision in the range"
  quit 1
end
let threshold = 1000 * ($fall_lo + $fall_hi) / 2
echo "threshold_mv = $&threshold"
.endc

.end
