ampsar datasheet
================

ampsar is a 10-bit, 2 MS/s differential successive-approximation ADC, delivered as
hard IP in IHP SG13G2 for on-die telemetry. It digitises supply-droop and
thermal-diode sense voltages in a processor or accelerator. Full scale is ±0.9 V
differential around a 0.45 V common mode, so one LSB is 1.76 mV. It runs from a
1.2 V core supply and a 3.3 V analog supply, takes a 0.9 V reference and a 24 MHz
clock, and converts in twelve clocks.

The input is sampled on the top plates of two binary-weighted MIM arrays. The bottom
plates start at ground and rise monotonically, one capacitor on the lower side per
decision, so a single 0.9 V reference serves the array. What holds the accuracy over
temperature is the reference buffer that recharges the array in every bit cycle. It
is a folded-cascode OTA in unity feedback whose four cascodes are regulated cascodes,
each with its own boost loop, so its loop gain is 93.87 dB or more at every sign-off
corner but one. At ff_hot_low (fast devices at 125 C and the lowest supplies) the DAC
drivers' leakage into vref brings it to 77.1 dB, below the specification's 85 dB, and
that row is pending (sign-off run on efa0603).

Block diagram
-------------

::

   vinp --[sample_switch]--+-- top_p --+--[preamp]--[latch]-- decide_p/n --+
                            [cap_dac p]|   (hv)       (lv)                 |
   vinn --[sample_switch]--+-- top_n --+                                   v
                            [cap_dac n]                 +--------------------+
        [level_shifter] <-- sample -------------------- |     sar_logic      |<-- clk 24 MHz
                            [dac_driver p, n] <-- dac --|                    |<-- rst_n
   vref_in 0.9 V -+-[ref_buffer]- vref -+-- drivers     +--------------------+--> d9..d0, valid
            [ref_input, 10 pF]         +-- [ref_decap, 4 pF]
   [bias_gen] --> currents to ref_buffer and preamp

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vinp, vinn
     - analog in
     - 0 to 0.9 V, 0.45 V common mode
     - differential input, sampled on the falling edge of clock 1; source impedance
       200 ohm at most
   * - vref_in
     - analog in
     - 0.9 V
     - reference, buffered on chip and held by 10 pF inside the IP; the buffer's input
       draws no DC current; source impedance 10 kohm at most
   * - clk
     - in
     - vdd
     - 24 MHz conversion clock
   * - rst_n
     - in
     - vdd
     - asynchronous reset, active low
   * - d9 .. d0
     - out
     - vdd
     - output code, offset binary (512 at zero input), held for a conversion
   * - valid
     - out
     - vdd
     - high for one clock when a new code is on d9 .. d0
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - core supply: logic, latch, DAC drivers, level shifter
   * - vdda
     - supply
     - 2.97 to 3.63 V
     - analog supply: reference buffer, preamp, bias, switch gates
   * - vss
     - supply
     - 0 V
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - minimum
     - typical
     - maximum
   * - vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - vdda
     - 2.97 V
     - 3.3 V
     - 3.63 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - vref_in
     -
     - 0.9 V
     -
   * - clock
     -
     - 24 MHz
     -
   * - differential input
     - -0.9 V
     -
     - +0.9 V
   * - source impedance of vinp and vinn
     -
     -
     - 200 ohm
   * - source impedance of vref_in
     -
     -
     - 10 kohm

The five sign-off corners are tt (1.2/3.3 V, 27 C), ss_hot (1.08/2.97 V, 125 C, slow
passives), ss_cold (1.08/2.97 V, -40 C, slow passives), ff_cold (1.32/3.63 V, -40 C,
fast passives) and ff_hot_low (1.08/2.97 V, 125 C, fast passives), where the leakage
into vref peaks. The crossings that the corners leave out are run outside CI and
reported in the crossings page.

Every bench drives vref_in and the inputs through the largest source impedances
above, as rppd resistors that never fall below those figures at any corner (about
10.1 to 12.5 kohm and 211 to 255 ohm). The IP holds its own 10 pF on vref_in, because
the buffer's 960 um input pair couples the MSB step's droop back into its input. From
a 10 kohm source the pin then moves by about 2 mV during the step at ss_hot, and vref
18 ns after the step is within 0.03 mV of where a stiff source leaves it (refbuf_step
at ss_hot, signoff sim on a copy of 6ffce4c with the 4 pF decap). The project's runs
read the pin's excursion at ss_hot alone; a top-level reading outside them found it
larger at the typical and fast corners. After power-up the pin settles with the
source's time constant, 10 kohm by 10 pF. A larger source on vinp and vinn adds its
resistance times the array's 4.7 pF to the switches' tracking time constant; it was
not simulated.

Timing
------

A conversion takes twelve clocks of 41.67 ns.

.. list-table::
   :header-rows: 1

   * - clock
     - what happens
   * - 0 and 1
     - The switches track. Every bottom plate is at ground, the preamp's tail is off and
       the latch is in reset.
   * - falling edge of 1
     - The switches open (the sampling instant) and the preamp's tail comes on.
   * - rising edge of 2 to 11
     - The latch decides one bit, MSB first.
   * - decision of 2 to 10
     - The decision itself raises one capacitor on the lower side, 1 to 2 ns after the
       strobe, so the buffer and the preamp have about 40 ns before the next strobe.
   * - falling edge of 11
     - d9 .. d0 are registered and valid rises for one clock. The capacitors return to
       ground and tracking starts again.

The input should be steady, or band-limited below 1 MHz, around the falling edge of
clock 1. A reset in mid-conversion returns every output to its reset state (sample
high, no capacitor raised, d9 .. d0 and valid low) without waiting for a clock, and
the first sampling instant after release is the second falling edge of clk.

Figures
-------

Every figure names what it was simulated on. "transistors, buffer extracted" is the
whole circuit in ngspice with the reference buffer's three drawn leaves extracted
(capacitance only) and every other block from its schematic with estimated wire loads.
"model" is the real-number SystemVerilog model, whose parameters come from block
simulations that its bench runs at the same corner. The corners' limits are the
specification's. The buffer's DC loop gain at ff_hot_low, 77.06 dB against 85 dB, is
not met and stands as pending. Every other row is met at every corner, but for the
loop gain's stretch row of 95 dB, which is also missed at ss_hot (93.87 dB).

.. include:: datasheet_figures.rst

The SNDR rows come from the model, because a spectrum of 4096 conversions is far
beyond a transistor run. The model and the transistors are compared on the eight DC
codes of adc_dc at every corner (row model_agreement). The model's own terms, in the
error budget below, show where the error goes beyond quantisation.

Longer records on the model, the code-density test and SNDR against input frequency
and amplitude, are in the page of long records (``make model_sweeps``). With the
parameters of the sign-off run on 43c745e at tt, the largest DNL is 0.11 LSB and the
largest end-point INL 0.13 LSB, no code is missing, and the SNDR stays between 60.7 and
60.8 dB from 10 kHz to 980 kHz.

Curves
------

.. figure:: img/model_spectrum.png

   The model's spectrum at tt, worst of five seeds.

.. figure:: img/buffer_step.png

   The reference after the MSB step, buffer extracted, at three corners.

.. figure:: img/buffer_loop.png

   The reference buffer's loop gain and phase, read with two injections.

.. figure:: img/ref_buffer_layout.png

   The reference buffer's drawn leaves: ref_ota, booster_n and booster_p.

Voltage stress
--------------

Every hv device that sees the full vdda rail (the switch gates, the level shifter and
the boosters) has a gate length of at least 0.6 um (NMOS) or 0.5 um (PMOS). At 3.63 V
its gate-source voltage is 10% above the kit's 3.3 V figure. The lv devices must stay
below 1.5 V on every terminal pair, and they do from power-up to the last conversion
(row lv_overstress in the table above) and in five start-up cases: both supplies
ramped together, the zero state, vdda up 4 us before vdd with the preamp tracking and
with it enabled, and vdd up 4 us before vdda (row lv_overstress_startup). The highest
value is vdd itself at ff_cold, and the highest start-up net is a preamp output at
1.18 V (ss_cold, vdda first with the preamp enabled).

What is not drawn yet
---------------------

Only the reference buffer's three leaves are drawn, DRC and LVS clean, and simulated
extracted. The capacitor arrays, the sampling switches, the comparator, the DAC
drivers, the decoupling capacitor, the bias generator and the converter's floorplan
are still schematics with estimated wire loads (the arrays' top-plate wiring is worked
out from a floorplan of the array). The logic has gone through the OpenROAD flow on
its own, but it is not yet placed beside the analog blocks. The estimated wire loads
between the buffer's leaves rest on an assumed placement.
