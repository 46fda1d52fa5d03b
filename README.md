# ampsar

ampsar is a 10-bit, 2 MS/s differential SAR ADC hard IP in IHP SG13G2, made for
on-die telemetry: it digitises supply-droop and thermal-diode sense voltages in a
processor or accelerator. Full scale is ±0.9 V differential around a 0.45 V common
mode, so one LSB is 1.76 mV. It runs from a 1.2 V core supply (vdd) and a 3.3 V
analog supply (vdda), takes a 0.9 V reference from a source of up to 10 kohm and a
24 MHz clock, and converts in twelve clocks. The inputs accept a source of up to
200 ohm.

The input is sampled on the top plates of two binary-weighted cap_cmim arrays of 512
units a side. The bottom plates start at ground and then rise monotonically, one
capacitor on the lower side per decision, so the comparator's common mode moves up
from 0.45 to 0.9 V. What sets accuracy over temperature is the reference buffer that
recharges the array in every bit cycle. It is a folded-cascode OTA in unity feedback
whose four cascodes are regulated cascodes, each with its own common-source boost
loop, so its loop gain is 93.87 dB or more at every sign-off corner but one. At
ff_hot_low (fast devices at 125 C and the lowest supplies) the DAC drivers' leakage
into vref brings it to 77.1 dB, below the specification's 85 dB, and that row is
pending (sign-off run on efa0603).

```
 vinp --[sample_switch]--+-- top_p --+--[preamp]--[latch]-- decide_p/n --+
                          [cap_dac p]|   (hv)       (lv)                 |
 vinn --[sample_switch]--+-- top_n --+                                   v
                          [cap_dac n]                   +--------------------+
      [level_shifter] <-- sample ---------------------- |  sar_logic (SV,    |<-- clk 24 MHz
                          [dac_driver p, n] <-- dac_p/n-|  d_cosim Verilator)|<-- rst_n
 vref_in 0.9 V -+-[ref_buffer]- vref -+-- dac_driver    +--------------------+--> dout[9:0], valid
          [ref_input, 10 pF]         +-- [ref_decap, 4 pF]
 [bias_gen] --> currents to ref_buffer and preamp
```

## Conversion timing

The 24 MHz clock gives twelve clocks of 41.67 ns a conversion.

| clock | action |
|---|---|
| 0 and 1 | The switches track, every bottom plate is at ground, the preamp tail is off and the latch is in reset. |
| falling edge of 1 | The switches open (the sampling instant). The preamp tail comes on 4 to 7 ns later. |
| rising edge of 2 to 11 | The latch decides one bit, MSB first, on decide_p or decide_n. |
| the decision of 2 to 10 | The decision itself raises one capacitor on the lower side, about 1.2 ns after the strobe, so the buffer and the preamp have about 40 ns before the next strobe. |
| falling edge of 11 | dout[9:0] and valid are registered, and the capacitors return to ground. |

The latch holds its decision only while its clock is high. A one-hot register in the
logic names the bit that the next decision belongs to, and the bit's set input is gated
with the comparator clock, so a decision still on the latch's outputs in its reset delay
cannot set the next bit. A decision counts only when exactly one output is high, and a
bit decided one way cannot be set the other way. A bit whose strobe ends with no decision
reads as below and raises its capacitor on the falling edge. The LSB's decision moves no
capacitor.

## Results

Figures from the sign-off run inside `.ci/run` on a clean clone of efa0603
(2026-12-26, empty HOME): `make setup`, then `make check`, whose sign-off step runs
`signoff run -v` on the three configurations at the five corners, on 8 cores shared
with the crossings run at low priority (the commits after it change docs and the
datasheet generator only). The reference buffer's three
leaves are drawn (see Layout below), and every bench that holds the buffer simulates
their extracted netlists, with capacitance only. The other blocks are simulated from
their hand-written schematics with estimated wire loads, which is why signoff calls
every row "met on the schematic". The column "from" says which: extracted means the
buffer's leaves extracted and the rest schematic, and model means the real-number
model with parameters from block runs at the same corner. Each figure is the worst over
the corners (tt; ss at 125 C and -40 C with 1.08/2.97 V; ff at -40 C with 1.32/3.63 V;
ff at 125 C with 1.08/2.97 V, ff_hot_low). The margin is the distance to the limit, as
a share of the limit where the limit is a maximum. Rows marked (project) are the
project's own, in `signoff/ampsar.toml`; the others are the specification's. The
datasheet (`doc/datasheet.rst`) has every row at each corner from the same run.

| row | limit | figure | worst at | margin | from |
|---|---|---|---|---|---|
| buffer DC loop gain, worse of two DAC states | 85 dB or more (95 stretch) | 77.1 dB (93.9 to 101.8 at the other corners) | ff_hot_low | missed by 7.9 dB, pending | extracted |
| buffer phase margin into the DAC and decap, both DAC states | 55 deg or more | 66.7 deg | ff_hot_low | 11.7 deg | extracted |
| buffer error from 18 ns after the MSB step on | 0.88 mV or less | 0.462 mV | ss_hot | 48% | extracted |
| boost loop phase margin, each of four | 45 deg or more | 65.7 deg | ss_cold | 20.7 deg | extracted |
| comparator offset sigma at 0.45 V, 30 samples | 3 mV or less | 2.53 mV (2.25 to 2.53) | ff_hot_low | 16% | schematic |
| comparator offset sigma at 0.9 V, 30 samples (project) | 3 mV or less | 2.43 mV (2.25 to 2.43) | ff_hot_low | 19% | schematic |
| preamp noise, an estimate from .noise (project) | 211 uV or less | 191 uV | ff_hot_low | 9% | schematic |
| preamp and latch noise, estimates from .noise (project) | 211 uV or less | 205 uV | ff_hot_low | 3% | schematic |
| wrong decisions at +-0.5 LSB after the MSB step (project) | none | none at every corner | | in the strobe error below | extracted |
| sampling-switch tracking distortion (project) | 0.10 LSB or less | 0.054 LSB | ss_hot | 46% | schematic |
| bias start-up in every case and supply order | 2 us or less | 0.86 us | ss_hot | 57% | extracted |
| start-up branch current once started | 0.1% or less | 3e-5 % | ff_hot_low | over 99.9% | extracted |
| eight codes in order | met | met at every corner | | | extracted |
| distance from the best-fit line | 2 LSB or less | 0.55 LSB | ss_cold | 73% | extracted |
| gain error | within 2% | +1.81% (+1.38 to +1.81) | ff_hot_low | 10% | extracted |
| power from both supplies at 2 MS/s | 4 mW or less at tt | 3.38 mW | tt | 15% | extracted |
| peak voltage on lv nets from power-up on (project) | 1.5 V or less | 1.32 V | ff_cold | 12% | extracted |
| peak voltage across lv terminals in every start-up case (project) | 1.5 V or less | 1.32 V | ff_cold | 12% | extracted |
| buffer folding node (project) | 0.25 to 0.55 V | 0.284 to 0.495 V | ss_cold | 34 mV | extracted |
| sink and NMOS cascode Vds - Vdsat (project) | 50 mV or more | 127 mV | ff_hot_low | 77 mV | extracted |
| buffer offset (project) | within 2 mV | 0.029 mV | ff_cold | 99% | extracted |
| SNDR at 0.9 of full scale, worst of five seeds | 58 dB or more (60 stretch) | 60.02 dB (60.02 to 60.69) | ss_cold | 2.0 dB (stretch met by 0.02 dB) | model |
| model against transistors on the eight codes | 1 LSB or less | 1 LSB at every corner | | met | model and extracted |
| failed checks of the logic's self-checking bench | none | none in 768187 checks | | | RTL in Icarus |
| unknown outputs after reset | none | none in 768 checks | | | RTL in Icarus |
| worst setup and hold slack, slow and fast corners, 5% derate | 0 ns or more | 0.149 ns (hold) | flow | 0.149 ns | OpenROAD flow |
| violations after detailed routing | none | none | | | OpenROAD flow |

ampsar ends SIGNOFF OPEN in this run: every row is met but the buffer's loop gain at
ff_hot_low, which stands in `signoff/pending` with its figure. The DAC drivers' lv PMOS
pull-ups leak into vref with about 0.36 uS there, so the OTA's output resistance is
shunted. Their replacement by thick-oxide NMOS pull-ups, each gate swung to vdda by a
level shifter of its own (review G5 in `doc/design_review.rst`), is not in the
converter: three recorded attempts are on the branch `g5-driver-attempts`, and the two
without a latch met the row at 93.08 dB but made adc_dc too slow for CI's time-outs
(`doc/failures.rst`). refbuf_loop now reads the loop in two DAC states, tracking and
every p-side plate raised; with the lv drivers tracking is the worse at ff_hot_low
(77.06 against 79.58 dB, `signoff sim` at the five corners on the tree of efa0603). The
buffer's own configuration, `signoff/ref_buffer.toml`, is OPEN on the same row (DRC and
LVS clean on the three leaves, the loop gain 77.1 dB at ff_hot_low on the extracted
leaves with the converter's DAC, drivers, switches, decap and bias as load), and
`signoff/buffer_crossings.toml`, now at ss_hot_bcs alone, ends SIGNOFF PASS. The
buffer's planted layout fault is caught (the layout rule script's LU.b check) in a run
of `signoff/ref_buffer.toml` with `.venv/bin` first on PATH, as make puts it; the first
run of that configuration, called outside make, could not import gdstk and failed.

What the margins rest on:

- The comparator decides right at every corner on residues of +0.88 and -0.88 mV just
  after a full-swing MSB decision of the other sign (`comp_decide`), because the DAC
  moves on the latch's decision, 0.86 (ff_hot_low) to 1.92 ns (ss_cold) after the
  strobe, and the preamp then has about 40 ns to settle. Its output's remaining error
  at the strobe, referred to its input, is at most 40 uV (ss_hot), under 5% of the
  0.88 mV residue.
- The buffer settles with its input held by the IP's own 10 pF (`cells/ref_input.sp`)
  from the datasheet's largest source, 10 kohm, and a 4 pF decap. Before, the benches'
  own input network had carried part of it (doc/failures.rst).
- The gain error holds 10% of its limit at ff_hot_low with the top-plate wiring worked
  out from a floorplan of the array (`tools/gen_cap_dac.py`, 28.8 fF to fixed nodes a
  side).
- The comparator offset stays at 2.53 mV or less from 30 samples at every corner and
  both common modes. `make offset100` on commit 1cb9c27 (2026-12-25, the comparator's
  cells as now) gave 2.07, 2.14, 2.00 and 2.06 mV at 0.45 V and 2.06, 2.08, 2.00
  and 2.06 mV at 0.9 V at tt, ss_hot, ss_cold and ff_cold from 100 samples, and the
  same 100 samples at ff_hot_low on 7919ff9 gave 2.32 and 2.22 mV.
- The model's SNDR holds 2.0 dB over its row at the worst corner, from 0.330 LSB rms of
  error in all (ss_cold). After quantisation the largest terms there are the preamp
  pair's tracking-state charge (0.124 LSB), the comparator's noise with the latch's
  (0.064) and the switches' charge (0.060); the datasheet lists every term at each
  corner beside its allocation. The stretch row is met by 0.02 dB there.
- `make budget` on this run puts the measured terms together by hand: 0.356 LSB rms in
  all, 59.2 dB, against the 0.40 LSB and 58.2 dB of the allocation. It charges the
  buffer with its error 18 ns after the MSB step (0.152 LSB, from 0.462 mV at ss_hot),
  as the allocation was set, and the comparator with the preamp's and the latch's
  noise (0.116 LSB from 205 uV at ff_hot_low). The budget's first-order decap choice
  still reads 5 pF; the 4 pF decap comes from refbuf_step runs instead.

The phase margins are read with two injections at the loop's break (Middlebrook's
method), because the 960 um pair's gate takes current near crossover. refbuf_loop also
prints the margin that a voltage injection alone would give, which reads about 6
degrees higher (73.4 against 66.7 at ff_hot_low, tracking). With every p-side plate
raised the margin reads 96.7 degrees at ff_hot_low; the raised plates then add their
capacitance to vref's load. The stretch row on loop gain is
also missed at ss_hot (93.9 dB tracking, 94.6 dB raised, against 95), where the
drivers' leakage plays no part.

Seven of the nine deck benches still reach their operating point at some corners only
through ngspice's transient fallback (signoff notes each). refbuf_loop and refbuf_boost
run that fallback in 10 ns steps over 10 us (optran), which the thick-oxide drivers of
review G5 needed and which the lv drivers pass with too. Each AC and noise bench
therefore checks its point: 20 us of transient from it may move no node of the loop
by 1 mV, which a point that has not settled would, and a true DC solution does not.
The largest drift in this run is 59 uV (refbuf_loop at ss_hot). The transient
benches have no drift check of their own; refbuf_step checks the buffer's offset and
the switch state before its step. The model's DAC run holds its floating plates through
1 kH and checks each reading, because the fallback once left a plate off its level
(doc/failures.rst).

Outside CI, `make crossings` runs the model and every bench that prints a
specification row at the three crossings of the specification's ranges that the
corners leave out (`doc/crossings.rst`, which names its run, on 43c745e; it predates
refbuf_loop's two DAC states and the buffer benches' move to the IP's reference input
in efa0603; a crossings run on efa0603 was stopped unfinished). There sndr
and model_agreement are met at every crossing, and so is every other row except power,
which the specification sets at tt alone, and the loop gain's stretch row. The page
lists each miss with its figure.

The eight codes of the same run, on transistors and, after the slash, on the model
without noise or mismatch:

| input (mV) | ideal | tt | ss_hot | ss_cold | ff_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| -800 | 56 | 50/50 | 49/50 | 50/50 | 50/50 | 48/49 |
| -550 | 199 | 194/194 | 194/194 | 194/194 | 194/194 | 193/193 |
| -300 | 341 | 338/338 | 338/338 | 339/339 | 339/339 | 338/338 |
| -100 | 455 | 454/454 | 454/454 | 454/454 | 454/454 | 454/454 |
| 0 | 511/512 | 511/511 | 511/511 | 511/512 | 511/512 | 512/511 |
| 200 | 625 | 627/627 | 627/627 | 627/627 | 627/627 | 627/627 |
| 450 | 768 | 771/771 | 771/771 | 771/771 | 771/771 | 772/772 |
| 750 | 938 | 945/944 | 945/944 | 944/944 | 944/944 | 946/945 |

The slope is above the ideal because the top-plate parasitics (the preamp pair,
the switches and the wiring) attenuate the DAC steps while the sampled input
keeps its full size, so every code lies a little further from mid-scale.

## Model

`model/ampsar_model.sv` is a real-number SystemVerilog model of the converter built
around `rtl/sar_logic.sv` itself, so the model runs the real logic. It runs in Icarus.
Its parameters come from block simulations that its own bench runs at each corner,
through the header and netlist that signoff writes for that corner, so an extracted
leaf or a changed cell moves the model at once. With no parameter file it is an ideal
converter, which the logic's testbench uses.

At the falling edge of sample each top plate holds

    v_top = v_in - tau(v_in) * dv_in/dt + q(v_in) + p(v_in) + n_ktc

where tau is the switches' tracking time constant (quadratic through switch_track's
three levels), q is the charge that the switches leave on the plate (a quartic through
model_sampling's five levels, read with the preamp's tail off, because the gate charge
of a pair that the input unbalances is gone again by the decisions that set the code),
p is the charge that the preamp pair's gates hold in the tracking state (tail off,
source floating) beyond what the model credits the pair with through the plate's
capacitance, over the plate's C_T (a 19-level table from model_pair_charge), and
n_ktc is drawn with a sigma
of sqrt(kT/C_T) from the plate's own capacitance at the corner's temperature. Each
raised bottom plate then moves its top plate by charge conservation,

    (x - x0) + s/2 (x^2 - x0^2) = vref_j * sum(w_k * m_k),   x = v_top - 0.45 V

where w_k is bit k's weight and s the plate's capacitance slope per volt (both from
model_dac), vref_j the reference at strobe j (model_reference) and m_k the bit's
mismatch, drawn one unit at a time with the kit's 1%/sqrt(area in um2). At each strobe
the latch takes decide_p when

    v_top_p - v_top_n - offset(cm) + d_last * e_strobe + n_comp(cm) > 0

with the trip point from comp_offset at 0.45 and 0.9 V (no mismatch), the noise from
comp_noise's .noise estimates of the preamp and of the latch, the latch's referred to
the input through the preamp's gain and added in power, and e_strobe, the preamp's memory of its last decision
d_last, from comp_decide. Both are interpolated in the common mode cm.

| block run | deck | gives |
|---|---|---|
| dac | `benches/model_dac.sp`: the top level's `dac_side` subcircuit, both sides, with the switches open and the preamp on, AC from vref with one driver input high at a time, and an AC current into each top plate held at 0.05, 0.45 and 0.85 V through 1 kH | each bit's weight w_k, C_T and its slope s |
| sampling | `benches/model_sampling.sp`: switches, level shifter, arrays and preamp with its tail off, five input levels from -0.8 to 0.8 V | q(v) |
| pair | `benches/model_pair_charge.sp`: preamp, bias and latch, a slow sweep of the plates with the preamp tracking, and one plate's capacitance at 19 levels with the pair on | p(v) |
| reference | `benches/model_reference.sp`: buffer (extracted), decap, both arrays and drivers, one conversion of alternating decisions | vref at each of the ten strobes |
| tracking | `benches/switch_track.sp` | tau at three levels |
| offset | `benches/comp_offset.sp` | the trip point at both common modes |
| noise | `benches/comp_noise.sp` | the preamp's and the latch's input-referred noise at both common modes, estimates from .noise |
| decision | `benches/comp_decide.sp` | the preamp's error at the strobe |

The model bench (`python3 -m ampsar.model`) runs these eight decks, then a coherent
sine at 0.9 of full scale near 980 kHz (4096 samples) at five fixed seeds, and prints
the worst seed's SNDR as sndr_db with its SFDR, THD and ENOB. It then turns each term
on alone in the ideal converter at that seed and prints the error it adds, in LSB rms.
adc_dc runs the same block decks after the transistor run and feeds the model, without
noise or mismatch as the transistors have none, the eight inputs that the transistors
sampled. The largest difference in code is model_agree_lsb.

What the model takes as given rather than from a run: the latch answers 1 ns after the
strobe (this sets only the logic's timing), the preamp's memory always favours the last
decision, at the size comp_decide reads as its worst, and the reference at each strobe
is read for one conversion of alternating decisions, since every decision raises one
capacitor of the same size whatever the code. The time-step check of model_sampling
(doc/failures.rst) was made before its preamp's tail was turned off. A failure of the
model's block runs in adc_dc voids that corner's transistor rows too, because one
command prints both.

Because the DAC's weights come from a run of the top level's own `dac_side`, a slip in
that wiring moves the model: the planted fault that crosses two bit lines there drops
the model's SNDR to 11.9 dB at every corner in the sign-off run above.

`make model_sweeps` runs the records too long for CI on the model with the parameters
of one corner's run: a code-density test of 2^18 samples (DNL, INL, missing codes) and
SNDR against input frequency and amplitude. It writes `doc/model_sweeps.rst`, which
names its run. With the parameters of the sign-off run above at tt, the largest DNL is
0.11 LSB and the largest end-point INL 0.13 LSB, no code is missing, and the SNDR stays
between 60.7 and 60.8 dB from 10 kHz to 980 kHz.

## Logic

The SAR logic has three command benches with no corners, since no analog corner bears
on them.

| bench | what it runs | prints |
|---|---|---|
| logic_bench | `tests/logic/logic_bench.sv` in Icarus around the ideal model: 2065 conversions over the whole range, a quarter LSB either side of every transition and beyond both ends, with resets in mid-conversion; every code, the twelve-clock sequence of sample, comp_clk, the DAC bits and valid checked on every edge | failures |
| logic_reset | `tests/logic/logic_reset.sv` in Icarus on `rtl/sar_logic.sv` alone, from unknown and power-up inputs, with the clock running and stopped | unknown_outputs |
| logic_flow | `tools/logic_flow.py`: the kit's stock OpenROAD flow on sg13g2_stdcell (`flow/config.mk`, `flow/sar_logic.sdc`), routed, then one timing session a corner | worst_slack_ns, route_violations, and cell count, area and power for the datasheet |

valid is high for one clock from the falling edge of clock 11, and d9 .. d0 hold their
code for the whole next conversion. The SDC clocks the logic at 24 MHz with a 5%
derate at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. comp_clk is a
combinational generated clock on its AND gate. The decision flops are clocked by the
latch's outputs themselves, so decide_p and decide_n carry a clock of their own, and
the path from them to dac_p and dac_n must take at most 3 ns, which leaves the buffer
and the preamp about 38 ns before the next strobe.

## Layout

The reference buffer is drawn as three leaves by a short gdstk script,
`tools/draw_ref_buffer.py` (`make layout` writes the GDS into `build/layout/`; no GDS
is committed). `cells/ref_buffer.sp` wires them: it closes the unity feedback and the
four boost loops, and keeps estimated loads on the few nets between the leaves.

![The drawn leaves: ref_ota, booster_n and booster_p](doc/img/ref_buffer_layout.png)

| leaf | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|
| ref_ota | 70.4 x 70.3 | 4943.5 | 468.2 |
| booster_n (two placed) | 15.9 x 12.2 | 193.8 | 17.9 |
| booster_p (two placed) | 8.7 x 12.6 | 110.4 | 5.9 |

Areas and wiring are signoff's figures from the sign-off run above (unchanged since the CI run on cdf772f). The five leaves come to
5552 um2 before the level above places them.

In ref_ota the input pair is one row of 40 um fingers in twos that share a drain,
ABBA three times on each side of a central n-tap column, with two shorted dummies at
each end. The pair sits in a well of its own inside a contacted n-tap guard ring, with
a p+ ring outside. The folding sinks are two halves of ABBAABBA pairs with their
reference between them, symmetric about the pair's axis. The drains of both are
contacted only over a few microns of each finger and picked up by one Metal3 line a
node, which keeps the folding nodes' wiring at 42 fF each. The NMOS and PMOS cascodes
and the PMOS tops each run ABBAABBAAB. The NMOS boosters' followers sit in a well of
their own on their source, as do the PMOS boosters' clamp diodes.

The project's own rule script, `python3 -m ampsar.layout_rules` (`make layout_rules`,
run by CI), measures LU.b (every part of an N+ area outside a well within 20 um of a
contacted substrate tie) and the wide-metal spacings of Metal1 to Metal5 and TopMetal2
on the same GDS. On the drawn leaves the farthest N+ lies 11.3 um from a tie (ref_ota),
and the least space beside a wide line is 0.28 um on Metal1 against 0.22, with no
violation. The kit's own KLayout deck counts a whole diffusion shape as tied when any
part of it is within 20 um, so the script is the stricter of the two.

## Getting started

The machine needs the tools that the chip image provides (ngspice 45, Verilator,
Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under
`PDK_ROOT`) and the `signoff` command. `make setup` installs the Debian packages (make,
g++, rsync, patch, python3-venv) and then the PyPI packages (numpy, pytest, gdstk,
matplotlib) into a virtual environment inside the checkout, `.venv/`, because a Debian
system Python is externally managed and refuses `pip install`. The Makefile puts
`.venv/bin` first on PATH, so the benches' `python3` commands under signoff use it too.
Every package is served as named. `make setup` was tried on a fresh clone as a new user
would run it, with `env -i PATH=/usr/local/bin:/usr/bin:/bin` and an empty HOME, where
`python3` is Debian's own 3.13.

| command | what it does |
|---|---|
| `make setup typical` | builds the logic's co-simulation library and runs the converter at typical on the eight DC inputs, printing the codes |
| `make setup check` | runs the Python tests, draws the buffer's leaves, runs the layout rule script on them and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; this is what `.ci/run` calls |
| `make layout` | draws the reference buffer's leaves into `build/layout/` |
| `make layout_rules` | LU.b and the wide-metal spacings on the drawn leaves, by the project's own script |
| `make layout_png` | renders the drawn leaves into `doc/img/ref_buffer_layout.png` with KLayout's Python module |
| `make gmid` | gm/ID tables of the lv and hv devices at the five corners, into `build/gmid/` |
| `make budget` | prints the error budget and the block targets it sets, then the terms that the last sign-off run measured, each with its bench, figure and corner |
| `make offset100 JOBS=3` | the comparator offset from 100 samples at each of the five corners, once outside CI |
| `make crossings JOBS=2` | runs the shortest bench of each block at the four crossings of the supply, temperature and passive ranges that CI leaves out, and writes `doc/crossings.rst` from signoff's output |
| `make logic_bench`, `make logic_reset`, `make logic_flow` | the logic's benches and its flow, into `build/logic/` and `build/flow/` |
| `make model_sweeps` | the model's long records (code density, SNDR against frequency and amplitude) from a model run, into `doc/model_sweeps.rst` |
| `make power_split` | each block's power at tt, from the supply pins of each block (`power/power.toml`, outside CI) |
| `make datasheet` | the datasheet's tables and plots from the last `make check` and `make power_split` |
| `signoff sim signoff/ampsar.toml BENCH --corner tt` | one bench at one corner; outside make, put `.venv/bin` first on PATH so that the command benches find the project's Python packages |

## Sign-off

The project needs the `signoff` command. Only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which lists every row not met yet with its figure or reason
and every part of the design not built yet. CI runs three configurations:

| configuration | kind | what it holds |
|---|---|---|
| `signoff/ampsar.toml` | models | every bench at the corners of the specification (tt; ss at 125 C and -40 C with 1.08 V and 2.97 V; ff at -40 C with 1.32 V and 3.63 V; ff at 125 C with 1.08 V and 2.97 V), each figure against its row, with the buffer's leaves extracted |
| `signoff/ref_buffer.toml` | analog | DRC and LVS on the three drawn leaves, their extraction, and the loop-gain row on them at the same corners |
| `signoff/buffer_crossings.toml` | models | the buffer's rows at ss_hot_bcs, the crossing that the corners leave out where it once missed |

Each bench runs at every corner. The times below are one run at tt on one thread:
ngspice alone on the deck that `signoff sim` wrote, with the buffer's leaves extracted
as drawn on b8fc659, whose devices are those of the final drawing (`signoff sim` adds
the time of its own extraction and bookkeeping to each call).

| bench | what it runs | time at tt | budget |
|---|---|---|---|
| adc_dc | the converter from ramped supplies on eight DC inputs, then the model's block runs and the model on the same inputs | 8.1 min for the converter's deck, then the model's runs below | 10 min and 3 min |
| model | eight block decks (`model_dac`, `model_sampling`, `model_pair_charge`, `model_reference` and four of the benches below), then 16 records of 4096 conversions in Icarus | 2 min 41 s on 36fc695, before the pair's run and the latch's noise; about 3 min now by estimate | 3 min |
| logic_bench, logic_reset | the logic's testbenches in Icarus | 5 s and 1 s | |
| logic_flow | OpenROAD-flow-scripts on sar_logic, two cores, and one timing session a corner | about 1.5 min | 5 min |
| comp_offset | preamp and latch on one lumped cap_cmim a side, bisection, 30 samples | 6.2 s a sample | 10 s a sample |
| comp_decide | the MSB step and the bit-7 decision on +-0.5 LSB, real buffer, DAC, switches, preamp, latch and logic | 27 s | 30 s |
| comp_noise | .noise of the preamp and of the latch at both common modes, each after its operating-point check | 18.7 s on a loaded machine | 30 s |
| switch_track | tracking time constant of the switches at three input levels | 12 s | 30 s |
| refbuf_loop | main loop broken with two injections in two DAC states (tracking, every p-side plate raised), real DAC, drivers, decap, bias and the IP's reference input | 1 min 52 s with CI running beside it (efa0603; 25 s for one state before the 10 ns fallback steps and the reference input) | 2 min |
| refbuf_boost | each boost loop broken in turn with two injections | 2 min 52 s with CI running beside it (efa0603; 24 s before the 10 ns fallback steps and the reference input) | 3 min |
| refbuf_step | track, sample, MSB step from a real driver | 25 s | 30 s |
| bias_startup | five power-ups (supply ramp, zero state, vdda first twice, vdd first), with the generator's consumers and the latch | 43 s of ngspice on a loaded machine | 60 s |

comp_offset and switch_track hold no buffer, and their times are from the schematic
runs before the buffer was drawn. The converter's deck was timed alone with ngspice on
the deck that adc_dc wrote, and the model with `signoff sim` at tt on 36fc695 (the block
runs then as now but for model_dac). The whole of `.ci/run` took 24 min 4 s on 8 cores
with four corners (cdf772f). With the fifth corner, `signoff run -j 5` of ampsar took
63 min on 8 cores shared with other simulations on 43c745e (39 min for the rows and
24 min for the planted faults); adc_dc took 19.5 min alone at tt on the same loaded
machine. Its time-out is 80 minutes and ngspice's own inside it 60 minutes, so that a
machine twice as slow still finishes. `.ci/run` on a clean clone of efa0603 with an
empty HOME, the run of the Results above, took 49 min 29 s on 8 cores shared with the
crossings run at low priority, and exited 0: 200 Python tests passed; ampsar (32 min
for the rows, 13.4 min for the faults) and ref_buffer OPEN on the pending loop-gain
row with every other row met and all four faults caught; buffer_crossings PASS. The
commits after it change docs and the datasheet generator's error handling only;
pytest passed on a clean clone of the last of them.

Four faults are planted, each a patch that signoff applies to a copy of the project:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/booster_positive_feedback.patch` | the inputs of the two PMOS boosters crossed in `cells/ref_buffer.sp` | buffer_settling |
| `tests/faults/dac_bits_swapped.patch` | the arrays' bit lines 8 and 7 crossed in the top level's `dac_side` | sndr, on the model |
| `tests/faults/buffer_substrate_tie.patch` | booster_n drawn without its substrate tap | the layout rule script's LU.b check |
| `tests/faults/sar_skips_bit.patch` | the one-hot register loaded one digit short, so the MSB is never decided | logic_bench |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the reason for each size beside the device (`cap_dac.sp` is written by `tools/gen_cap_dac.py`), and `ref_buffer.sp`, the buffer's netlist of its leaves |
| `top/ampsar.sp` | the top level, which the converter bench includes, with `dac_side`, one side's array and drivers |
| `rtl/` | the SAR logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the real-number model of the converter and the testbench that records its codes |
| `flow/` | the logic's OpenROAD configuration and constraints |
| `benches/` | ngspice decks, one a bench, and `sources.sp`, the datasheet's largest source impedances, which every bench drives vref_in and the inputs through |
| `ampsar/` | gm/ID tables, the error budget, the measurements of the benches, the model's block runs and records, the datasheet's tables |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults, `tests/logic/` the logic's testbenches |
| `tools/` | the DAC array generator, the buffer's drawing script, the logic's flow script and the scripts of the plots |
| `signoff/` | the sign-off configurations, the locked rows and the pending list |
| `crossings/`, `power/` | configurations outside `signoff/` that CI does not run: the crossing corners and the power split |
| `doc/` | the datasheet, the design review table, the failures met on the way, the crossing runs, the model's long records and the plots |
