# Input pin capacitance

The datasheet's input capacitances come from `make pin-caps`: one whole-macro run at tt, awake and idle with the
clock running, in which each input pin is driven by its own ideal source with a 0.1 ns edge, rising and then falling
in the clock-high half of an idle cycle. C is the charge that the source delivers over one edge divided by the
supply, and the table gives the largest over the rise, the fall and the pins of a group.

## The failure

The first run integrated each source's current with `meas tran ... integ` over the edge's window, and se came out
4.05 fF on the rise and 5.03 fF on the fall, up to 22% apart, for a pin that meets the same gates on both edges.
The integral is the trapezoid rule over the saved time points, which need not equal the charge that the solver
itself integrates around the source edges' breakpoints.

## Fix

Each source now drives a charge meter: a current-controlled source into a 1 F capacitor, which the solver integrates
as it integrates every other charge, read before and after the window. se then gave 4.13 fF on both edges, and on a
single key latch the meters gave the same charge whatever the step limit or the integration method (hand decks).
The same meter on the macro's supply in a copy of the energy split deck read 1.2% below the energy bench's integral
(note on search energy by block); the energy bench was left as it is.
