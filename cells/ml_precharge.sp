.subckt ml_precharge ml pre_n VDDP

xpre ml pre_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 30 fF from 1.0 V to 20 mV of VDDP in 0.76 ns at ss

.ends ml_precharge
