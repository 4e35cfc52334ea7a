.subckt phase_gen clk gclk se we clamp lclk wclk pre_n eval wr clr VDDP VSS

* LATE EDGE
* gclk through twelve small inverters, so late falls after eval and after the written word's WL, whose 1 um
* pulldown is slow. No input latch reopens while any of them is high.
xg1_n gclk_n gclk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_p gclk_n gclk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2_n late_a gclk_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_p late_a gclk_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg3_n late_b late_a VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg3_p late_b late_a VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg4_n late_c late_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg4_p late_c late_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg5_n late_d late_c VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg5_p late_d late_c VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg6_n late_e late_d VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg6_p late_e late_d VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg7_n late_f late_e VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg7_p late_f late_e VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg8_n late_g late_f VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg8_p late_g late_f VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg9_n late_h late_g VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg9_p late_h late_g VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg10_n late_i late_h VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg10_p late_i late_h VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg11_n late_j late_i VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg11_p late_j late_i VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg12_n late   late_j VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg12_p late   late_j VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* LATCH CLOCK
* lclk = clk | late. The clk pin meets this NOR and the OAI below on gates only, so the input latches close two
* gates after the pin and not behind the clock gate. In sleep VDDP is off, so the gates on the pin have no supply.
* Only the closing edge is timed, so the PMOS stacks are small.
xlk_na lclk_b clk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ the closing edge
xlk_nb lclk_b late  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlk_pa lk1    clk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16  $ the reopening edge, not timed
xlk_pb lclk_b late  lk1  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
* 17 key latches and the se and we latches, about 60 fF with its wire
xlk_o_n lclk lclk_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.58 pd=2.6 ps=4.6
xlk_o_p lclk lclk_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6

* WRITE LATCH CLOCK
* wclk = (clk | late) & we_l, so the data and address latches and their clock inverters toggle on write cycles only.
* we_l is held by its latch from before the rising edge to after the late edge has fallen.
xwk_na wk1    clk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=2.0  $ stack of two
xwk_nb wk1    late  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwk_nc wclk_b we_l  wk1  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=2.0 ps=3.94
xwk_pa wk2    clk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xwk_pb wclk_b late  wk2  VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xwk_pc wclk_b we_l  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 16 data latches and the decoder, about 70 fF with its wire
xwk_o_n wclk wclk_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.58 pd=2.6 ps=4.6
xwk_o_p wclk wclk_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6

* COMMAND LATCHES
* se and we are transparent while lclk is low, like the key latches, so no flop delay is in the search path.
* Each pin meets one inverter, which holds the data back behind the latch's closing edge, and then a clocked
* inverter and a keeper, so the pins reach gates only and never feed the VDDP well in sleep. lclk_b closes the
* NMOS side one gate after the pin.
xse_i_n se_b  se    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the minimum, the pin to the decode takes 0.5 ns of setup at ss
xse_i_p se_b  se    VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xse_p1 se_a  se_b  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=2.0
xse_p2 se_m  lclk   se_a VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=2.0 ps=3.94
xse_n2 se_m  lclk_b se_c VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xse_n1 se_c  se_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xse_ln_n se_ln se_m VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xse_ln_p se_ln se_m VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xse_k_p1 se_d se_ln VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xse_k_p2 se_m lclk_b se_d VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xse_k_n2 se_m lclk   se_e VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xse_k_n1 se_e se_ln VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xse_l_n se_l  se_ln VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xse_l_p se_l  se_ln VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

xwe_i_n we_b  we    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_i_p we_b  we    VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xwe_p1 we_a  we_b  VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=2.0
xwe_p2 we_m  lclk   we_a VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=2.0 ps=3.94
xwe_n2 we_m  lclk_b we_c VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xwe_n1 we_c  we_b  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xwe_ln_n we_ln we_m VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_ln_p we_ln we_m VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xwe_k_p1 we_d we_ln VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xwe_k_p2 we_m lclk_b we_d VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xwe_k_n2 we_m lclk   we_e VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xwe_k_n1 we_e we_ln VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xwe_l_n we_l  we_ln VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwe_l_p we_l  we_ln VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* COMMAND DECODE
* Settled before the clk pin's edge, so only the final AND with clk is in the search path. The se and we pins must
* reach cmd_s within their setup, because a late fall of cmd_s would glitch eval.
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
* The phases take the clk pin, not gclk, so the clock gate is out of the search path. An edge that the gate blocks
* finds clamp high, which every command decode and pre_n include, so nothing moves.
* eval drives 17 search-line drivers and the replica detector, about 60 fF with its wire.
xe_n1 e_n clk   e1   VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.25 pd=3.94 ps=2.0
xe_n2 e1  cmd_s VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.25 as=0.49 pd=2.0 ps=3.94
xe_p1 e_n clk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe_p2 e_n cmd_s VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xe_o_n eval e_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.45 as=0.87 pd=3.6 ps=6.6
xe_o_p eval e_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.9 as=1.74 pd=6.6 ps=12.6

* WRITE PHASE
xw_n1 w_n clk   w1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xw_n2 w1  cmd_w VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xw_p1 w_n clk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw_p2 w_n cmd_w VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw_o_n wr w_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.58 pd=2.6 ps=4.6  $ 16 write drivers and the decoder
xw_o_p wr w_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.6 as=1.16 pd=4.6 ps=8.6

* CLEAR
xc_n1 c_n clk   c1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xc_n2 c1  cmd_c VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xc_p1 c_n clk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_p2 c_n cmd_c VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_o_n clr c_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 16 hold latches
xc_o_p clr c_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
* pre_n is low while clk is low and the macro is awake, and high in sleep so no precharge device feeds a line
* whose pulldowns are all on. It drives 17 line precharge devices and 16 sense amplifiers, about 150 fF.
xp_n1 pre clk   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_n2 pre clamp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp_p1 p1  clk   VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.37 pd=5.62 ps=3.1
xp_p2 pre clamp p1   VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.37 as=0.73 pd=3.1 ps=5.62
xp_b_n pre_b pre VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp_b_p pre_b pre VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xp_c_n pre_c pre_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.45 as=0.87 pd=3.6 ps=6.6
xp_c_p pre_c pre_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.9 as=1.74 pd=6.6 ps=12.6
xp_o_n pre_n pre_c VSS  VSS  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.9 as=1.2 pd=7.8 ps=10.4  $ fanout 4 into 150 fF
xp_o_p pre_n pre_c VDDP VDDP sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.8 as=2.4 pd=13.8 ps=18.4

.ends phase_gen
