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
 vinp --[sample_switch]--+-- top_p --+--[preamp]--[latch]-- comp --+
                          [cap_dac p]|   (hv)       (lv)           |
 vinn --[sample_switch]--+-- top_n --+                             v
                          [cap_dac n]                   +--------------------+
      [level_shifter] <-- sample ---------------------- |  sar_logic (SV,    |<-- clk 24 MHz
                          [dac_driver p, n] <-- dac_p/n-|  d_cosim Verilator)|<-- rst_n
 vref_in 0.9 V --[ref_buffer]-- vref --+-- dac_driver   +--------------------+--> dout[9:0], valid
                                       +-- [ref_decap]
 [bias_gen] --> currents to ref_buffer and preamp
```

## Results

RESULTS_TABLE

## Getting started

The machine needs the tools that the chip image provides (ngspice 45, Verilator,
the IHP SG13G2 kit under `PDK_ROOT`) and the `signoff` command. `make setup` installs
the Debian and PyPI packages that the build and the tests use.

| command | what it does |
|---|---|
| `make setup typical` | builds the logic's co-simulation library and runs the converter at typical on the eight DC inputs, printing the codes |
| `make setup check` | runs the Python tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`; this is what `.ci/run` calls |
| `make gmid` | gm/ID tables of the lv and hv devices at the four corners, into `build/gmid/` |
| `make budget` | prints the error budget and the block targets it sets |
| `signoff sim signoff/ampsar.toml BENCH --corner tt` | one bench at one corner |

## Sign-off

The project needs the `signoff` command. It runs every bench of
`signoff/ampsar.toml` at the corners of the specification (tt; ss at 125 C and
-40 C with 1.08 V and 2.97 V; ff at -40 C with 1.32 V and 3.63 V) and holds each
figure to its row. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which lists every row not met yet with its figure or reason and
every part of the design not built yet.

BENCH_TABLE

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
| `doc/` | the design review table and the failures met on the way |
