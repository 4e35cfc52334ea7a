# cam_seq input window at the slow corner

## What we saw
The routed sequencer meets setup at both corners but misses hold by 0.24 ns at the slow corner
(ss, -40 C, 1.60 V). The failing path runs from the sleep pin through one a31oi gate to the D input of
the state register. The stock flow reports that it cannot repair the hold check within its margin.

## Cause
The macro gives its inputs 0.5 ns of setup and 0.3 ns of hold at the clk pin. The state registers run
on gclk, which at the slow corner arrives about 0.6 ns after clk because the kit clock gate drives the
registers and the gclk port. With 0.1 ns of setup uncertainty and the 5% derates this leaves a window of
roughly 0.3 ns for the delay from any command pin to a register. The se and we paths pass two gates and
sit at the top of that window (0.33 ns of setup slack). The sleep path passes one gate and falls below it.
A hold buffer of about 0.3 ns on the sleep branch would use up the setup slack, so the repair gives up.

## What was tried
- A clock tree from the stock flow put about 1.1 ns of latency at the slow corner behind the gate and
  missed hold by 0.42 to 0.62 ns. CTS is now limited to the raw clk net, so the gate drives its sinks.
- Port buffers added about 0.25 ns to the se and we paths and broke setup, so they are off.
- The sleep pin was given 1.0 ns of setup for the gate latch, which alone needs about 0.37 ns at the slow
  corner. Since the fix below, the path through the delay cell sets the sleep pin's setup (datasheet, Timing).

## Fix
The sleep pin now reaches the state register through a kit delay cell (dlygate4sd3) instantiated in the
RTL for synthesis, while the clock gate still takes the pin directly. `make flow-bench` then gave 0.097 ns
of setup slack, 0.049 ns of hold slack and no route violation at the slow and fast corners.

## What the logic benches cover of the clocking and hold

The only change to cam_seq since the first cut is the delay cell on the sleep pin's branch to the state register,
which exists in the synthesised netlist only (the RTL passes sleep straight through). `make logic-bench`, sign-off's
bench logic, runs the self-checking sequence bench and the reset test on the RTL and on the synthesised netlist, and
the netlist holds the delay cell (one dlygate4sd3 in build/cam_seq/cam_seq_syn.v, read at commit 67fcd5d). So the
gate-level runs carry sleep through the cell in every case the bench drives: sleep entry after an idle edge, sleep
with a search or write on the same edge (not taken), sleep pulses inside a cycle while asleep, reset in every state,
and random traffic whose inputs change from 0.3 ns after an edge, the stated hold, to 0.85 ns before the next. The
reset test starts each of the eight values of sleep, se and we from reset, so the cell's output is settled before
the first edge.

Both benches run the kit's Verilog with zero delays (FUNCTIONAL, UNIT_DELAY empty), so they check function and not
timing. Whether the delay cell holds sleep past gclk at the register is a question for static timing, which the flow
bench answers at the slow and fast corners with the 5% derates of flow/cam_seq.sdc: 0.097 ns of setup slack, 0.049
ns of hold slack and no route violation in the clean-clone sign-off run of commit 27476b7. No gate-level simulation
with the kit's delays (SDF) has been run.

The other clocking changes of that work (lclk, wclk, eval, wr and clr formed from the clk pin in phase_gen, and the
clock gate driving only cam_seq's registers and the late chain) are in transistor-level blocks that these benches do
not hold. The setup and hold bench drives every pin inside its stated window at every corner on the whole macro, and
the function and wake benches run the same clocks.
