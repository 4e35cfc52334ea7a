Match sense amplifier threshold on a floating precharged match line

.param dv=0.1
.option noinit

* SUPPLIES
vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}

* CONTROLS
vpre  pre_src  0 pwl(0 0 2.0n 0 2.1n {vdd})
rpre  pre_src  pre_n 200
vmsen msen_src 0 pwl(0 0 3.0n 0 3.1n {vdd})
rmsen msen_src msen 200
vclr  clr_src  0 pwl(0 0 0.2n 0 0.3n {vdd} 0.9n {vdd} 1.0n 0)
rclr  clr_src  clr 1k
vclamp clamp 0 0

* MATCH LINE
* The drawn row, so the line and the reference carry their extracted wiring. Every bit stores 1 (written at the
* start) against sl high and slb low, so every pulldown is off.
vwl  wl_src 0 pwl(0 0 0.1n 0 0.2n {vdd} 0.8n {vdd} 0.9n 0)
rwl  wl_src wl 1k
vbl  bl  0 {vdd}
vblb blb 0 0
vsl  sl  0 {vdd}
vslb slb 0 0
xrow VDD VDDP 0 sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb sl slb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb bl blb wl pre_n msen clr clamp match cam_row

* FALL INJECTION
* A PMOS switch sets the floating line to vdd - dv after precharge, since an NMOS would not pass a level
* this close to its gate. The fall is read from the line itself just before msen, so the switch's own
* kick (about 20 mV upward) does not enter the figure.
vforce force 0 {vdd-dv}
vsw   sw_src 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0 2.7n 0 2.8n {vdd})
rsw   sw_src sw 1k
xsw   xrow.ml sw inj VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rinj  inj force 2k

* LOAD
cload match 0 10f

.control

* BISECTION ON THE FALL
* The first two runs check that both ends decide as expected. threshold_mv is the mean of the last
* falls read as a match and as a mismatch. The level moves by alter, so the circuit is read in once. A 5 ps step
* limit moved the threshold by 0.4 mV from a 2 ps one.
set lo = 0
set hi = 0.6
set fall_lo = -1
set fall_hi = -1
let steps = 0
while steps < 12
  if steps = 0
    set trial = $lo
  else
    if steps = 1
      set trial = $hi
    else
      let mid = ($lo + $hi) / 2
      set trial = "$&mid"
    end
  end
  let force_level = @vvdd[dc] - $trial
  set force_level = "$&force_level"
  alter vforce dc = $force_level
  tran 2p 4n 0 5p
  linearize v(xrow.ml) v(VDDP) v(match)
  let fall = v(VDDP)[1495] - v(xrow.ml)[1495]
  let decided_match = v(match)[1999] gt v(VDDP)[1999] / 2
  set fall = "$&fall"
  set decided_match = "$&decided_match"
  destroy all
  if steps = 0
    if $decided_match = 0
      echo "sense: no match decision at zero fall"
      quit 1
    end
    set fall_lo = $fall
  else
    if steps = 1
      if $decided_match = 1
        echo "sense: no mismatch decision at the largest fall"
        quit 1
      end
      set fall_hi = $fall
    else
      if $decided_match = 1
        set lo = $trial
        set fall_lo = $fall
      else
        set hi = $trial
        set fall_hi = $fall
      end
    end
  end
  let steps = steps + 1
end
let threshold = 1000 * ($fall_lo + $fall_hi) / 2
echo "threshold_mv = $&threshold"
.endc

.end
