Design review
=============

Before design work the plan was checked by working concrete cases through it
by hand: headroom, range, stability and start-up at the worst corner, the
logic's sequences and the CPU time of the longest run. Only faults that a
failing case shows are listed. Cases C1 and C2 came from a second reading of the
plan and the specification, with no simulation. Every fix below is in the plan
that the design follows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The NMOS boosters' level-shifting PMOS follower, if left unsized, puts the
       folding node near 0.1 V at ss_cold, so the sinks go into triode and about
       40 dB of loop gain is lost. With its n-well at vdda the booster rails, and
       from a constant-gm bias the node climbs to 0.9 V at ss_hot.
     - blocks buffer_loop_gain
     - Follower in its own n-well tied to its source. Boosters and followers run
       from the constant-current bias. The folding node is held between 0.25 and
       0.55 V with 50 mV above Vdsat on every sink and NMOS cascode.
     - refbuf_loop, rows buffer_fold_node and buffer_sink_headroom at every corner
   * - R2
     - With downward switching the comparator common mode falls to about 10 mV,
       the PMOS pair's drains leave saturation and the preamp gain falls from 8 to
       0.25, so latch offset and noise reach the input 30 times larger.
     - blocks linearity in silicon
     - Upward monotonic switching. The common mode rises from 0.45 to 0.9 V.
     - comp_offset prints the offset at 0.45 V and at 0.9 V (rows
       comparator_offset and comparator_offset_end); comp_noise gives the .noise
       estimate at both
   * - R3
     - The MSB step droops vref by about 160 mV and needs 5.2 time constants. The
       input pair steers fully, an output cascode turns off and its booster needs
       about 25 ns to recover.
     - blocks buffer_settling at ss_hot
     - gm of 2.6 mS or more at ss_hot, phase margin of 65 degrees or more, sinks at
       1.25 times the tail, boosters clamped, about 850 uA. The budget script
       picks the decoupling capacitor.
     - refbuf_step, which also prints the booster nodes
   * - R4
     - The preamp's gate charge, sampled while one device carried the whole tail,
       left a 7 to 18 fC error that follows the input (0.9 to 2.2 LSB), and its
       Miller capacitance put the gain error at 2.2% at ff_cold.
     - blocks gain_error and model_agreement
     - Preamp tail off while tracking, pair cascoded, top-plate parasitics under
       55 fF.
     - adc_dc (gain_error at every corner); the model's block run, not built yet
   * - R5
     - The model had no block run for the DAC attenuation (1.0 to 1.5%), so it
       would miss the outer codes by several LSB.
     - blocks model_agreement
     - A block run of cap_dac, sample_switch and the preamp input gives the model
       the attenuation and the input-dependent charge at each corner.
     - the model and model_agreement, not built yet (listed in signoff/pending)
   * - R6
     - The TG's PMOS never conducts on a 0 to 0.9 V input, so the switch's
       resistance changes 2.1 times over the input and tracking costs about
       0.2 LSB rms, which the budget had no line for.
     - degrades SNDR
     - A tracking line in the budget (0.10 LSB) and in the model. The switch is
       sized for 1.5 ns or less at mid-scale at ss_cold.
     - the error budget; the model's block run, not built yet
   * - R7
     - bias_startup compared the current against its own final value, a supply
       ramp starts the core through junction leakage even with no start-up
       branch, and the row allowed 5 us where the converter leaves about 1 us.
     - start-up not shown
     - A 2 us row from a supply ramp and from the zero state at full vdda, a
       second row on the start-up branch's leftover current, and the converter
       releases reset only after start-up.
     - bias_startup (both cases), bias_startup_release; a run without the
       start-up branch is recorded in doc/failures.rst
   * - R8
     - A booster wired as positive feedback looks healthy in both AC benches,
       because .op finds the balanced, unstable point and the margin at
       crossover reads about 90 degrees.
     - planted fault and real wiring errors pass
     - refbuf_boost checks each loop's sign at low frequency and prints a
       negative margin for a positive loop. The planted fault is aimed at
       buffer_settling.
     - refbuf_boost, refbuf_step, the planted booster fault
   * - R9
     - At vdda = 3.63 V the TG gates, the level shifter and a railed booster put
       3.63 V across hv gates, and vref, which supplies the lv drivers, has no
       clamp.
     - reliability
     - L of 0.6 um (NMOS) or 0.5 um (PMOS) or more on rail-driven hv devices, the
       overstress stated in the datasheet, boosters clamped.
     - adc_dc prints the peak voltage on lv nets from power-up on (row
       lv_overstress, 1.5 V at most)
   * - R10
     - CI would have taken about 260 CPU-minutes, 130 minutes on two cores.
     - misses the CI budget
     - A CPU budget for each bench at tt and a bisection offset search on one
       lumped capacitor a side.
     - the bench times and the CI time in the README
   * - C1
     - The SNDR model left out kT/C noise and capacitor mismatch, taking weights
       from a netlist whose units are all equal. With the units at 0.20 LSB rms
       instead of 0.12 the converter would give 57.9 dB and the model 59.1 dB.
     - sndr can pass on a converter that misses it
     - The model adds kT/C noise from the corner's C_T and fixed-seed
       unit-capacitor mismatch from the kit's figure, and reports its worst seed.
     - the model bench at every corner: C_T and the DAC's weights from its own
       model_dac run of the top level's DAC side, one draw for each unit at five
       fixed seeds, the worst printed as sndr_db with each term of the budget (the
       README names the run)
   * - C2
     - The settling error read at the single instant of 18 ns can fall on a zero
       crossing of the ringing (about 0 mV at 18 ns, 2.7 mV at 20.8 ns), and a
       final value read soon after the step hides a slow doublet.
     - buffer_settling can pass on a buffer that misses it
     - settle_error_mv is the largest error from 18 ns onward with the DAC held,
       against a final value taken several hundred nanoseconds later.
     - refbuf_step, and the measurement tests of the largest error after a zero
       crossing

Review of the first cut
-----------------------

The first cut, which converted at every corner on the schematic, was read again at a
design review with five short simulations on copies of its netlists. Its findings F1
to F5 are below, with the change each one led to and the run that now covers it.
Figures are from the CI run of 2026-12-25 on commit 57a1440 (``.ci/run`` on a clean
clone with an empty HOME, 8 cores) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The preamp's outputs settle with about 4 ns and started each decision from
       the clamp of the previous one. The DAC moved on the falling clock edge,
       20.8 ns before the next strobe, and at ss_hot a +1.01 mV residue after the
       MSB step read -13 mV at the preamp output at the strobe.
     - code errors of about 1.2 LSB at every major transition
     - The DAC moves on the latch's decision, 0.9 (ff_cold) to 1.8 ns (ss_cold)
       after the strobe, so the buffer and the preamp get about 40 ns. The SR latch is gone and the
       logic holds the decision. A decision counts only from one output high, and
       a bit with none by the end of its strobe reads as below.
     - comp_decide: no wrong decision at any corner, and the preamp's error at
       the strobe 3.6 uV (ff_cold) to 51 uV (ss_hot) referred to its input, with
       the buffer extracted (CI run of 2026-12-25 on 3d6a980); none at the four
       crossings either (``make crossings``, on 3d6a980, buffer extracted). Row
       comparator_decisions (at most 0 wrong decisions). adc_dc's mid-scale input
       covers the balanced latch.
   * - F2
     - The gain error was +1.81% at tt against 2% and rested on 15 fF of top-plate
       wiring with no derivation.
     - gain_error with about 9 fF of margin
     - The wiring is worked out from a floorplan of the array in
       tools/gen_cap_dac.py: 123.8 fF over the array's own bottom plates, spread
       by weight, and 28.8 fF to fixed nodes. A 2.6 um unit (C_T 5.40 pF) and a
       slower switch turn-off buy the margin.
     - adc_dc's gain_error: +1.38% to +1.56% (ss_hot) at the corners, 22% of the
       limit to spare; up to +1.80% (ff_hot_low and ss_hot_bcs) at the crossings
       (``make crossings``, on 3d6a980)
   * - F3
     - 2.96 mV offset sigma from 30 samples at ss_hot, whose one-sided 95% bound
       is 3.8 mV, and the kit's hv PMOS length mismatch does not fall with width.
     - offset row at risk on other seeds
     - Four separate 6 um fingers a side at the same 12 um2, which halves the
       length term at the same top-plate capacitance.
     - comp_offset at every corner and both common modes: 2.25 to 2.34 mV at
       0.45 V and 2.25 to 2.33 mV at 0.9 V from 30 samples. make offset100: 2.00
       to 2.14 mV at 0.45 V and 2.00 to 2.08 mV at 0.9 V from 100 samples at the
       four corners (on 1cb9c27, whose comparator cells and bench are those of
       57a1440).
   * - F4
     - The reference buffer holds five 0 V probes and nodesets that a drawn and
       extracted cell cannot keep, and its loop break sits at a large gate.
     - blocks the extracted buffer rows
     - The buffer is three drawn leaves (ref_ota, booster_n, booster_p) and a
       netlist, cells/ref_buffer.sp, that closes the unity feedback and the four
       boost loops; its ref_buffer_open keeps every loop open, so that
       refbuf_loop and refbuf_boost break one loop and close the others. Each
       break is read with Middlebrook's two injections. No ideal element is left
       in a drawn cell. The nodesets are in the benches by hierarchical name, and
       each AC and noise bench checks its operating point by 20 us of transient
       drift, because some corners still reach it through the transient fallback.
     - signoff/ref_buffer.toml: DRC and LVS clean on the three leaves. refbuf_loop,
       refbuf_boost and refbuf_step on the extracted leaves at every corner: loop
       gain 93.9 dB (ss_hot), phase margin 68.9 deg (ff_cold; the voltage
       injection alone reads 74.4), boost loops 64.5 deg, settling 0.607 mV (CI
       run of 2026-12-25 on 3d6a980)
   * - F5
     - The error budget printed its assumptions (55 fF of top-plate capacitance,
       a 1.06 ns switch, 123 uV of noise) and had no decision-error line.
     - the datasheet's budget would not match the design
     - make budget reads the figures of a sign-off run (gain error, switch time
       constants, comparator noise, buffer settling and comp_decide's strobe
       error) and names the bench, figure and corner of each and the run's report.
     - make budget on the CI run of 2026-12-25 on 3d6a980 (buffer extracted): 0.373
       LSB rms in all and 58.8 dB against the allocation's 0.40 LSB and 58.2 dB. The
       buffer's settling term, 0.199 LSB from 0.607 mV at ss_hot, is over its 0.15
       LSB, and the other terms leave room for it

Review of the landed converter
------------------------------

The converter as landed after the model and the logic was read again at a design
review, with three short runs on a copy (comp_offset at ss_hot, refbuf_step from a
weaker reference source, and single devices of the kit for the DAC drivers). Its
findings G1 to G5 are below. The fifth sign-off corner, ff_hot_low (ff, 125 C,
1.08/2.97 V, bcs passives), came with them. Figures are from the sign-off run inside
.ci/run on a clean clone of efa0603 (2026-12-26, ``signoff run -v`` on the three
configurations) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Every bench fed vref_in through 1 kohm with 0.6 pF on the buffer's input, which
       the top level did not have, and the datasheet set no source impedance. From
       10 kohm with no capacitor, vref_in kicked 32.8 mV and vref was 5.28 mV off 18
       ns after the MSB step at ss_hot.
     - fails buffer_settling for a source the datasheet allowed
     - The IP holds 10 pF on vref_in (cells/ref_input.sp, in the top level). The
       datasheet allows 10 kohm on vref_in and 200 ohm on vinp and vinn, and every
       bench drives them through benches/sources.sp, rppd that never falls below
       those figures. With a stiff input the buffer's own settling was 0.92 mV at
       ss_hot (doc/failures.rst), so the decap went from 5 to 4 pF.
     - refbuf_step and adc_dc at every corner from those sources: settling 0.462 mV
       at worst (ss_hot); refbuf_loop and refbuf_boost from them too since efa0603,
       phase margin 66.7 deg at worst (ff_hot_low, tracking)
   * - G2
     - The crossing page was made before the model existed, so sndr and
       model_agreement had no verdict at any crossing, and make crossings did not
       run the model.
     - a claim on the headline row over the whole range that no run supported
     - make crossings runs the model and every bench that prints a specification
       row at the three crossings that the corners still leave out; ff_hot_low is a
       sign-off corner now.
     - doc/crossings.rst, which names its run and commit
   * - G3
     - The model left out the latch's noise and the pair's gate charge in the
       tracking state, so its SNDR margin was smaller than printed.
     - the stretch claim on sndr was unsupported
     - comp_noise adds the latch's noise, integrated over its decision window and
       referred through the preamp's gain (an estimate from .noise), and the model
       uses the sum. A new block run, model_pair_charge, gives the tracking-state
       charge against level, which joins q(v). Both are in the term table.
     - model at every corner: sndr 60.02 dB at worst (ss_cold), stretch met by 0.02
       dB; comparator_noise_total 204.7 uV at worst (ff_hot_low) against the
       project's 211 uV
   * - G4
     - lv overstress rested on one simultaneous 1 us ramp, and the zero-state
       start-up recorded no voltage.
     - the datasheet's claim on lv terminals was unsupported for other supply orders
     - bias_startup runs five power-ups (the ramp, the zero state, vdda first with
       the preamp tracking and with it enabled, vdd first, the later supply each
       time 4 us late and fast) and prints the largest voltage across each lv
       device's own terminals in each.
     - row lv_overstress_startup at every corner: 1.321 V at worst (ff_cold, vdd
       itself); the highest start-up net is a preamp output at 1.18 V (ss_cold,
       vdda first, preamp enabled)
   * - G5
     - The buffer's loop gain at ff_hot_low is lost to the DAC drivers' lv PMOS
       pull-ups, which leak into vref with about 0.36 uS. Once they stop leaking, the
       lv NMOS pull-downs of raised plates leak 4.0 nS/um and set the load.
     - misses the specification's loop-gain row at a corner of its range
     - Open after three recorded attempts at thick-oxide NMOS pull-ups and pull-downs
       with a level shifter a bit and side (doc/failures.rst; branch
       g5-driver-attempts). The latch-free ones met the row, 93.08 dB at ff_hot_low
       in both DAC states, with no wrong decision and the settling met, but made
       adc_dc too slow for CI's time-outs; a cross-coupled shifter kept comp_decide
       from its operating point. refbuf_loop now reads the loop in two DAC states,
       tracking and every p-side plate raised, and the row takes the worse; the lv
       drivers stay.
     - refbuf_loop at every corner in both DAC states: 77.06 dB at ff_hot_low
       while tracking, 79.58 dB with the plates raised, in signoff/pending with that figure; 93.9 dB or more at the other
       four corners. On the branch's lighter driver: 93.08 dB in both states
