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

Folding node off centre over temperature
----------------------------------------
The first sizing of the NMOS boosters and their level-shifting followers put the
reference buffer's folding node at 0.23 V cold and 0.48 V hot. The follower ran
in weak inversion, where its Vsg falls by about 1 mV/K, while the booster's Vgs
rises. A 40 um follower and a 1.5 um long booster brought the node to 0.30 to
0.49 V over the four corners.

Booster clamp with a forward-biased junction
--------------------------------------------
The first low clamp on an NMOS booster was a PMOS diode whose well sat on the
follower's source. Its drain junction was forward-biased by about 0.4 V and cost
3 dB of loop gain at 125 C. An NMOS diode replaced it.

Folding sinks short of 1.25 times the tail
------------------------------------------
Sinks mirrored at 40 times their reference carried only 1.20 times the tail,
because they sit at 0.38 V against the reference's 0.76 V. A ratio of 42 and a
300 uA tail give 1.29 to 1.40 times at every corner.

Boost loop margin at 47 degrees
-------------------------------
With 20 uA NMOS boosters the boost loops had 47 degrees of margin, because the
booster's unity-gain frequency (210 MHz) sat near the folding-node pole. At
10 uA the margins are 57 to 64 degrees.

AC probe altered to 1 V DC
--------------------------
In the boost bench, ``alter @v.x.$probe[acmag]`` set the probe's DC value to
1 V and broke the operating point, because ``[acmag]`` was read as an index.
The bench uses ``alter v.x.$probe acmag = 1``.

Loop gain with floating top plates
----------------------------------
Measuring the buffer's loop gain with the top plates floating left the operating
point nearly singular, and a 1 Tohm shunt that fixed ss_hot broke ff_cold. The
loop bench measures while tracking, which gave 5 to 6 degrees less margin than
the floating state in the runs where both converged.

No start-up branch: the zero state exists
-----------------------------------------
bias_startup was run once, outside CI, on a copy of bias_gen with both start-up
injectors removed. At tt ibuf stayed at 59 pA after the 1 us supply ramp instead
of 19.7 uA, and at 0.8 pA after the zero-state clamps were released, so the
zero-current state exists and the core stays there without help. Measured
against its own final value, that run still reported settle times of 18 and
15 us. The bench now prints no settle_us when any output ends below 1 uA.

Start-up injector deadlock at -40 C
-----------------------------------
The first injector of the bias generator's second core pulled the PMOS gate
straight to vss. That took away the drain-source voltage of the device that
lifts the resistor node, so the start-up node stayed high at -40 C and the
injector stayed on. Injecting into the resistor node fixed it.

Start-up overshoot into the preamp
----------------------------------
Start-up injectors with L = 2 um drove ipre to 4.6 to 11 times its final value
during start-up, which pushed the preamp outputs to 1.6 to 2.8 V. With
L = 10 um the overshoot on a supply ramp is 1.17 to 1.44 times, and settling
still takes 0.83 us or less.

Preamp output clamp that killed the gain
----------------------------------------
With the pair fully steered, one preamp output rose to 1.5 V or more, because the
loads absorb only half the tail at a sane voltage. A replica-referenced PMOS
clamp to vss loaded the outputs at balance and cut the gain from 10.6 to 1.8.
Two lv PMOS, each a diode between the outputs, limit only the differential swing
and leave the balanced point alone.

SR latch loading the StrongARM
------------------------------
A NAND SR latch hung directly on the StrongARM's output nodes loaded them
according to its held state, which gave more than 5 mV of state-dependent
offset at the latch input. Inverters between the two fixed it.

Slow offset search
------------------
The first offset search used ``alterparam``, ``reset`` and a new operating
point for each bisection step. It took 10 to 16 s a sample and met convergence
failures. A single transient that stops, changes the inputs and resumes takes
about 6 s a sample.

bias_startup with the real consumers
------------------------------------
bias_startup first loaded the generator with bare PMOS diodes and ramped vdda
alone, so it neither loaded the generator with its real next stages nor used
the core supply that the converter's start-up depends on. With the reference
buffer, the preamp and its level shifter as loads, the operating point at full
supplies no longer converged, and starting every node at 0 V with ``uic`` under
full supplies stopped at ss_hot and ff_cold with a time step too small at 50 ps.
Both cases now start from supplies at 0 V, the second reaching full supplies in
10 ns while its clamps hold the cores off, and the bench runs at all four
corners.

Cascode headroom at 125 C with bcs resistors
--------------------------------------------
At ss, 125 C and 1.08/2.97 V with bcs resistors, a crossing that CI does not run,
the reference buffer's folding node sat at 0.546 V and the output NMOS cascode
kept only 38 mV above Vdsat, with the loop gain down to 87.0 dB. The bcs resistors
raise every bias current by about a quarter, which lifts the boosters' Vgs, while
the followers' Vsg falls when hot. Boosters of 2 um, followers of 70 um and
cascodes of 50 um hold the node between 0.28 and 0.51 V and leave the cascode
0.10 V of headroom there. Cascodes of 80 um gave more headroom but slowed the
boosters, and the MSB step error at ss_hot rose from 0.33 to 0.60 mV.

Buffer loop gain lost to driver leakage at ff, 125 C, 1.08 V
------------------------------------------------------------
At ff, 125 C and 1.08/2.97 V the buffer's loop gain is 77.1 dB against 85 dB. The
output PMOS of the DAC drivers have their sources on vref and their gates only
0.18 V above it, on vdd, so their subthreshold current follows vref and loads it
with 0.36 uS (2.8 Mohm). With the drivers' gates held at 1.32 V, the same bench
gives 91.7 dB. Against that load the buffer would need more than twice its pair's 3.1 mS,
so the fix belongs in the drivers.

Three changes to the output PMOS were tried, each with refbuf_loop at ff_hot_low and
refbuf_step at ss_hot. A longer channel at the same on-resistance (L of 0.2, 0.26
and 0.3 um) gave 85.1, 86.3 and 87.6 dB, but the slower bottom-plate edge doubled
the MSB step's error at ss_hot with the 2.4 um array of the time, from 0.32 to
between 0.60 and 0.68 mV. Two devices in series at twice the width gave 82.8 dB. The n-well on vdd instead of vref, a
reverse body bias of 0.18 V, gave 81.1 dB, and with L of 0.16 um 85.9 dB, but with
the 2.6 um array that leaves the MSB step's error at 0.84 mV against 0.88 mV (0.57 mV
with the drivers as they are). None holds both rows with margin, so the drivers are
unchanged and the row crossing_loop_gain in signoff/buffer_crossings.toml stays
listed in signoff/pending with its figure.

Gain error against an unfounded wire estimate
---------------------------------------------
The first cut carried 15 fF of top-plate wiring a side, 10 fF in the array and
5 fF in the top level, with no derivation, and its gain error was +1.81% at tt
against 2%. Each fF to a fixed node adds about 0.02% there. The estimate is now
worked out in ``tools/gen_cap_dac.py`` from a floorplan of the array (16 by 32
units in a dummy ring, a TopMetal1 strip down every column, a spine and a trunk
to the switch and the preamp) and the kit's extraction capacitances. It gives
123.8 fF over the array's own bottom plates, which the netlist spreads over the
bits by weight, and 28.8 fF to fixed nodes. The top level's 5 fF are dropped,
because the trunk is in the generator. The margin was bought with a larger unit,
2.6 um instead of 2.4 um (C_T 5.40 pF a side), and with the switch change below.
adc_dc then gave 1.38 to 1.56% at ff_cold, ss_cold and ss_hot and 1.49% at tt.

Switch charge that follows the input
------------------------------------
With a fast gate edge the NMOS sampling switch left part of its channel charge on
the top plate, and the part depended on the input, which adds to the gain error:
+0.25% of slope over +-0.8 V at tt and +0.44% at ff_cold. 33 kohm of rppd in the
gate path slows the edge near turn-off, so most of the charge returns into the
low-impedance input, and the slope error falls to 0.00% and -0.16%. The slower
gate then fell after the preamp enable, which the three-inverter delay of the
level shifter no longer covered. An RC of 54 kohm into 86 fF now holds the enable
back until 3.9 ns (ff_cold) to 7.1 ns (ss_hot) after the sampling edge.

Wrong decisions after the MSB step
----------------------------------
The first cut raised a capacitor on the falling clock edge, 20.8 ns before the next
strobe, and the preamp, whose outputs settle with about 4 ns, started each decision
from the clamp of the previous one (-0.55 V differential). The review read a +1.01 mV
residue as -13 mV at the preamp output at ss_hot, a wrong decision and a code error of
up to about 1.2 LSB at every major transition. The eight DC inputs of adc_dc did not
fall into that band. The latch now hands its decision to the logic on two outputs while
its clock is high, a one-hot register names the bit that the decision belongs to, and
the decision itself raises that bit's capacitor. The DAC then moves 0.9 (ff_cold) to
1.8 ns (ss_cold) after the strobe, so the buffer and the preamp have about 40 ns before
the next one. The SR latch behind the StrongARM went, because the logic now holds the
decision. comp_decide
runs the MSB step from the real driver, buffer, decap, DAC, switches, preamp and latch
for residues of +0.88 and -0.88 mV, each after a full-swing decision of the other sign.
It was written for the new timing and was not run on the first cut.

Offset with a small margin
--------------------------
The pair was one 24 um by 0.5 um device a side, and its offset sigma was 2.96 mV from
30 samples at ss_hot, whose one-sided 95% bound is 3.8 mV against the 3 mV row. The
kit draws the hv PMOS length mismatch as an absolute 3 nm once a device, so a wider
device did not reduce it. A longer device at the same area, W 12 um and L 1 um, ran the
pair at a gm/ID of 3 at ss_hot, which gave a preamp gain of 6 and 260 uV of noise, and
its length term fell by only a tenth. The pair is now four separate 6 um fingers a side
at the same 12 um2, which halves the length term and keeps the top-plate capacitance.
At 30 samples the offset sigma is 2.25 to 2.34 mV at the four corners, whose 95% bound
is 3.0 mV.

Both decisions at once near a zero input
----------------------------------------
Without the SR latch, the two decision outputs are inverters on the StrongARM's
output nodes. At the mid-scale input of adc_dc (0 mV) the StrongARM sat at its
metastable point for about 5 ns at tt with both nodes at 0.53 V, below the inverters'
threshold, so both outputs read high, both MSB capacitors rose and the code was 1023
instead of 511 or 512. The logic now takes a decision only from one output high, and a
bit that is decided one way cannot be set the other way, so each bit moves one side of
the DAC at most. At ff_cold the same input then left the latch balanced for the whole
strobe, the MSB got no decision and no capacitor, and the code was 256. A bit whose
strobe ends with no decision now reads as below, and its capacitor rises on the falling
edge, so that the code and the DAC agree.

No operating point for the switch bench at ff_cold_wcs
------------------------------------------------------
At the crossing of fast devices, cold and wcs passives, switch_track stopped before
its transient: gmin stepping, source stepping and the transient fallback all failed
to find the operating point, with the level shifter and the bias generator held in
the same deck. The bench now puts a 1 Tohm shunt on every node (the option that
comp_decide already uses), with which true gmin stepping completes. Found by
``make crossings``; at ff_cold_wcs tau is then 0.51 ns at mid-scale and 0.59 ns at
the high end, and at tt 0.74 and 0.90 ns as before (switch_track run alone, one
thread, on the fixed bench).

The decision bench over its time on one thread
----------------------------------------------
comp_decide took 29 to 43 s at ff_cold and 32 s at tt on one thread on this machine,
against 30 s. About 5 s of it is the operating point, which plain Newton steps do not
reach with the level shifter in the deck (without it they take 43 iterations), so
source stepping fails and the transient fallback finds it; this stays with the
operating-point work of the next issue. The bench now runs the trapezoidal rule, a fifth
fewer iterations, and slots of four clocks, with the reset asserted just after the
bit-6 strobe: 25 s at ff_cold and 26 s at tt with signoff sim on one thread. Against
the earlier deck at ff_cold the residues moved by up to 3 uV and the strobe error by
0.1 uV.

Buffer operating point lost with the cell's nodesets
----------------------------------------------------
Once the buffer was split into leaves, its nodesets left the drawn cell, and every
buffer bench fell back to ngspice's transient operating point, at tt too. Nodesets put
back by hierarchical name help only near each corner's own point: on the loop's high-gain
nodes (gp2, mirror, tail, nsink and gn2) an error of 0.1 V sent Newton back to the
fallback at ss_cold, so no single set of values holds at every corner. A 1 Tohm node
shunt and larger iteration limits (itl1, itl2) did not help. The benches now start
Newton from values that follow vdda on the PMOS side, which brings refbuf_loop to its
point without the fallback at tt, ss_hot and ff_cold, and every AC and noise bench
checks its point by 20 us of transient from it: a true DC solution holds still. The
first limit of that check, 50 uV, was below the solver's own tolerance (reltol 1e-4 is
90 uV on vref), and refbuf_loop's point at ff_cold moved by 203 uV within it; the limit
is now 1 mV. These figures are from signoff sim of refbuf_loop at each corner, one
thread, on the schematic leaves.

Loop gain read from the voltage alone
-------------------------------------
The buffer's main loop was broken by a 0 V source at the pair's gate and read as a
voltage ratio, which ignores the current that the 960 um pair's gate takes near
crossover. Read with Middlebrook's two injections at the same point, the phase margin
at ff_cold came out 63.0 degrees against 70.0 from the voltage alone, and 67.2 against
73.7 at tt (refbuf_loop, which prints both, by signoff sim on the schematic leaves).
The loop gain at 10 Hz is the same either way. Both figures are printed, and the row
takes the two-injection one.

Device probes lost in the extraction
------------------------------------
refbuf_loop read each folding sink's and NMOS cascode's Vdsat from the device
(``@n.xbuf.xmn_sink1...[vdss]``), but an extracted netlist renumbers its devices, so
these names vanish once the OTA is drawn. The bench now drives a copy of each device,
sized as in ref_ota, with ideal copies of its terminal voltages and reads Vdsat from
the copy.

A deck without the core supply
------------------------------
The first deck for the buffer's own configuration drove the buffer alone from ideal bias
currents into a 5 pF cap_cmim. signoff refused it, because the deck never uses {vdd},
which every corner sets. The configuration now runs refbuf_loop itself, which includes
the cells of the load (DAC, drivers, switches, decap, bias) from cells/. Where those are
listed cells, as in signoff/ampsar.toml, signoff replaces the included copies with its
own, so both configurations simulate the same circuit.

Folding-node wiring of the first drawn OTA
------------------------------------------
The first drawing of ref_ota put 170 fF of wiring on each folding node, half of it
coupling to tail: a grid of 25 Metal2 rails crossed every Metal1 strip of the pair, and
the drain strips ran the full 40 um beside the source strips. On that extraction the
buffer's error 18 ns after the MSB step rose from 0.574 mV (schematic) to 0.698 mV at
ss_hot (CI run of 2026-12-25 on b8fc659), and the budget's settling term to 0.229 LSB.
The drains are now contacted over the middle 5 um of each pair finger and 4.5 um of
each sink finger, and picked up by one Metal3 line a node; the tail is picked up on
Metal2 away from the drains. f1 and f2 carry 42 fF each and tail 101 fF, and
refbuf_step at ss_hot gives 0.607 mV (CI run of 2026-12-25 on 3d6a980). The diffusion
carries the drain current the rest of the way. That series resistance is left out by
the capacitance-only extraction and was not simulated; since the pair and the sinks
are current sources, it should matter little to the folding node.

An ideal model that read 25 dB
------------------------------
The first sine record of the ideal model gave an SNDR of 24.7 dB. The record's
testbench set the input from the simulator's time, and its clock's half period of
20.8333 ns rounds to 1 ps, so a conversion took 499.992 ns instead of 500. Over 4096
conversions the tone drifts by about 0.2 rad against the coherent grid and leaks. The
testbench now computes the input from the number of falling clock edges, so the
record is coherent whatever the rounding, and the ideal model gives 61.15 dB at 0.9 of
full scale (the quantisation figure for that record).

Parameters read wrong by Icarus
-------------------------------
The model's parameter reader first chose the parameter by a case statement on its
name. Icarus 13 compiles a case on a string without a word and then compares the wrong
widths at run time (VVP ERROR: %cmp/u operand width mismatch), so every parameter fell
through and the model gave 6.6 dB. The reader now uses an if chain, which Icarus
compares correctly, and the model bench fails on any VVP ERROR or FATAL in the
model's output.

The DAC run's operating point
-----------------------------
model_dac reads each bit's weight and each top plate's capacitance with one small AC
analysis at a time, 24 in all, each at its own operating point. The plates float while
converting, so the first deck held their level through 1 Gohm. Plain Newton misses the
operating point here (the level shifter and the bias generator), and at ff_cold some
points came only from ngspice's transient fallback, which stops long before 1 Gohm has
charged 5 pF. Those points left a plate at 0.27 V instead of 0.45 V, or a switch
closed, and the weights in the CI run of 2026-12-25 on 85dc889 drifted from binary by up
to 0.43% a unit at ff_cold (b6 against b0), which the model read as 0.17 LSB of DAC
error. The plates are now held through 1 kH, a short at DC and 6 Gohm at 1 MHz, and
the deck fails when a plate's capacitance is not its array's, or a bit moves its plate
far from its binary share. At ff_cold every bit's weight now lies within 1e-5 a unit of
b0's (signoff sim on the deck alone). In the CI run of 2026-12-25 on 7b2151d, that check
stopped the run with the planted fault at ff_cold: the plate read 0.19 uF at 0.05 V,
because the fallback had left the level shifter in its other state with the switches
closed, although nodesets were given for it. The deck now drives the switches' gates
from the bench, as the level shifter holds them while converting, and needs no fallback
at ff_cold.

The sampling charge and the preamp's gate charge
------------------------------------------------
The first model_sampling read what each plate held 75 ns after the switches opened with
the preamp on, as in the converter. With an input of 0.8 V the pair is far out of
balance then, and the plate voltage carries the gate charge of one device on and one
off. By the decisions that set the code the pair is balanced again and that charge has
gone back, so the model applied an error that the converter does not keep. It lowered
the model's gain by 0.4% at ff_cold, and in the CI run of 2026-12-25 on 85dc889 the model
and the transistors parted by 2 LSB there (code 52 against 50 at -0.8 V), against the
row's 1 LSB. It also gave a third harmonic near -66 dBc that only the model had. The
deck now holds the preamp's tail off, so the plates keep just the switches' charge,
and the pair's gate charge near balance comes in through the plate capacitance that
model_dac reads with the pair on and balanced. With both mends, the model's codes at
ff_cold and tt lie within 1 LSB of that run's transistor codes, and the SFDR at tt reads
80.6 dB (signoff sim of the model bench at tt). Since those eight inputs were the ones
that showed the miss, adc_dc was run once more at ff_cold on eight other inputs, from
-0.70 to +0.85 V, on a copy of e2c5988 (signoff sim): seven codes agree exactly and one
by 1 LSB.

The sampling charge against the time step
-----------------------------------------
model_sampling reads what the top plates hold 75 ns after the switches open, at five
input levels. The difference between the two plates, which is what the comparator
sees, moved with the transient's time step: 0.503 mV at vd = -0.4 V with a 0.2 ns step,
0.482 mV with 0.1 ns and 0.478 mV with 0.05 ns (signoff sim at tt, with the preamp on
as the deck then ran). The deck keeps 0.1 ns, within 1% of the finer step, for 25 s at
tt instead of 38 s.

A warning inside a figure
-------------------------
In the CI run of 2026-12-25 on 36fc695 the model's DAC run at ss_cold lost its line
``weight_p4 = ...``, so the model bench and adc_dc failed there (and with them every
adc_dc row at ss_cold). The PDK's OSDI resistor models print warnings on stdout, and the
bench's runner wrote ngspice's stdout and stderr to one file with full buffering. The
log of that run has such warnings and ngspice's notes run together within one line, and
the figure's line was not found whole. The same deck, rerun with the two streams in
separate files, printed all 18 weights. The runner now keeps the streams apart and runs
ngspice line-buffered, as sign-off runs it.

The buffer's settling rested on the bench's input network
----------------------------------------------------------
Every bench fed vref_in through 1 kohm of rppd with 0.6 pF on the buffer's input, and
the top level had neither. The 960 um pair couples the MSB step's droop back into its
own input, so that network moved vin during the step, and its rebound happened to
pull vref toward its final value 18 ns after the step. With the IP's own 10 pF on
vref_in and a 10 kohm source, which hold vin within 0.2 mV, refbuf_step at ss_hot read
0.92 mV against the row's 0.88 mV (signoff sim on a copy of 6ffce4c with the 5 pF
decap), and 0.97 mV with a 5 pF input capacitor behind a 20 kohm resistor. A larger
input capacitor only removed the last of the rebound (0.94 mV with 20 pF), so the
error was the buffer's own. The decap is the loop's dominant pole, and a smaller one
settles faster once the pair is back in its linear range: 4 pF gave 0.45 mV at ss_hot
and 0.41 mV at ss_cold with the phase margin at 69.8 degrees at ff_cold (3.5 pF gave
0.29 mV and 66.8 degrees). A 10% larger bias current gave 0.58 mV and 20% gave
0.36 mV, for about 0.3 and 0.6 mW more (the buffer's 2.98 mW at tt scaled). The decap is now 4 pF, and every bench drives vref_in
through the datasheet's largest source impedance into the IP's own network.

The vdda-first start-up with the preamp enabled
-----------------------------------------------
bias_startup's case with vdda up first and the level shifter come up with the preamp
enabled stopped at tt, ss_hot and ff_cold with "timestep too small" (trouble with
node vdda, about 4.65 us) once vdd arrived and the shifter flipped. At 20 to 50 ns of
largest step it failed or passed on tiny changes to the deck, and a 1 Tohm shunt or
another supply resistor only hid it. That case alone now runs with at most 10 ns a
step, which passes at all five corners (signoff sim on 3aae1fe). A change to the
level shifter or the preamp should be run through this case again. The first
version of the five cases also took 108 s at tt with a 5 ns largest step, nearly all
of it in the quiet 17 us after start-up; 50 ns moved settle_us by under 0.01 us and
the peaks by under 1 mV at tt.

The latch's noise read through a held node
------------------------------------------
The first latch-noise estimate in comp_noise held the latch's internal nodes at their
level through 1 kH. At ss_cold the operating point came only from ngspice's transient
fallback, which cannot move current through 1 kH, so the pair's drains sat at 6 mV,
the pair was in triode and the latch read 7.9 mV of input noise. The deck now holds
those nodes with voltage sources and reads their currents through 1 Mohm
transresistances; at tt both ways give 443 uV at the latch's input.

The pair's tracking charge against the wrong reference
------------------------------------------------------
The first model_pair_charge took the charge that the model already credits the pair
with from a sweep of both plates together with the pair on. The pair's source then
follows its gates, so that sweep reads about 5 fF/V above 0.45 V against 30 fF with one
plate driven, as model_dac reads it. The term then also carried the coupling of the two
gates through the source, which is the same on both plates at the balanced decisions:
0.087 LSB at ss_hot and 0.124 LSB at ff_hot_low, the model's SNDR 59.92 and 59.62 dB,
and its DC codes 2 LSB outward at -0.8 and 0.75 V (signoff sim on a4e8e54). The
reference is now one plate's capacitance at each level with the pair on, integrated
over the levels (638a47d): 0.048 LSB at ss_hot and 0.067 LSB at ff_hot_low.

Thick-oxide DAC drivers that kept comp_decide from its operating point
----------------------------------------------------------------------
The first thick-oxide driver (review G5) shifted each bit to vdda through a
cross-coupled latch, with an lv buffer in front and three inverters to the pull-up's
gate (a helper's cut). Alone it reached its point at once, and the helper's runs read
93.1 dB at ff_hot_low from refbuf_loop and a settled refbuf_step, but comp_decide found no operating point: source stepping failed
as before, and ngspice's transient fallback then stopped at its first step
("timestep too small") at two to four of the five corners. Which corners failed moved
with any small change to the driver (the latch's widths, which nodes drove its pair,
the pull-down gate's PMOS), and nodesets or .ic on every driver node, on vref and on
the top plates, the driver on supplies and a vref of its own, KLU, more iterations and
ramped supplies each failed somewhere (signoff sim and direct ngspice runs on the
deck at tt and ff_cold). With an ideal vref in place of the buffer the point came at
once; without the drivers, through the fallback. The second driver had no latch: a
ratioed shifter (a 2 um NMOS against a 0.3 by 10 um PMOS load, 0.8 to 5 uA while its
bit is raised) feeds three inverters, and every stage has one state for each level of
d. That alone still failed at tt, ss_cold and ff_cold. With its top plates held by
.ic and the fallback in 10 ns steps over 10 us (optran), comp_decide reached its
point at all five corners; 100 ns steps with a 5 us ramp also did. refbuf_loop and
refbuf_boost needed the same 10 ns steps at ff_cold, ss_hot and tt, and keep them.

The thick-oxide drivers that doubled adc_dc's time
--------------------------------------------------
The first latch-free driver had 16 devices a bit: an lv buffer on vdd in front of
the shifter and three inverters to the pull-up's gate at every bit, 288 MOS in the
two drivers against 72 before, which roughly doubled the converter's MOS count. In
.ci/run on 4b099d3, with the crossings running beside it, adc_dc took 42 to 45 min
at tt, ss_hot and ff_hot_low and ran past ngspice's 60 minutes at ss_cold and
ff_cold, and the model's block runs ran past their 20 minutes at ss_cold; every other
row was met, the loop gain among them (93.08 dB at ff_hot_low). The bits now drive
the thick-oxide gates directly (8 um at the MSB, 3 um at the LSB), and bits 4 to 0,
whose pull-ups are 1.5 um or less, have one inverter to the pull-up's gate: 12
devices a bit for bits 8 to 5 and 8 for bits 4 to 0, 176 MOS in the two drivers.
With them comp_decide made no wrong decision at any corner (decision to DAC delay
0.84 to 1.87 ns), refbuf_loop read 93.08 dB at ff_hot_low in both DAC states,
refbuf_step settled to 0.526 mV at ss_hot, and the model gave 59.78 dB at ss_cold
with model_dac's fallback in 10 ns steps; model_reference needed them too at tt and
ff_cold, where the model then gave 60.65 and 60.64 dB (signoff sim runs on the files
committed as 193f0e6). adc_dc was still too slow: its deck at ss_cold,
run alone with ngspice for 2.5 us of its 7.1 us, took 404 s against 122 s with the
lv drivers, at the same number of timepoints, and the whole of adc_dc at ss_cold
through signoff sim, beside other simulations, had not finished after 52 minutes
when it was stopped. Most of it is the sparse solver's
factorisation, 48 s against 4.4 s for 1 us; why the slices make it so much dearer was
not found (a tighter or looser pivot threshold changed it little). KLU cut the factorisation to 7 s but took twice the Newton iterations, 60 s
against 31 s, and feeding the drivers from a separate ideal vdda left 21 s. At twice
the lv drivers' time adc_dc would need more than the 60 minutes of ngspice that a
machine twice as slow leaves inside CI's 120. The lv drivers stay in the converter
for now, and buffer_loop_gain at ff_hot_low stays in signoff/pending. The three
attempts are on the branch g5-driver-attempts (the latch-free driver in 4b099d3, the
lighter one in 193f0e6); the cross-coupled one was not committed.
