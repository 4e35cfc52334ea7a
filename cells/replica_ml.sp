.subckt replica_ml rsl pre_n det_en trim0 trim1 trim2 msen VDD VDDP VSS

* REPLICA MATCH LINE
* 16 cells stored as ones through word lines held high. The far cell compares against the replica search line,
* which falls on every search, and the other 15 against lines held high, so the line is loaded as a word with
* exactly one mismatch at its far end whatever the key.
xfar rml VDD VDD VSS rsl VDDP VDD VSS cam_cell
xr1  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr2  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr3  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr4  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
xr5  rml VDD VDD VSS VDDP VDDP VDD VSS cam_cell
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
crml rml VSS 9f  $ match line wire estimate, as a word's

* REPLICA SEARCH LINE LOAD
* The other 15 cells of a column, with their match lines at ground so they only load the line.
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
xl11 VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl12 VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl13 VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl14 VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
xl15 VSS VDD VDD VSS rsl VDDP VDD VSS cam_cell
crsl rsl VSS 14f  $ search line wire estimate, as a column's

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
* drives an NMOS against a mirrored reference NMOS of 0.95 times its width, gated by det_en, so the trip sits a
* few hundred mV below VDDP and follows VDDP - Vtn as the sense amplifier's threshold does.
xref  pbias det_en VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18  $ reference, 0.95 of the input
xpdio pbias pbias  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ short, so the mirror settles in 0.1 ns
xpld  det   pbias  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdin  det   rml    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ long, for matching with the reference
* det is held low between searches, so a replica line still low on wake can't fire msen.
xden_n det_en_n det_en VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xden_p det_en_n det_en VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdrst det det_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SENSE ENABLE DRIVER
* msen feeds 16 sense amplifiers along the array edge, about 70 fF with its wire.
xm1_n m1 det VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1_p m1 det VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ trips above the detector's 0.8 V low level at ff
xm2_n m2 m1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xm2_p m2 m1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xm3_n m3 m2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.58 pd=2.6 ps=4.6
xm3_p m3 m2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6
xm4_n msen m3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6
xm4_p msen m3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.2 as=1.6 pd=9.2 ps=12.3

.ends replica_ml
