.subckt sl_driver key lclk eval clamp sl slb VDDP VSS

* KEY LATCH
* Transparent while lclk is low, so the key is in place before the rising edge and held through evaluate.
* The key pin meets one inverter, which holds the data back behind the latch's closing edge, and reaches gates only,
* so a driven pin can't feed the unpowered VDDP well through a junction in sleep.
xclk_n  lclk_n lclk VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclk_p  lclk_n lclk VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xki_n   key_b  key  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xki_p   key_b  key  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_p1  in_a   key_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16  $ clocked inverter, stacked pair twice the width
xin_p2  m      lclk in_a VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xin_n2  m    lclk_n in_b VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xin_n1  in_b   key_b VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xkn_n   key_n  m    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn_p   key_n  m    VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfb_p1  fb_a   key_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72  $ weak keeper, on while lclk is high
xfb_p2  m      lclk_n fb_a VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xfb_n2  m      lclk  fb_b VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.72 ps=1.42
xfb_n1  fb_b   key_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.72
xkl_n   key_l  key_n VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkl_p   key_l  key_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ISOLATION AND SELECT
* drive_sl = (eval & ~key) | clamp and drive_slb = (eval & key) | clamp, each an AOI21 and an inverter.
* A clamp forces the drivers to output the low that the clamp holds, so nothing fights on wake.
xa_sl_n1 a_sl eval   s1   VSS  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.1 pd=1.84 ps=0.95  $ stacked pair, 1.5 times the width: eval's load is on every search
xa_sl_n2 s1   key_n  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1 as=0.18 pd=0.95 ps=1.84
xa_sl_n3 a_sl clamp  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa_sl_p1 a_sl eval   t1   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xa_sl_p2 a_sl key_n  t1   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xa_sl_p3 t1   clamp  VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xd_sl_n  d_sl a_sl   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd_sl_p  d_sl a_sl   VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fanout 3 into the line driver

xa_slb_n1 a_slb eval  s2   VSS  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.1 pd=1.84 ps=0.95
xa_slb_n2 s2    key_l VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1 as=0.18 pd=0.95 ps=1.84
xa_slb_n3 a_slb clamp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa_slb_p1 a_slb eval  t2   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xa_slb_p2 a_slb key_l t2   VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.16
xa_slb_p3 t2    clamp VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.16 ps=2.26
xd_slb_n  d_slb a_slb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd_slb_p  d_slb a_slb VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26


* LINE DRIVERS
* About 20 fF of drawn line and 16 compare devices. Sized down from 3 and 4 um once the drawn rows' lines came in
* lighter than their estimate, which saved 0.36 pJ a search, and again from 2 and 2.7 um with the 0.42 um compare
* devices, which with the smaller select gates above saved 0.35 pJ (note on search energy by block).
xsl_n  sl  d_sl  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.225 as=0.435 pd=2.1 ps=3.6
xsl_p  sl  d_sl  VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.58 pd=2.6 ps=4.6  $ restores every x within precharge
xslb_n slb d_slb VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.225 as=0.435 pd=2.1 ps=3.6
xslb_p slb d_slb VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.3 as=0.58 pd=2.6 ps=4.6

* SLEEP CLAMPS
* Gated from VDD, so they hold the lines low while VDDP is off.
xclamp_sl  sl  clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_slb slb clamp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sl_driver
