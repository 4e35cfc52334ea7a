.subckt replica_ml rsl pre_n det_en trim0 trim1 trim2 msen VDD VDDP VSS

* REPLICA MATCH LINE
* 16 cells stored as ones through word lines held high, loaded as a word. The far cell and its five neighbours
* compare against the replica search line, which falls on every search, and the other 10 against lines held high.
* With 4 pulldowns the line reached the detector's trip only in the slow tail of its fall at ss. Six pass the trip
* while still falling fast; eight fired msen 30 ps earlier at ss but left f - T 19 mV smaller there, which the
* combined mismatch row needs. The trim load sets the rest, whatever the key.
xfar rml VDD VDD VSS rsl VDDP VDD VSS cam_cell
xr1  rml VDD VDD VSS rsl VDDP VDD VSS cam_cell
xr2  rml VDD VDD VSS rsl VDDP VDD VSS cam_cell
xr3  rml VDD VDD VSS rsl VDDP VDD VSS cam_cell
xr4  rml VDD VDD VSS rsl VDDP VDD VSS cam_cell
xr5  rml VDD VDD VSS rsl VDDP VDD VSS cam_cell
xr6  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr7  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr8  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr9  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr10 rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr11 rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr12 rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr13 rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr14 rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr15 rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xpre rml pre_n VDDP ml_precharge
crml rml VSS 14.2f  $ a drawn row's match-line wiring, 14.2 fF extracted

* REPLICA SEARCH LINE LOAD
* The other 10 cells of a column, with their match lines at ground so they only load the line.
xl1  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl2  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl3  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl4  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl5  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl6  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl7  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl8  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl9  VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl10 VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
crsl rsl VSS 15.4f  $ a column's search-line wiring: 16 drawn rows of 0.84 fF extracted and 2 fF to the driver

* TRIM LOAD
* Binary-weighted MOS capacitors of 1, 2 and 4 units (about 2 fF each) switched onto the replica line by PMOS,
* which pass the top of the swing where the detector trips.
xt0_i trim0_n trim0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt0_j trim0_n trim0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1_i trim1_n trim1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1_j trim1_n trim1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2_i trim2_n trim2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2_j trim2_n trim2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xs0 rml trim0_n c0 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1 rml trim1_n c1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 rml trim2_n c2 VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xu0  VSS c0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ one unit, 2 fF of gate
xu1a VSS c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu1b VSS c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu2a VSS c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu2b VSS c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu2c VSS c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xu2d VSS c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* DETECTOR
* A static inverter can't trip near the top of a line whose floor is |Vtp| above ground. The replica line instead
* drives an NMOS against a mirrored reference NMOS of 0.98 times its width, so the trip sits a few hundred mV below
* VDDP and follows VDDP - Vtn as the sense amplifier's threshold does. A standard-Vt mirror had so little overdrive
* at ss, cold, that the trip sat 400 mV down, near the line's floor. The stage is enabled by det_en and cut off
* once msen has latched, which keeps its current to the first part of evaluate.
xref  pbias det_on VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.82 l=1 ad=0.24 as=0.24 pd=2.22 ps=2.22  $ reference, 0.98 of the input
xpdio pbias pbias  VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ low Vt, for overdrive at ss and -40 C
xpld  det   pbias  VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ 0.35 is the flavour's shortest
xdin  det   rml    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ long for matching, small so it hardly loads the line
xdrst det   det_off VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held low when off

* ENABLE
* det_on = det_en and not msen_q; det_off is its complement.
xden_n  det_en_n det_en VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xden_p  det_en_n det_en VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon_n1  det_on det_en_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon_n2  det_on msen_q   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon_p1  on_a   det_en_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56
xon_p2  det_on msen_q   on_a VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1
xoff_n  det_off det_on  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_p  det_off det_on  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SENSE ENABLE LATCH
* msen_q = nand(trip_n, hold_n) and hold_n = nand(msen_q, det_en): set when the detector trips, held until det_en
* falls at the end of evaluate.
xm1_n trip_n det VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_p trip_n det VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ trips above the detector's 0.8 V low level at ff
xq_p1 msen_q trip_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xq_p2 msen_q hold_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq_n1 msen_q trip_n q_a  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=2.0
xq_n2 q_a    hold_n VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=2.0 ps=3.94
xh_p1 hold_n msen_q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh_p2 hold_n det_en VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh_n1 hold_n msen_q h_a  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xh_n2 h_a    det_en VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26

* SENSE ENABLE DELAY
* Two slow inverters hold msen back about 0.47 ns at ss (0.3 ns at tt and 0.22 ns at ff), where the far-end line
* still falls 0.1 mV/ps. That is f - d for the combined mismatch rows at ss, with the sense threshold raised to
* share it. The detector, the latch and its hold stay on msen_q.
xw1_n w1 msen_q VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width, long for delay
xw1_p w1 msen_q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2_n w2 w1     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2_p w2 w1     VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SENSE ENABLE DRIVER
* msen feeds 16 sense amplifier tails along the array edge, about 150 fF with its wire.
xm3_n m3 w2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm3_p m3 w2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xm4_n msen m3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.9 as=1.2 pd=7.8 ps=10.4  $ fanout 4 into 150 fF
xm4_p msen m3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.8 as=2.4 pd=13.8 ps=18.4

.ends replica_ml
