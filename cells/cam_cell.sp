.subckt cam_cell ml wl bl blb sl slb VDD VSS

* STORAGE LATCH
* Pull-ups are kept weak and long so the access device wins a write at fs, 1.62 V.
xpu_d  d  db VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.063 pd=1.14 ps=1.14  $ weak for writability
xpu_db db d  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.063 pd=1.14 ps=1.14
xpd_d  d  db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14  $ minimum, no read path
xpd_db db d  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14

* WRITE ACCESS
xax_d  bl  wl d  VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.083 as=0.083 pd=1.4 ps=1.4  $ 1.3x the pull-up width, beats a 0.25 um long pull-up
xax_db blb wl db VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.083 as=0.083 pd=1.4 ps=1.4

* COMPARE
* x = sl when d is high, slb when d is low, so x is a weak high on a match and a hard 0 on a mismatch.
* Low-Vt pass devices lift the weak high, which is the matched pulldown's guard.
xcp_d  sl  d  x VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14  $ 166 mV of guard; 0.48 pJ a search less than 0.6 um
xcp_db slb db x VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14

* MATCH LINE PULLDOWN
* High-Vt PMOS, long enough to hold the matched-cell guard at fs, hot; the line stops near |Vtp| above ground.
* Not 0.42 um wide: the kit's ss section gives that width near 0.5 um long microamps of off current.
xml_pd VSS x ml VDD sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.45 ad=0.09 as=0.09 pd=1.5 ps=1.5  $ 250 mV fall in 0.84 ns at ss

.ends cam_cell
