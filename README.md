# ampsar

ampsar is a 10-bit, 2 MS/s differential SAR ADC hard IP in IHP SG13G2, made for
on-die telemetry: it digitises supply-droop and thermal-diode sense voltages in a
processor or accelerator. Full scale is ±0.9 V differential around a 0.45 V common
mode, so one LSB is 1.76 mV. It runs from a 1.2 V core supply (vdd) and a 3.3 V
analog supply (vdda), takes a 0.9 V reference and a 24 MHz clock, and converts in
twelve clocks.

The input is sampled on the top plates of two binary-weighted cap_cmim arrays of 512
units a side. The bottom plates start at ground and then rise monotonically, one
capacitor on the lower side per decision, so the comparator's common mode moves up
from 0.45 to 0.9 V. What sets accuracy over temperature is the reference buffer that
recharges the array in every bit cycle. It is a folded-cascode OTA in unity feedback
whose four cascodes are regulated cascodes, each with its own common-source boost
loop, so its loop gain keeps its margin when hot and at low supply.

```
 vinp --[sample_switch]--+-- top_p --+--[preamp]--[latch]-- decide_p/n --+
                          [cap_dac p]|   (hv)       (lv)                 |
 vinn --[sample_switch]--+-- top_n --+                                   v
                          [cap_dac n]                   +--------------------+
      [level_shifter] <-- sample ---------------------- |  sar_logic (SV,    |<-- clk 24 MHz
                          [dac_driver p, n] <-- dac_p/n-|  d_cosim Verilator)|<-- rst_n
 vref_in 0.9 V --[ref_buffer]-- vref --+-- dac_driver   +--------------------+--> dout[9:0], valid
                                       +-- [ref_decap]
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

Figures from the CI run of 2026-12-25 on commit 57a1440: `.ci/run` on a clean clone
with an empty HOME, which ran `make check` and `signoff run` at the four corners, in
8 min 29 s on 8 cores (42 CPU-minutes). The run on 272e211 before it, whose benches are
the same, gave the same figures and codes. Every block is simulated from its hand-written
schematic with estimated wire loads; nothing is drawn or extracted yet, so the rows
that the specification sets on extracted netlists are met on the schematic only. Each
figure is the worst over the corners (tt; ss at 125 C and -40 C with 1.08/2.97 V; ff at
-40 C with 1.32/3.63 V). The margin is the distance to the limit, as a share of the
limit where the limit is a maximum. Rows marked (project) are the project's own, in
`signoff/ampsar.toml`; the others are the specification's.

| row | limit | figure | worst at | margin |
|---|---|---|---|---|
| buffer DC loop gain | 85 dB or more (95 stretch) | 93.9 dB | ss_hot | 8.9 dB (stretch missed by 1.1 dB) |
| buffer phase margin into the DAC and decap | 55 deg or more | 70.1 deg | ff_cold | 15.1 deg |
| buffer error from 18 ns after the MSB step on | 0.88 mV or less | 0.574 mV | ss_hot | 35% |
| boost loop phase margin, each of four | 45 deg or more | 57.8 deg | ff_cold | 12.8 deg |
| comparator offset sigma at 0.45 V, 30 samples | 3 mV or less | 2.34 mV (2.25 to 2.34) | ss_hot | 22% |
| comparator offset sigma at 0.9 V, 30 samples (project) | 3 mV or less | 2.33 mV (2.25 to 2.33) | ff_cold | 22% |
| comparator noise, an estimate from .noise (project) | 211 uV or less | 170 uV | ss_hot | 19% |
| wrong decisions at +-0.5 LSB after the MSB step (project) | none | none at every corner | | in the strobe error below |
| sampling-switch tracking distortion (project) | 0.10 LSB or less | 0.052 LSB | ss_hot | 48% |
| bias start-up from a ramp and from the zero state | 2 us or less | 0.82 us | ss_hot | 59% |
| start-up branch current once started | 0.1% or less | 7e-6 % | ss_hot | over 99.99% |
| eight codes in order | met | met at every corner | | |
| distance from the best-fit line | 2 LSB or less | 0.55 LSB | ff_cold | 73% |
| gain error | within 2% | +1.56% (+1.38 to +1.56) | ss_hot | 22% |
| power from both supplies at 2 MS/s | 4 mW or less at tt | 3.38 mW | tt | 15% |
| peak voltage on lv nets from power-up on (project) | 1.5 V or less | 1.32 V | ff_cold | 12% |
| buffer folding node (project) | 0.25 to 0.55 V | 0.284 to 0.463 V | ss_cold | 34 mV |
| sink and NMOS cascode Vds - Vdsat (project) | 50 mV or more | 146 mV | ss_cold | 96 mV |
| buffer offset (project) | within 2 mV | 0.029 mV | ff_cold | 99% |
| SNDR at 0.9 of full scale | 58 dB or more (60 stretch) | not built yet | | |
| model against transistors on the eight codes | 1 LSB or less | not built yet | | |

What the margins rest on:

- The comparator decides right at every corner on residues of +0.88 and -0.88 mV just
  after a full-swing MSB decision of the other sign (`comp_decide`), because the DAC
  moves on the latch's decision, 0.9 ns (ff_cold) to 1.8 ns (ss_cold) after the strobe,
  and the preamp then has about 40 ns to settle. Its output's remaining error at the
  strobe, referred to its input, is 3.4 uV at ff_cold and 49 uV at ss_hot, under 6%
  of the 0.88 mV residue.
- The gain error holds 22% of its limit with the top-plate wiring worked out from a
  floorplan of the array (`tools/gen_cap_dac.py`, 28.8 fF to fixed nodes a side).
- The comparator offset stays at 2.35 mV or less from 30 samples at every corner and
  both common modes. `make offset100` on commit 1cb9c27 (2026-12-25, the comparator's
  cells as in 57a1440) gave 2.07, 2.14, 2.00 and 2.06 mV at 0.45 V and 2.06, 2.08, 2.00
  and 2.06 mV at 0.9 V at tt, ss_hot, ss_cold and ff_cold from 100 samples.
- `make budget` after that run puts the measured terms together: 0.367 LSB rms in
  all, 59.0 dB, against the 0.40 LSB and 58.2 dB of the allocation. The buffer's
  settling term (0.19 LSB, from 0.574 mV at ss_hot) is over its allocation of 0.15 LSB,
  and the others leave room for it.

The stretch row on loop gain is missed at ss_hot (93.9 against 95 dB). Eight benches
reach their operating point only through ngspice's transient fallback (signoff notes
each); the reference-buffer benches check the buffer's offset and the switch state
after it, and the next step of the work, which draws the buffer, takes the AC and
noise benches off the fallback.

Outside CI, `make crossings` runs each block's shortest bench at the four crossings of
the specification's ranges that the corners leave out (`doc/crossings.rst`, which
names its run). There the buffer's loop gain is 77.1 dB against 85 at ff, 125 C and
1.08/2.97 V, where the DAC drivers' PMOS leak into vref; that row stands in
`signoff/buffer_crossings.toml`, which CI runs, and in `signoff/pending` with its
figure. Every other row is met at the crossings, except power, which the
specification sets at tt alone (4.40 and 4.58 mW at the two hot crossings).

The eight codes of the same run:

| input (mV) | ideal | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -800 | 56 | 50 | 49 | 50 | 50 |
| -550 | 199 | 194 | 194 | 194 | 194 |
| -300 | 341 | 338 | 338 | 339 | 339 |
| -100 | 455 | 454 | 454 | 454 | 454 |
| 0 | 511/512 | 511 | 511 | 512 | 511 |
| 200 | 625 | 627 | 627 | 627 | 627 |
| 450 | 768 | 771 | 771 | 771 | 771 |
| 750 | 938 | 945 | 945 | 944 | 944 |

The slope is above the ideal because the top-plate parasitics (the preamp pair,
the switches and the wiring) attenuate the DAC steps while the sampled input
keeps its full size, so every code lies a little further from mid-scale.

## Getting started

The machine needs the tools that the chip image provides (ngspice 45, Verilator,
the IHP SG13G2 kit under `PDK_ROOT`) and the `signoff` command. `make setup` installs
the Debian packages (make, g++, rsync, patch) and the PyPI packages (numpy, pytest)
that the build and the tests use; every one of them is served as named.

| command | what it does |
|---|---|
| `make setup typical` | builds the logic's co-simulation library and runs the converter at typical on the eight DC inputs, printing the codes |
| `make setup check` | runs the Python tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; this is what `.ci/run` calls |
| `make gmid` | gm/ID tables of the lv and hv devices at the four corners, into `build/gmid/` |
| `make budget` | prints the error budget and the block targets it sets, then the terms that the last sign-off run measured, each with its bench, figure and corner |
| `make offset100 JOBS=3` | the comparator offset from 100 samples at each of the four corners, once outside CI |
| `make crossings JOBS=2` | runs the shortest bench of each block at the four crossings of the supply, temperature and passive ranges that CI leaves out, and writes `doc/crossings.rst` from signoff's output |
| `signoff sim signoff/ampsar.toml BENCH --corner tt` | one bench at one corner |

## Sign-off

The project needs the `signoff` command. It runs every bench of
`signoff/ampsar.toml` at the corners of the specification (tt; ss at 125 C and
-40 C with 1.08 V and 2.97 V; ff at -40 C with 1.32 V and 3.63 V) and holds each
figure to its row. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which lists every row not met yet with its figure or reason and
every part of the design not built yet.

Each bench runs at every corner; the times below are one run at tt on one
thread, measured with `signoff sim` while designing (adc_dc and comp_decide as they
took in the CI run above and alone, each on one thread).

| bench | what it runs | time at tt | budget |
|---|---|---|---|
| adc_dc | the converter from ramped supplies on eight DC inputs | 4.7 to 5.8 min | 10 min |
| comp_offset | preamp and latch on one lumped cap_cmim a side, bisection, 30 samples | 6.2 s a sample | 10 s a sample |
| comp_decide | the MSB step and the bit-7 decision on +-0.5 LSB, real buffer, DAC, switches, preamp, latch and logic | 26 s (25 s at ff_cold) | 30 s |
| comp_noise | .noise of the preamp at both common modes | 3.6 s | 30 s |
| switch_track | tracking time constant of the switches at three input levels | 12 s | 30 s |
| refbuf_loop | buffer loop broken, real DAC, drivers, decap and bias | 1.5 s | 30 s |
| refbuf_boost | each boost loop broken in turn | 1.9 s | 30 s |
| refbuf_step | track, sample, MSB step from a real driver | 9.2 s | 30 s |
| bias_startup | supply ramp and zero state, with the generator's consumers | 10 to 12 s | 30 s |

The whole of `.ci/run` took 8 min 29 s on 8 cores (42 CPU-minutes) in the run that
made the Results above. It also runs `signoff/buffer_crossings.toml`, the buffer's
rows at the two crossings where it once missed (13 s), whose loop-gain row is listed
in `signoff/pending`.

One fault is planted: `tests/faults/booster_positive_feedback.patch` crosses the
inputs of the two PMOS boosters of the reference buffer, and signoff checks that
buffer_settling then fails.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE with the reason for each size beside the device (`cap_dac.sp` is written by `tools/gen_cap_dac.py`) |
| `top/ampsar.sp` | the top level, which the converter bench includes |
| `rtl/` | the SAR logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench |
| `ampsar/` | gm/ID tables, the error budget, the measurements of the benches |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `crossings/` | the crossing corners, a configuration outside `signoff/` that CI does not run |
| `doc/` | the design review table, the failures met on the way and the crossing runs |
