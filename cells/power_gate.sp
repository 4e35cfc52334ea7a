.subckt power_gate hdr_sleep VDD VDDP VSS

* SLEEP BUFFER
xwake_p wake hdr_sleep VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwake_n wake hdr_sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRICKLE BIAS
* The trickle is a current mirror off a long NMOS reference, which varies far less over corners than a
* PMOS at full drive. That holds the wake current under 20 mA at ff and still charges VDDP quickly at ss.
xbe_pa bias_a hdr_sleep VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=0.6 as=1.16 pd=0.3 ps=8.58
xbe_pb bias_en q bias_a VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=0.3
xbe_na bias_en hdr_sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbe_nb bias_en q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref trickle_gate bias_en VSS VSS sky130_fd_pr__nfet_01v8 w=6.2 l=1 ad=1.798 as=1.798 pd=12.98 ps=12.98  $ 0.5 mA at ss, long for a flat current over corners
xdiode trickle_gate trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 1:20 mirror
xpark trickle_gate bias_en VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ trickle off in sleep and once the main section is on

* TRICKLE SECTION
* 640 um in 16 fingers, about 11 mA at ss and 18 mA at ff into 22 pF and 2 mA of load
xtrickle0 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle1 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle2 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle3 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle4 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle5 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle6 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle7 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle8 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle9 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle10 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle11 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle12 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle13 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle14 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrickle15 VDDP trickle_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* VDDP SENSE
* A NAND with wake rather than a PMOS in series. Its output is parked high in sleep, so the latch
* sees VDDP as low at wake, and no path conducts while VDDP decays through mid-supply.
xsense_p sense_n VDDP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong pull-up and long pull-down, trips near 0.85 VDD
xsense_park sense_n wake VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_n sense_n VDDP sense_cut VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.063 pd=1.42 ps=0.3
xsense_cut sense_cut wake VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.3 ps=1.42
xup_p up sense_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_n up sense_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MAIN ENABLE LATCH
* q = wake and (up or q), so a droop that drops up cannot turn the main section off again.
xl1_pa l1_a up VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xl1_pb hold_n q l1_a VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xl1_na hold_n up VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1_nb hold_n q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2_pa l2_a hdr_sleep VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26
xl2_pb q hold_n l2_a VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3
xl2_na q hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2_nb q hdr_sleep VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MAIN GATE DRIVER
xmg_p main_gate q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg_n main_gate q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 ns turn-on, VDDP is already near VDD

* MAIN SECTION
* 360 um, about 14 ohm at ss, holds a 5 mA search pulse under 90 mV of droop
xmain0 VDDP main_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmain1 VDDP main_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmain2 VDDP main_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmain3 VDDP main_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmain4 VDDP main_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmain5 VDDP main_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6

* DECOUPLING
* 2 pF of MIM over the header
xdecap0 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xdecap1 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xdecap2 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xdecap3 VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends power_gate
