# Array supply left floating by a long subcircuit call

The first whole-macro runs passed at tt and sf and failed at fs (15 errors), ff (3) and ss (1). Every failing search
was a matched word read as a miss. At fs the high node of every array cell sat at the same voltage, falling from
1.62 V at 100 ns to 1.07 V at 190 ns, while the replica cells, wired to the same VDD one level up, held 1.62 V.

The array's VDD had become a node of its own. In the run's node list it appears as `xdut.{vdd}`. ngspice renames a
node that has the name of a parameter (here `vdd`, which every corner sets) when the node stands about 100 words into
a subcircuit call inside another subcircuit. The cam_array call in cam16x16 has 103 nodes with VDD near the end. A
five-line deck reproduces it: with 90 nodes ahead of VDD the supply connects, with 100 it does not. With VDD first it
connects at any length. The floating supply kept its start-up charge long enough at cold corners and leaked away at
85 C, which is why the failures tracked temperature.

We put the supplies first in the port lists of cam_row and cam_array (scripts/make_levels.py says why), and in the
decks that call them. Every figure taken before the change was thrown away.
