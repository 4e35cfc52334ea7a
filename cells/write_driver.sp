.subckt write_driver wdata wclk wr bl blb VDDP VSS

* INPUT
* wdata comes from the VDD domain, so it meets only gates and never a junction of this unpowered block in sleep.
xin_p data_n wdata VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin_n data_n wdata VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LATCH ENABLE
* wclk rises two gates after the clk pin on write cycles only, and falls after wr has fallen at the drivers.
xck_p open wclk VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xck_n open wclk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DATA LATCH
xlin_p1 lin_p data_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.3
xlin_p2 d wclk lin_p VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.3 ps=2.26
xlin_n2 d open lin_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42
xlin_n1 lin_n data_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3
xlinv_p d_n d VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlinv_n d_n d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlfb_p1 lfb_p d_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3
xlfb_p2 d open lfb_p VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42
xlfb_n2 d wclk lfb_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.3 ps=1.42
xlfb_n1 lfb_n d_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.3

* BL DRIVER
* bl = NAND(wr, d_n), so both lines stay high while wr is low.
xbl_pw bl wr VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl_pd bl d_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl_nw bl wr bl_s VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=0.3  $ stack of two, 16 access devices and 48 um of line
xbl_nd bl_s d_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=0.3 ps=6.58

* BLB DRIVER
xblb_pw blb wr VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblb_pd blb d VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblb_nw blb wr blb_s VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=0.3
xblb_nd blb_s d VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=0.3 ps=6.58

.ends write_driver
