.subckt match_sa ml msen pre_n clr clamp match VDDP VSS

* REFERENCE
* The reference takes the same kick as the line when msen fires. Its capacitor is a gate, like the input
* that kicks it. A MIM capacitor (11% corner spread) spread the threshold over 75 to 177 mV.
xref_pre ref pre_n VDDP ml_precharge
xref_cap VSS ref VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 fF

* INPUT PAIR AND TAIL
* The 0.70 width ratio sets the threshold, 115 mV at ss. The line's wiring, the shield between hit_n and miss_n
* and the longer latch NMOS each moved it, and the later sense enable leaves room above it at ss, where T - d is
* the tighter of the two combined-mismatch rows. The dummy gives dref the drain load of dml, so the ratio is not
* cancelled by the larger device's own junction.
xtail   tail msen VSS  VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ the decision of a 4 um tail with 0.6 of its msen load
xin_ml  dml  ml   tail VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.45 ad=0.548 as=0.284 pd=4.36 ps=2.19  $ area for offset, kick about 0.3 V
xin_ref dref ref  tail VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.45 ad=0.383 as=0.198 pd=3.22 ps=1.62  $ 0.70 of the line input
xin_dum dref VSS  tail VSS sky130_fd_pr__nfet_01v8 w=0.57 l=0.45 ad=0.165 as=0.086 pd=1.72 ps=0.87  $ makes up the width difference, always off

* LATCH
xln_hit  hit_n  miss_n dml  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ long, since its Vt mismatch is most of the threshold's sigma
xln_miss miss_n hit_n  dref VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlp_hit  hit_n  miss_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.75 l=0.25 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ restores the losing side
xlp_miss miss_n hit_n  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.75 l=0.25 ad=0.217 as=0.217 pd=2.08 ps=2.08

* RESET AND EQUALISER
xrs_hit  hit_n msen VDDP   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, reset has the whole precharge
xrs_miss miss_n msen VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs_dml  dml  msen VDDP    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs_dref dref msen VDDP    VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeq      hit_n msen miss_n VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The tail is reset to VDDP as well. Left floating, it would start each decision from a level set by the
* previous cycle's timing, and the kick on the two inputs, and so the threshold, would follow it.
xrs_tail tail  msen VDDP   VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD LATCH
* hit_n sets q and miss_n resets it. keep low (clr or clamp) forces qb high, which is match = 0.
* hit_n and miss_n drive the NMOS next to VSS, whose channel is formed whenever the gate is high. Placed
* higher in the stack, their gate load would follow the stored state and give the threshold hysteresis.
xq_p1  q   hit_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ hit_n and miss_n see the same load
xq_p2  q   qb    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holding only
xq_n1  q   qb    q1   VSS  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7   $ two in series
xq_n2  q1  hit_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.348 pd=2.7 ps=2.98

xqb_p1 qb  miss_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ the falling match edge
xqb_p2 qb  q      VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holding only
xqb_p3 qb  keep   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqb_n1 qb  q      qb1  VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7   $ three in series, the rising match edge
xqb_n2 qb1 keep   qb2  VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.18  as=0.18  pd=2.7  ps=2.7
xqb_n3 qb2 miss_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.18 as=0.348 pd=2.7 ps=2.98

* CLEAR AND CLAMP
xk_p1 keep1 clr   VDDP  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14  $ two in series
xk_p2 keep  clamp keep1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.14 ps=2.26
xk_n1 keep  clr   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, not timing critical
xk_n2 keep  clamp VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
xo_p   match qb    VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 10 fF and the pin's wire
xo_n   match qb    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xclamp match clamp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds match low while VDDP is off

.ends match_sa
