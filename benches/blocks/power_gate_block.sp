power_gate block: wake, droop and sleep leakage

.param tw = 2n

* SUPPLIES
vss VSS 0 0
vbuf vbuf 0 {vdd}
vdd_w vdd_w 0 {vdd}
vdd_z vdd_z 0 {vdd}
vdd_m vdd_m 0 {vdd}

* SLEEP DRIVE
vwake_in wake_in 0 pwl(0 {vdd} {tw} {vdd} {tw+0.1n} 0)
xbuf_w wake_in VSS VSS vbuf vbuf hdr_sleep_w sky130_fd_sc_hd__buf_2
vsleep_in sleep_in 0 {vdd}
xbuf_s sleep_in VSS VSS vbuf vbuf hdr_sleep_s sky130_fd_sc_hd__buf_2

* HEADERS
xpg_w hdr_sleep_w vdd_w vddp_w VSS power_gate
xpg_z hdr_sleep_s vdd_z vddp_z VSS power_gate
xpg_m hdr_sleep_s vdd_m vddp_m VSS power_gate

* PERIPHERY LOAD
cperiph_w vddp_w VSS 20p  $ estimate, periphery on VDDP
cperiph_z vddp_z VSS 20p  $ estimate
cperiph_m vddp_m VSS 20p  $ estimate
* 2 mA for the first 10 ns of wake, scaled down near 0 V so that it never drives VDDP negative
vload_on load_on 0 pwl(0 0 {tw} 0 {tw+0.1n} 1 {tw+10n} 1 {tw+10.1n} 0)
bload vddp_w VSS i = 2m * v(load_on) * min(1, max(v(vddp_w), 0) / 0.2)
* 5 mA search pulse
iload vddp_w VSS pwl(0 0 {tw+40.5n} 0 {tw+40.55n} 5m {tw+41.55n} 5m {tw+41.6n} 0)

.ic v(vddp_w)=0 v(vddp_z)=0 v(vddp_m)=0.9

.control
save v(hdr_sleep_w) v(vddp_w) v(vdd_w) v(load_on) i(vdd_w) i(vdd_z) i(vdd_m)
tran 10p 300n

* FIGURES
let supply = v(vdd_w)[0]
let half = supply / 2
meas tran t_wake when v(hdr_sleep_w)=$&half fall=1
let t_five = t_wake + 5n
meas tran vddp_five find v(vddp_w) at=$&t_five
let vddp_at_5ns_pct = 100 * (1 - vddp_five / supply)
let near = 0.95 * supply
meas tran t_near when v(vddp_w)=$&near rise=1
let vddp_95_ns = 1e9 * (t_near - t_wake)
let t_peak_end = t_wake + 30n
meas tran peak_a max i(vdd_w) from=0 to=$&t_peak_end
meas tran trough_a min i(vdd_w) from=0 to=$&t_peak_end
let peak_ma = -1000 * trough_a
let t_pulse = t_wake + 40.3n
let t_before = t_pulse - 1n
let t_after = t_pulse + 2n
meas tran vddp_before avg v(vddp_w) from=$&t_before to=$&t_pulse
meas tran vddp_low min v(vddp_w) from=$&t_pulse to=$&t_after
let droop_mv = 1000 * (vddp_before - vddp_low)
meas tran sleep_a avg i(vdd_z) from=100n to=300n
meas tran sleep_mid_a avg i(vdd_m) from=100n to=300n
let sleep_ua = -1e6 * sleep_a
let sleep_mid_ua = -1e6 * sleep_mid_a
print vddp_95_ns vddp_at_5ns_pct peak_ma droop_mv sleep_ua sleep_mid_ua
.endc
.end
