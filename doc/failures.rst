Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Level shifter too slow on the sampling edge
-------------------------------------------
The first level shifter took ``out`` from the node that its weak cross-coupled
PMOS has to lift, so the sampling edge came 3.4 to 5.5 ns after the logic edge.
``out`` is now taken from the node that the strong pull-down moves, and the
sampling edge comes 0.5 to 1.1 ns after the logic edge over the corners.

Preamp tail enabled before the switches opened
----------------------------------------------
With both level-shifter outputs taken from one node, ``outb`` rose 0.05 to
0.1 ns before ``on`` fell, so the preamp tail came on while the switches still
conducted. That brings back the input-dependent gate charge that the tail-off
tracking phase is there to avoid. ``outb`` now follows ``out`` through three
more inverters and rises 0.3 to 0.6 ns after the switches open.

Preamp outputs above the lv limit
---------------------------------
The first preamp cut its tail current with a series switch. When the tail came
back on, the charge on the tail node kicked the outputs to 2.16 V, on the gates
of the lv latch. The preamp now steers the tail current away instead of cutting
it, which held the peak to 1.11 V at tt in a single-conversion run.

vlnggen names the library after a .v file
-----------------------------------------
Given only ``.sv`` sources, ``ngspice vlnggen`` names its library ``.so``,
because it only looks at ``.v`` files for the name. The Makefile hands the
wrapper over through a ``.v`` link.

No operating point at full supplies
-----------------------------------
Started at full supplies, the whole converter's operating point failed, with
gmin and source stepping ending in NaN. The converter bench starts from ramped
supplies, as a real power-up does, and releases reset after the bias has
started.

The converter record padded to the time scale
---------------------------------------------
The first converter bench wrote its eight codes with ``wrdata`` in the transient
plot, which padded them to the length of the time scale with garbage. The
record reader refused the file (a value that is not finite), so the run failed
rather than passing. The codes are now copied to a plot of their own before
they are written.
