* cam16x16 matched-cell guard: one cell, pulldown threshold against its source-gate voltage on a match


* CELL
* The word line is held high with bl low, so d = 0 and the compare node follows slb through the pass device.
xcell ml wl bl blb sl slb vdd_cell 0 cam_cell
vdd_cell vdd_cell 0 {vdd}
vml ml 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 0
vblb blb 0 {vdd}
vsl sl 0 {vdd}

* SEARCH LINE
* slb drives x through 200 ohm with a 50 ps edge, like a search-line driver returning high.
vslb_src slb_src 0 pwl(0 0 1n 0 1.05n {vdd})
rslb slb_src slb 200
cslb slb 0 25f  $ search line estimate

.control
* x recovering: slb returns high at 1 ns, the next search reads the guard 5 ns later
tran 5p 6.05n
let vsg = v(ml) - v(xcell.x)
meas tran vsg_recover find vsg at=6n

* threshold of the same pulldown at 100 nA per square (the cell draws it 0.6/0.45)
* The pulldown's drain current is the current that vml sources into the line.
dc vslb_src 0 2.0 2m
let ipd = -i(vml)
let ithr = 100e-9 * 0.6 / 0.45
meas dc vx_at_thr find v(xcell.x) when ipd=ithr
meas dc vml_level find v(ml) at=0

let vtp_mv = (vml_level - vx_at_thr) * 1000
let vsg_mv = tran1.vsg_recover * 1000
let guard_mv = vtp_mv - vsg_mv
echo "vtp_mv = $&vtp_mv"
echo "vsg_mv = $&vsg_mv"
echo "guard_mv = $&guard_mv"
.endc
.end
