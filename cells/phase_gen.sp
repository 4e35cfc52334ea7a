.subckt phase_gen gclk se we clamp lclk pre_n eval wr clr VDDP VSS

* CLOCK
xg1_n gclk_n gclk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1_p gclk_n gclk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xl1_n lclk_d gclk_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl1_p lclk_d gclk_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xl2_n lclk_b lclk_d VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xl2_p lclk_b lclk_d VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
* lclk feeds 34 latches across the macro, about 80 fF with its wire
xl3_n lclk lclk_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.45 as=0.87 pd=3.6 ps=6.6
xl3_p lclk lclk_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.9 as=1.74 pd=6.6 ps=12.6

* COMMAND LATCHES
* se and we are transparent while gclk is low, like the key latches, so no flop delay is in the search path.
* Each is a clocked inverter and a keeper, so the pins reach gates only and never feed the VDDP well in sleep.
xse_p1 se_a  se    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xse_p2 se_m  gclk     se_a VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xse_n2 se_m  gclk_n   se_b VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xse_n1 se_b  se    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xse_l_n se_l se_m  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xse_l_p se_l se_m  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xse_k_p1 se_c se_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xse_k_p2 se_m gclk_n   se_c VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xse_k_n2 se_m gclk     se_e VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xse_k_n1 se_e se_l VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xse_n_n se_ln se_l VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xse_n_p se_ln se_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xwe_p1 we_a  we    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xwe_p2 we_m  gclk     we_a VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xwe_n2 we_m  gclk_n   we_b VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xwe_n1 we_b  we    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xwe_l_n we_l we_m  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_l_p we_l we_m  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_k_p1 we_c we_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xwe_k_p2 we_m gclk_n   we_c VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xwe_k_n2 we_m gclk     we_e VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xwe_k_n1 we_e we_l VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xwe_n_n we_ln we_l VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwe_n_p we_ln we_l VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COMMAND DECODE
* Settled before the edge, so only the final AND with gclk is in the search path.
* search = se & ~we & ~clamp, write = we & ~clamp, clear = se & we & ~clamp, each a NOR of low-true inputs.
xcs_n1 cmd_s se_ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs_n2 cmd_s we_l  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs_n3 cmd_s clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs_p1 cs1   se_ln VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=2.52 ps=1.56  $ three in series
xcs_p2 cs2   we_l  cs1  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.56 ps=1.56
xcs_p3 cmd_s clamp cs2  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=2.52

xcw_n1 cmd_w we_ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcw_n2 cmd_w clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcw_p1 cw1   we_ln VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xcw_p2 cmd_w clamp cw1  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26

xcc_n1 cmd_c se_ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc_n2 cmd_c we_ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc_n3 cmd_c clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcc_p1 cc1   se_ln VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=2.52 ps=1.56
xcc_p2 cc2   we_ln cc1  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.56 ps=1.56
xcc_p3 cmd_c clamp cc2  VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=2.52

* EVALUATE
* eval drives 17 search-line drivers and the replica detector, about 60 fF with its wire.
xe_n1 e_n gclk  e1   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=2.0
xe_n2 e1  cmd_s VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=2.0 ps=3.94
xe_p1 e_n gclk  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe_p2 e_n cmd_s VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe_o_n eval e_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.45 as=0.87 pd=3.6 ps=6.6
xe_o_p eval e_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.9 as=1.74 pd=6.6 ps=12.6

* WRITE PHASE
xw_n1 w_n gclk  w1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xw_n2 w1  cmd_w VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xw_p1 w_n gclk  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw_p2 w_n cmd_w VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw_o_n wr w_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.58 pd=2.6 ps=4.6  $ 16 write drivers and the decoder
xw_o_p wr w_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6

* CLEAR
xc_n1 c_n gclk  c1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xc_n2 c1  cmd_c VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xc_p1 c_n gclk  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_p2 c_n cmd_c VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_o_n clr c_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 16 hold latches
xc_o_p clr c_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
* pre_n is low while gclk is low and the macro is awake, and high in sleep so no precharge device feeds a line
* whose pulldowns are all on. It drives 17 line precharge devices and 16 sense amplifiers, about 150 fF.
xp_n1 pre gclk  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_n2 pre clamp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_p1 p1  gclk  VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.37 pd=5.62 ps=3.1
xp_p2 pre clamp p1   VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=3.1 ps=5.62
xp_b_n pre_b pre VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_b_p pre_b pre VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xp_c_n pre_c pre_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.45 as=0.87 pd=3.6 ps=6.6
xp_c_p pre_c pre_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.9 as=1.74 pd=6.6 ps=12.6
xp_o_n pre_n pre_c VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.9 as=1.2 pd=7.8 ps=10.4  $ fanout 4 into 150 fF
xp_o_p pre_n pre_c VDDP VDDP sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.8 as=2.4 pd=13.8 ps=18.4

.ends phase_gen
