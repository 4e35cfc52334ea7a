# Input latches charged the gated supply in sleep

In the first whole-macro run VDDP rose from 0.1 V to 0.56 V in the 10 ns before E0, with the header still off. The
key latches in sl_driver and the se and we latches in phase_gen took their inputs through transmission gates, so a
pin driven high reached a PMOS diffusion in the VDDP well and charged the unpowered supply through its junction. That
path also costs current in sleep and decides what the latches hold when VDDP returns.

Each of these latches now starts with a clocked inverter, so the pins reach gates only, and a clocked inverter in the
feedback keeps the state while the clock is high. The write driver and the decoder were drawn that way from the start.
After the change the wake bench read VDDP within 0.2% of VDD 5 ns after E0 at every corner, in the run of
`make check` on a clean clone of commit 5412517.
