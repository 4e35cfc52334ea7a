write_block: write driver, WL decoder and cam_cell column and row

* SUPPLIES
vss VSS 0 0
vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vbuf vbuf 0 {vdd}

* STIMULUS
* Three writes: word 0 to 1, word 5 to 0, word 0 back to 0. Inputs change while lclk is low.
vlclk_in lclk_in 0 pwl(0n 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0)
vwr_in wr_in 0 pwl(0n 0 2.2n 0 2.3n {vdd} 7n {vdd} 7.1n 0 12.2n 0 12.3n {vdd} 17n {vdd} 17.1n 0 22.2n 0 22.3n {vdd} 27n {vdd} 27.1n 0)
vwdata_in wdata_in 0 pwl(0n {vdd} 10n {vdd} 10.1n 0)
vwdatab_in wdatab_in 0 pwl(0n 0 20n 0 20.1n {vdd})
va0_in a0_in 0 pwl(0n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
va2_in a2_in 0 pwl(0n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
vlow low_in 0 0
xbuf_lclk lclk_in VSS VSS vbuf vbuf lclk sky130_fd_sc_hd__buf_4
xbuf_wr wr_in VSS VSS vbuf vbuf wr sky130_fd_sc_hd__buf_4
xbuf_wdata wdata_in VSS VSS vbuf vbuf wdata sky130_fd_sc_hd__buf_2
xbuf_wdata_b wdatab_in VSS VSS vbuf vbuf wdata_b sky130_fd_sc_hd__buf_2
xbuf_a0 a0_in VSS VSS vbuf vbuf a0 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_in VSS VSS vbuf vbuf a2 sky130_fd_sc_hd__buf_2
xbuf_a1 low_in VSS VSS vbuf vbuf a1 sky130_fd_sc_hd__buf_2
xbuf_a3 low_in VSS VSS vbuf vbuf a3 sky130_fd_sc_hd__buf_2
xbuf_clamp low_in VSS VSS vbuf vbuf clamp sky130_fd_sc_hd__buf_2

* DUT
xdec a0 a1 a2 a3 lclk wr clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDDP VSS wl_decoder
xwd wdata lclk wr bl blb VDDP VSS write_driver
xwd_row wdata_b lclk wr bl_row blb_row VDDP VSS write_driver

* COLUMN
* Search lines and match lines rest high as in precharge.
xtarget VDDP wl0 bl blb VDDP VDDP VDD VSS cam_cell
xcol1 VDDP wl1 bl blb VDDP VDDP VDD VSS cam_cell
xcol2 VDDP wl2 bl blb VDDP VDDP VDD VSS cam_cell
xcol3 VDDP wl3 bl blb VDDP VDDP VDD VSS cam_cell
xcol4 VDDP wl4 bl blb VDDP VDDP VDD VSS cam_cell
xcol5 VDDP wl5 bl blb VDDP VDDP VDD VSS cam_cell
xcol6 VDDP wl6 bl blb VDDP VDDP VDD VSS cam_cell
xcol7 VDDP wl7 bl blb VDDP VDDP VDD VSS cam_cell
xcol8 VDDP wl8 bl blb VDDP VDDP VDD VSS cam_cell
xcol9 VDDP wl9 bl blb VDDP VDDP VDD VSS cam_cell
xcol10 VDDP wl10 bl blb VDDP VDDP VDD VSS cam_cell
xcol11 VDDP wl11 bl blb VDDP VDDP VDD VSS cam_cell
xcol12 VDDP wl12 bl blb VDDP VDDP VDD VSS cam_cell
xcol13 VDDP wl13 bl blb VDDP VDDP VDD VSS cam_cell
xcol14 VDDP wl14 bl blb VDDP VDDP VDD VSS cam_cell
xcol15 VDDP wl15 bl blb VDDP VDDP VDD VSS cam_cell

* REST OF WORD 0
* The 15 other bits share one driver, a load like one column of 16 cells.
xrow1 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow2 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow3 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow4 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow5 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow6 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow7 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow8 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow9 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow10 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow11 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow12 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow13 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow14 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell
xrow15 VDDP wl0 bl_row blb_row VDDP VDDP VDD VSS cam_cell

* WIRE AND ROW ESTIMATES
cwire_bl bl VSS 10f  $ estimate, 16 x 3 um of line
cwire_blb blb VSS 10f  $ estimate, 16 x 3 um of line
cwire_bl_row bl_row VSS 10f  $ estimate, 16 x 3 um of line
cwire_blb_row blb_row VSS 10f  $ estimate, 16 x 3 um of line
cwire_wl0 wl0 VSS 15f  $ estimate, 16 x 4.6 um of line
cload_wl1 wl1 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl2 wl2 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl3 wl3 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl4 wl4 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl5 wl5 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl6 wl6 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl7 wl7 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl8 wl8 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl9 wl9 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl10 wl10 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl11 wl11 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl12 wl12 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl13 wl13 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl14 wl14 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line
cload_wl15 wl15 VSS 45f  $ estimate, 15 cells of 2 access gates and 16 x 4.6 um of line

* INITIAL STATE
.ic v(xtarget.d)=0 v(xtarget.db)={vdd} v(xcol1.d)={vdd} v(xcol1.db)=0 v(xcol2.d)=0 v(xcol2.db)={vdd}
.ic v(xcol3.d)={vdd} v(xcol3.db)=0 v(xcol4.d)=0 v(xcol4.db)={vdd} v(xcol5.d)={vdd} v(xcol5.db)=0
.ic v(xcol6.d)=0 v(xcol6.db)={vdd} v(xcol7.d)={vdd} v(xcol7.db)=0 v(xcol8.d)=0 v(xcol8.db)={vdd}
.ic v(xcol9.d)={vdd} v(xcol9.db)=0 v(xcol10.d)=0 v(xcol10.db)={vdd} v(xcol11.d)={vdd} v(xcol11.db)=0
.ic v(xcol12.d)=0 v(xcol12.db)={vdd} v(xcol13.d)={vdd} v(xcol13.db)=0 v(xcol14.d)=0 v(xcol14.db)={vdd}
.ic v(xcol15.d)={vdd} v(xcol15.db)=0 v(xrow1.d)={vdd} v(xrow1.db)=0 v(xrow2.d)={vdd} v(xrow2.db)=0
.ic v(xrow3.d)={vdd} v(xrow3.db)=0 v(xrow4.d)={vdd} v(xrow4.db)=0 v(xrow5.d)={vdd} v(xrow5.db)=0
.ic v(xrow6.d)={vdd} v(xrow6.db)=0 v(xrow7.d)={vdd} v(xrow7.db)=0 v(xrow8.d)={vdd} v(xrow8.db)=0
.ic v(xrow9.d)={vdd} v(xrow9.db)=0 v(xrow10.d)={vdd} v(xrow10.db)=0 v(xrow11.d)={vdd} v(xrow11.db)=0
.ic v(xrow12.d)={vdd} v(xrow12.db)=0 v(xrow13.d)={vdd} v(xrow13.db)=0 v(xrow14.d)={vdd} v(xrow14.db)=0
.ic v(xrow15.d)={vdd} v(xrow15.db)=0

.control
save v(wr) v(wl0) v(xtarget.d) v(xcol1.d) v(xcol2.d) v(xcol3.d) v(xcol4.d) v(xcol5.d) v(xcol6.d) v(xcol7.d) v(xcol8.d) v(xcol9.d) v(xcol10.d) v(xcol11.d) v(xcol12.d) v(xcol13.d) v(xcol14.d) v(xcol15.d) v(xrow1.d) v(xrow2.d) v(xrow3.d) v(xrow4.d) v(xrow5.d) v(xrow6.d) v(xrow7.d) v(xrow8.d) v(xrow9.d) v(xrow10.d) v(xrow11.d) v(xrow12.d) v(xrow13.d) v(xrow14.d) v(xrow15.d)
tran 10p 32n

* WRITE TIME
let supply = vecmax(v(wr))
let half = supply / 2
meas tran wr_rise_a when v(wr)=$&half rise=1
meas tran flip_rise when v(xtarget.d)=$&half rise=1
meas tran wr_rise_c when v(wr)=$&half rise=3
meas tran flip_fall when v(xtarget.d)=$&half fall=1
let write_rise_ns = 1e9 * (flip_rise - wr_rise_a)
let write_fall_ns = 1e9 * (flip_fall - wr_rise_c)
let write_ns = max(write_rise_ns, write_fall_ns)
meas tran wl_rise when v(wl0)=$&half rise=1
let wl_ns = 1e9 * (wl_rise - wr_rise_a)

* FINAL STATE
* Expected at the end: word 0 holds 0 in the target and 1 in the other bits, word 5 holds 0, the rest keep their start.
let last = length(time) - 1
let errors = 0
let errors = errors + (v(xtarget.d)[last] gt half)
let errors = errors + (v(xcol1.d)[last] lt half)
let errors = errors + (v(xcol2.d)[last] gt half)
let errors = errors + (v(xcol3.d)[last] lt half)
let errors = errors + (v(xcol4.d)[last] gt half)
let errors = errors + (v(xcol5.d)[last] gt half)
let errors = errors + (v(xcol6.d)[last] gt half)
let errors = errors + (v(xcol7.d)[last] lt half)
let errors = errors + (v(xcol8.d)[last] gt half)
let errors = errors + (v(xcol9.d)[last] lt half)
let errors = errors + (v(xcol10.d)[last] gt half)
let errors = errors + (v(xcol11.d)[last] lt half)
let errors = errors + (v(xcol12.d)[last] gt half)
let errors = errors + (v(xcol13.d)[last] lt half)
let errors = errors + (v(xcol14.d)[last] gt half)
let errors = errors + (v(xcol15.d)[last] lt half)
let errors = errors + (v(xrow1.d)[last] lt half)
let errors = errors + (v(xrow2.d)[last] lt half)
let errors = errors + (v(xrow3.d)[last] lt half)
let errors = errors + (v(xrow4.d)[last] lt half)
let errors = errors + (v(xrow5.d)[last] lt half)
let errors = errors + (v(xrow6.d)[last] lt half)
let errors = errors + (v(xrow7.d)[last] lt half)
let errors = errors + (v(xrow8.d)[last] lt half)
let errors = errors + (v(xrow9.d)[last] lt half)
let errors = errors + (v(xrow10.d)[last] lt half)
let errors = errors + (v(xrow11.d)[last] lt half)
let errors = errors + (v(xrow12.d)[last] lt half)
let errors = errors + (v(xrow13.d)[last] lt half)
let errors = errors + (v(xrow14.d)[last] lt half)
let errors = errors + (v(xrow15.d)[last] lt half)
print wl_ns write_rise_ns write_fall_ns write_ns errors
.endc
.end
