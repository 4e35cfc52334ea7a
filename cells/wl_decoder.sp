.subckt wl_decoder a0 a1 a2 a3 wclk wr clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDDP VSS

* LATCH ENABLE
* wclk rises two gates after the clk pin on write cycles only, and falls after wr_g has fallen at every WL driver.
xck_p open wclk VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck_n open wclk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ADDRESS LATCH 0
* The address pins come from the VDD domain and meet only gates, so nothing conducts into VDDP in sleep.
xin0_p in0_n a0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0_n in0_n a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl0in_p1 l0in_p in0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xl0in_p2 a0_l wclk l0in_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xl0in_n2 a0_l open l0in_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl0in_n1 l0in_n in0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl0inv_p a0_n a0_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl0inv_n a0_n a0_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl0fb_p1 l0fb_p a0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl0fb_p2 a0_l open l0fb_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl0fb_n2 a0_l wclk l0fb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl0fb_n1 l0fb_n a0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42

* ADDRESS LATCH 1
xin1_p in1_n a1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1_n in1_n a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1in_p1 l1in_p in1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xl1in_p2 a1_l wclk l1in_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xl1in_n2 a1_l open l1in_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl1in_n1 l1in_n in1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl1inv_p a1_n a1_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1inv_n a1_n a1_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1fb_p1 l1fb_p a1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl1fb_p2 a1_l open l1fb_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl1fb_n2 a1_l wclk l1fb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl1fb_n1 l1fb_n a1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42

* ADDRESS LATCH 2
xin2_p in2_n a2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2_n in2_n a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2in_p1 l2in_p in2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xl2in_p2 a2_l wclk l2in_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xl2in_n2 a2_l open l2in_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl2in_n1 l2in_n in2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl2inv_p a2_n a2_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2inv_n a2_n a2_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2fb_p1 l2fb_p a2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl2fb_p2 a2_l open l2fb_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl2fb_n2 a2_l wclk l2fb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl2fb_n1 l2fb_n a2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42

* ADDRESS LATCH 3
xin3_p in3_n a3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3_n in3_n a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3in_p1 l3in_p in3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xl3in_p2 a3_l wclk l3in_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xl3in_n2 a3_l open l3in_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl3in_n1 l3in_n in3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl3inv_p a3_n a3_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3inv_n a3_n a3_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3fb_p1 l3fb_p a3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xl3fb_p2 a3_l open l3fb_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl3fb_n2 a3_l wclk l3fb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xl3fb_n1 l3fb_n a3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42

* PREDECODE A1 A0
xlo0_pa lo0_n a0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo0_pb lo0_n a1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo0_nb lo0_n a1_n lo0_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xlo0_na lo0_s a0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xlo0_p lo0 lo0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlo0_n lo0 lo0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo1_pa lo1_n a0_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo1_pb lo1_n a1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo1_nb lo1_n a1_n lo1_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xlo1_na lo1_s a0_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xlo1_p lo1 lo1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlo1_n lo1 lo1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo2_pa lo2_n a0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo2_pb lo2_n a1_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo2_nb lo2_n a1_l lo2_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xlo2_na lo2_s a0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xlo2_p lo2 lo2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlo2_n lo2 lo2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo3_pa lo3_n a0_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo3_pb lo3_n a1_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlo3_nb lo3_n a1_l lo3_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xlo3_na lo3_s a0_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xlo3_p lo3 lo3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlo3_n lo3 lo3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PREDECODE A3 A2
xhi0_pa hi0_n a2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi0_pb hi0_n a3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi0_nb hi0_n a3_n hi0_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xhi0_na hi0_s a2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xhi0_p hi0 hi0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhi0_n hi0 hi0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi1_pa hi1_n a2_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi1_pb hi1_n a3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi1_nb hi1_n a3_n hi1_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xhi1_na hi1_s a2_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xhi1_p hi1 hi1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhi1_n hi1 hi1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi2_pa hi2_n a2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi2_pb hi2_n a3_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi2_nb hi2_n a3_l hi2_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xhi2_na hi2_s a2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xhi2_p hi2 hi2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhi2_n hi2 hi2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi3_pa hi3_n a2_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi3_pb hi3_n a3_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhi3_nb hi3_n a3_l hi3_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xhi3_na hi3_s a2_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xhi3_p hi3 hi3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhi3_n hi3 hi3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WRITE ENABLE AND ISOLATION
* clamp forces wr_g low, so every WL driver outputs the low that its clamp holds while VDDP comes up.
xwrn_p wr_n wr VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xwrn_n wr_n wr VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwrg_pa wrg_p clamp VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.2 as=2.32 pd=0.3 ps=16.58
xwrg_pb wr_g wr_n wrg_p VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.2 pd=16.58 ps=0.3  $ drives 16 NAND3 inputs
xwrg_na wr_g wr_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwrg_nb wr_g clamp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WL0
xw0_pa sel0_n lo0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw0_pb sel0_n hi0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw0_pc sel0_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw0_nc sel0_n wr_g w0_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw0_nb w0_s2 hi0 w0_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw0_na w0_s1 lo0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv0_p wl0 sel0_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 32 access gates and 74 um of line
xdrv0_n wl0 sel0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp0 wl0 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds an unpowered line, no speed needed

* WL1
xw1_pa sel1_n lo1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw1_pb sel1_n hi0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw1_pc sel1_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw1_nc sel1_n wr_g w1_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw1_nb w1_s2 hi0 w1_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw1_na w1_s1 lo1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv1_p wl1 sel1_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv1_n wl1 sel1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp1 wl1 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL2
xw2_pa sel2_n lo2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw2_pb sel2_n hi0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw2_pc sel2_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw2_nc sel2_n wr_g w2_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw2_nb w2_s2 hi0 w2_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw2_na w2_s1 lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv2_p wl2 sel2_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2_n wl2 sel2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp2 wl2 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL3
xw3_pa sel3_n lo3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw3_pb sel3_n hi0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw3_pc sel3_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw3_nc sel3_n wr_g w3_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw3_nb w3_s2 hi0 w3_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw3_na w3_s1 lo3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv3_p wl3 sel3_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv3_n wl3 sel3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp3 wl3 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL4
xw4_pa sel4_n lo0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw4_pb sel4_n hi1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw4_pc sel4_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw4_nc sel4_n wr_g w4_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw4_nb w4_s2 hi1 w4_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw4_na w4_s1 lo0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv4_p wl4 sel4_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv4_n wl4 sel4_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp4 wl4 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL5
xw5_pa sel5_n lo1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw5_pb sel5_n hi1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw5_pc sel5_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw5_nc sel5_n wr_g w5_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw5_nb w5_s2 hi1 w5_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw5_na w5_s1 lo1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv5_p wl5 sel5_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv5_n wl5 sel5_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp5 wl5 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL6
xw6_pa sel6_n lo2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw6_pb sel6_n hi1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw6_pc sel6_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw6_nc sel6_n wr_g w6_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw6_nb w6_s2 hi1 w6_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw6_na w6_s1 lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv6_p wl6 sel6_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv6_n wl6 sel6_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp6 wl6 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL7
xw7_pa sel7_n lo3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw7_pb sel7_n hi1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw7_pc sel7_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw7_nc sel7_n wr_g w7_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw7_nb w7_s2 hi1 w7_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw7_na w7_s1 lo3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv7_p wl7 sel7_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv7_n wl7 sel7_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp7 wl7 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL8
xw8_pa sel8_n lo0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw8_pb sel8_n hi2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw8_pc sel8_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw8_nc sel8_n wr_g w8_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw8_nb w8_s2 hi2 w8_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw8_na w8_s1 lo0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv8_p wl8 sel8_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv8_n wl8 sel8_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp8 wl8 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL9
xw9_pa sel9_n lo1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw9_pb sel9_n hi2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw9_pc sel9_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw9_nc sel9_n wr_g w9_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw9_nb w9_s2 hi2 w9_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw9_na w9_s1 lo1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv9_p wl9 sel9_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv9_n wl9 sel9_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp9 wl9 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL10
xw10_pa sel10_n lo2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw10_pb sel10_n hi2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw10_pc sel10_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw10_nc sel10_n wr_g w10_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw10_nb w10_s2 hi2 w10_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw10_na w10_s1 lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv10_p wl10 sel10_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv10_n wl10 sel10_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp10 wl10 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL11
xw11_pa sel11_n lo3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw11_pb sel11_n hi2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw11_pc sel11_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw11_nc sel11_n wr_g w11_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw11_nb w11_s2 hi2 w11_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw11_na w11_s1 lo3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv11_p wl11 sel11_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv11_n wl11 sel11_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp11 wl11 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL12
xw12_pa sel12_n lo0 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw12_pb sel12_n hi3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw12_pc sel12_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw12_nc sel12_n wr_g w12_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw12_nb w12_s2 hi3 w12_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw12_na w12_s1 lo0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv12_p wl12 sel12_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv12_n wl12 sel12_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp12 wl12 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL13
xw13_pa sel13_n lo1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw13_pb sel13_n hi3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw13_pc sel13_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw13_nc sel13_n wr_g w13_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw13_nb w13_s2 hi3 w13_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw13_na w13_s1 lo1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv13_p wl13 sel13_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv13_n wl13 sel13_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp13 wl13 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL14
xw14_pa sel14_n lo2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw14_pb sel14_n hi3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw14_pc sel14_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw14_nc sel14_n wr_g w14_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw14_nb w14_s2 hi3 w14_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw14_na w14_s1 lo2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv14_p wl14 sel14_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv14_n wl14 sel14_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp14 wl14 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WL15
xw15_pa sel15_n lo3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw15_pb sel15_n hi3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw15_pc sel15_n wr_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xw15_nc sel15_n wr_g w15_s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=0.3
xw15_nb w15_s2 hi3 w15_s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.189 pd=0.3 ps=0.3
xw15_na w15_s1 lo3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=0.3 ps=3.1
xdrv15_p wl15 sel15_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv15_n wl15 sel15_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp15 wl15 clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wl_decoder
