# Whole-macro runs out of memory in parallel

The first full sign-off run started eight whole-macro decks at once. Five of them were killed by the kernel's
out-of-memory handler, each holding 3.1 to 3.7 GB, and their logs stopped after the circuit was read, so the rows of
function and wake had no value.

We first saved only the nodes that each check reads (the supply and its current, clk, ready, msen, VDDP and the
16 match outputs, and in the margin deck the lines, compare nodes and controls that it and the model bench
measure). That did not change the size of a run: the function deck still held 3.7 GB and the margin deck 3.0 GB.
The memory goes with the number of kit transistors, each of which carries its own copy of a binned model, and not
with the waveforms.

The sign-off target then passed signoff a job count of one simulation per 4.5 GB of memory, five on a 23 GB machine.
That run finished, but with about 2 GB left free the decks ran two to twenty times slower than alone: the
sleep-entry deck at sf did not finish in 20 minutes there and took 57 s of analysis alone. The target then allowed
one simulation per 7 GB. Four whole-macro runs and a margin run together (about 18 GB) later ran at the speed of
one alone, so the target now allows one simulation per 4.6 GB (five on this machine, 19 GB if all five are whole-macro
runs, which has not been tried), and no more than there are cores. The decks keep
their short save lists.

## Runs beside sign-off

A clean-clone run of `.ci/run` at commit d8e2b6c lost its function and setup-and-hold runs to the out-of-memory
handler (kernel log, each ngspice at about 3.6 GB), because we ran the crossings and then the 200-sample mismatch
target beside it. A mismatch sample of the margin deck holds 2.9 GB, not the few hundred MB of the same deck without
mismatch, since every transistor then takes its own draw. Five sign-off jobs and three such samples need about
27 GB. That run was stopped and repeated alone. The 200-sample target and the crossings must run on their own.
