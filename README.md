# enna-column

enna-column is the column readout macro of a SKY130 CMOS image sensor. Each pixel column gets a
switched-capacitor correlated-double-sampling (CDS) amplifier with a gain of 1, 4 or 8, its
column current-source load, a two-stage Miller op-amp, a 5-bit trim DAC and a sample-and-hold
that drives the next stage's 2 pF input. A row is read in 4 us from one supply of 1.7 to 1.9 V
over -20 to 85 C. The pixel, clocks, common-mode voltage (0.5 V) and the 30 uA bias come from
outside. The gain and the trim code are loaded through a serial code register, and gain 4 is its
reset state, where every row of the specification is judged.

```
 pixel                      cds                                          sample_hold
 SF, row select ─┬─ col ── Cs (4 units, 8 at gain 8) ── sn ─┬─ inn          TG, C_hold
                 │                  Cf (1 unit, 4 at gain 1) ──┤──┐    │
           column_load                       rst switch ──────┘──┤    │
          (cascode sink)       vcm ── inp       opamp ── vo ─────┴────┴── out ── 2 pF next stage
 ibias 30 uA ── opamp bias diode ── vbn ── column_load, trim_dac
 sclk, sdi, load, reset, amp ── trim_logic (register, decoder) ── u[31:0] ── trim_dac ── d1, d2
                                  ├── g1, g8 and complements ── cds groups, trim_dac, opamp
                                  └── sdo, to the next column's sdi
```

Two choices set this design apart. The trim DAC sits in the op-amp's first-stage load but is
steered to its code only after reset, so auto-zeroing does not cancel the trim, and its shift
reaches the output through the noise gain. The op-amp's input pair is the native
`nfet_03v3_nvt`, which keeps 0.4 V across the tail with the common mode at 0.5 V, so the
output can swing from 0.5 to 1.3 V on 1.7 V at ss and -20 C.

## Gain modes

| Gain | Cs | Cf | Input (Vrst - Vsig) | Output at `out` | gain[1:0] |
|---|---|---|---|---|---|
| 1 | 4 units | 4 units | 0 to 400 mV | vcm to vcm + 0.4 V | 00 |
| 4 | 4 units | 1 unit | 0 to 200 mV | vcm to vcm + 0.8 V | 01, after reset (11 reads as 01) |
| 8 | 8 units | 1 unit | 0 to 100 mV | vcm to vcm + 0.8 V | 10 |

The register takes gain[1:0] and then code[4:0], MSB first (register map in
`doc/datasheet.rst`). A group of capacitor units out of use is cut at both plates and tied to
vss. At gain 1 the op-amp switches in a second Miller capacitor, and the DAC's unit current
follows the mode, so its input-referred step stays near 1.1 mV. A mode takes effect for the
trim 20 us after its load edge, because the DAC's local bias must settle. Modes are changed
between frames, and each mode has its own trim code.

## Results

Figures from `bash .ci/run` on a clean clone of commit 2c9bced, with corners tt, ss_cold and
ff_hot and 8 fixed-seed mismatch samples at tt for the trim rows. The run of commit 80cc827 gave
the same figure for every row. `signoff run` ended in `SIGNOFF OPEN` on the column and
`SIGNOFF PASS` on every other configuration. Every analog block is drawn. The column's
configuration runs each block's extracted netlist (so the loop, block and model decks keep their
nodes), and the strip's configuration runs the noise and settling rows a second time on the
netlist extracted from the whole strip, with the wiring between the blocks, but not the read
rows. signoff still labels the column's rows "met on the schematic", because the synthesised
register and the bench's kit buffers are simulated from their netlists. Noise is an estimate
from `.noise`, because ngspice has no periodic noise analysis. Gain 4 is judged by the
specification's rows and gains 1 and 8 by our own rows with the same limits.

| Row | Limit | Gain 1 | Gain 4 | Gain 8 |
|---|---|---|---|---|
| Read error, input-referred, typical, each block extracted alone | at most 2 mV | 0.97 mV | 0.63 mV | 0.61 mV |
| Read error, input-referred, every corner, each block extracted alone | at most 4 mV | 1.45 mV (ff_hot) | 0.80 mV (ff_hot) | 0.67 mV (ff_hot) |
| Input-referred noise (estimate), blocks extracted | at most 500 uV | 325 uV (ff_hot) | 311 uV (ff_hot) | 215 uV (ff_hot) |
| Input-referred noise (estimate), extracted strip | at most 500 uV | | 305 uV (ff_hot) | |
| Settling, 1.0 us after a full-scale step, blocks extracted | at most 0.1% | 0.009% (ff_hot) | 0.019% (ff_hot) | 0.033% (ss_cold) |
| Settling, extracted strip | at most 0.1% | | 0.020% (ff_hot) | 0.033% (ss_cold) |
| Phase margin, reset loop | at least 55 deg | 72.5 deg (ff_hot) | 75.2 deg (ff_hot) | 70.0 deg (ff_hot) |
| Phase margin, amplify loop | at least 55 deg | 81.5 deg (ff_hot) | 88.3 deg (ff_hot) | 94.2 deg (ff_hot) |
| Integral nonlinearity, share of the mode's span | at most 0.2% | 0.015% (ss_cold) | 0.020% (ss_cold) | 0.022% (ss_cold) |
| DAC span down / up, 8 samples, tt | at least 16 mV | 16.56 / 17.42 mV | 17.23 / 17.60 mV | 16.97 / 17.56 mV |
| Largest / smallest DAC step, 8 samples, tt | 1.032 to 1.2 mV (at gain 4, at most 1.2 mV) | 1.142 / 1.082 mV | 1.172 / 1.109 mV | 1.167 / 1.099 mV |
| Model gain against the mode's gain | within 1% | 1.0006 to 1.0021 | 3.9994 to 4.0015 | 7.9944 to 7.9989 |
| Lowest column level | at least 0.45 V | 1.01 V (ss_cold) | 1.00 V (ss_cold) | 1.31 V (ss_cold) |

The rows that the specification judges at gain 4 alone:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Op-amp DC gain over 0.5 to 1.3 V | at least 66 dB | 76.9 dB | ff_hot |
| Offset after trim | at most 1 mV | 0.49 mV | tt sample 6 |
| Offset before trim, a read at code 16 (reported) | at most 16 mV | 1.13 mV | tt sample 5 |
| Supply current | at most 250 uA | 125.3 uA | tt |
| Model against transistors, full-scale hold node | at most 3 mV | 0.86 mV | ff_hot |
| Logic bench failed checks / unknown outputs after reset | 0 / 0 | 0 / 0 | Icarus |
| Routing violations | 0 | 0 | OpenROAD flow |
| Setup / hold slack, slow corner, 5% derate | at least 0 ns | 6.61 / 0.53 ns | ss, 100 C, 1.6 V |
| Setup / hold slack, fast corner, 5% derate | at least 0 ns | 8.86 / 0.14 ns | ff, -40 C, 1.95 V |
| Noise, stretch, blocks extracted / strip | at most 300 uV | 311 / 305 uV (missed) | ff_hot |
| PSRR at 100 kHz, stretch | at least 40 dB | 32.0 dB (missed) | ff_hot |

Own rows, which hold cases found in review:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Noise analyses on a transient operating point | 0 | 0 | every corner and mode, column and strip |
| Register read-back at sdo, wrong bits / gain lines off the reset mode | 0 / 0 | 0 / 0 | every corner |
| Largest column swing of the read / linearity ramp | at least 200 mV | 202.0 / 201.4 mV | ss_cold |
| Largest column swing at gain 1 / gain 8 | at least 400 / 100 mV | 407.7 / 101.6 mV | tt / ss_cold |
| Smaller settling step at gain 4 / 1 / 8 | at least 0.8 / 0.4 / 0.8 V | 0.805 / 0.408 / 0.812 V | ss_cold |
| Smaller settling step on the strip, gain 4 / 8 | at least 0.8 V | 0.804 / 0.808 V | ss_cold |
| Hold-switch pedestal, input-referred | at most 0.5 mV | 0.22 mV | ff_hot |
| Loop probe against a known margin | at most 0.5 deg | 0.0001 deg | ideal loop |
| First read 20 us after a change from gain 1 to gain 4, at code 0 | within 1 mV of settled | 0.9 uV | tt |
| Leakage off the summing node, CDS stage alone | at most 50 pA | 29.7 pA | ff_hot, gain 4 |
| Current off the column line, CDS stage alone | at most 1 nA | 7.2 pA | ff_hot, gain 1 |
| Largest DAC step, no mismatch, 85 C, 1.7 V | at most 1.2 mV | 1.307 mV (missed) | ff |
| DAC span down / up, no mismatch, -20 C | at least 16 mV | 16.31 / 16.52 mV | ff, 1.9 V |

The one missed row, `dac_step_hot`, is the only entry of `signoff/pending`, which CI prints, so
`signoff run` on the column ends in `SIGNOFF OPEN`. The step follows absolute temperature,
because the unit current is a fixed share of the reference while the input pair's gm falls as
1/T (design review DR12). The unit is centred so that both spans hold 16 mV at ff, -20 C and
1.9 V, which puts the hot step over 1.2 mV. The four recorded attempts in
`doc/dac_temperature/` are named by the row as out of reach. The fourth, a replica driven from a
buffered resistor ratio of vcm, met the row on the schematic but was not built after its review
(design review A4-1 to A4-5). The specification's DAC rows, at typical, are met, and every step
in every mode now has a row of its own on the 8 samples.

The six planted faults are caught in the same runs. In the column's configuration a sampling unit
marked as a dummy in `layout/cds.tcl` fails `read_typical`, the dummy below Cf drawn as a second
feedback unit moves the model's gain to 2 and fails `model_gain`, the gain-8 group's summing-node
switch drawn on the g1 trunk fails `model_gain_8`, and the code register shifting LSB first fails
`logic_bench`. A mirror gate wired to d2 in `layout/opamp.tcl` fails LVS in `signoff/opamp.toml`,
and d1 and d2 swapped at the DAC in `layout/enna_column.tcl` fail LVS in
`signoff/enna_column_strip.toml`.

Every analog block is drawn, and each is signed off alone by its own configuration. The five
are also placed in one strip, whose own configuration runs the specification's noise and settling
rows on the netlist extracted from the whole strip, wiring between blocks included:

| Block | Configuration | Size (um) | Area (um2) | Row on the block alone |
|---|---|---|---|---|
| column_load | `signoff/column_load.toml` | 22.2 x 16.8 | 373 | sink current at 0.45 V and 1.5 V on col within 2% |
| cds | `signoff/cds.toml` | 109.2 x 77.2 | 8,430 | capacitor ratio of each mode within 0.5% of 1, 4 and 8 |
| opamp | `signoff/opamp.toml` | 122.5 x 60.6 | 7,424 | least DC gain over 0.5 to 1.3 V, at least 66 dB |
| sample_hold | `signoff/sample_hold.toml` | 44.7 x 45.0 | 2,010 | hold-switch pedestal at 0.5, 0.9 and 1.3 V, at most 2 mV |
| trim_dac | `signoff/trim_dac.toml` | 71.8 x 186.5 | 13,394 | full-scale current in each mode within its step window; mode latency |
| strip (`enna_column_analog`) | `signoff/enna_column_strip.toml` | 122.5 x 388.3 | 47,565 | noise and settling (gains 4 and 8) at every corner |

Each of these ends in `SIGNOFF PASS`, with zero DRC errors in the kit's KLayout deck and Magic's
full rules, an LVS match and capacitance-only extraction. The strip is as wide as its widest
block, the op-amp, and its ports sit on its two ends so that columns abut: col, sn and the
supplies at the pixel end, and the code and mode lines, vcm, ibias, rst, hold, out, vo, vo_amp
and the supplies at the other. The op-amp output (vo_amp), vo and sn are separate pins, which the
column netlist joins, so the loop benches can break the loop there. The code register, routed by
the stock OpenROAD flow, takes a 55.38 x 55.38 um die and is not part of the strip.

![The analog strip, pixel end at the bottom](doc/enna_column_layout.png)

## Getting started

The project needs the `signoff` command, which is installed on the build machines and runs the
sign-off of every configuration in `signoff/`. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs
ngspice with its Icarus co-simulation library (`ivlng`), Yosys, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD with the OpenROAD flow scripts (`FLOW_HOME`) and the SKY130 PDK (`PDK_ROOT`).

Set up, then test, from the project root:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` synthesises the register and decoder, runs their Icarus testbench on the RTL and on
the mapped netlist, and runs the Python unit tests, among them the trim search on the model in
each mode. `bash .ci/run` does what CI does: it installs
the Python packages and `make`, builds the logic netlist and every layout from source, runs
`make test`, prints `signoff/pending` and runs `signoff run` on each configuration.

| Target | What it does |
|---|---|
| `make read` | draws the core and reads six rows at tt |
| `make signoff` | the column's sign-off alone |
| `make layout`, `make layout-plots` | every block's GDS and the strip's in `build/layout/`, and their pictures in `doc/`, each naming the commit it was drawn from |
| `make flow` | the stock OpenROAD flow on the register, in `build/flow/` |
| `make model-ramp`, `model-noise`, `model-trim` | the model's records, written up in `doc/model.rst` |
| `make trim-modes` | the whole trim search at gains 1 and 8 on transistors, 8 samples, into `doc/trim_modes.rst` (not run in CI) |
| `make crossings` | each bench at the crossings of the specification's ranges, into `doc/crossings.rst` (not run in CI) |
| `make sizing`, `make plots` | the datasheet's operating-point table and plots (they need matplotlib) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, the analog strip `enna_column_analog.spice` and the column `enna_column.spice` |
| `layout/` | one Magic Tcl script a drawn block, `enna_column.tcl`, which places them in the strip, and the drawing primitives they share (`primitives.tcl`, `one_finger.tcl`) |
| `rtl/` | `trim_logic.sv` (code register and decoder), its Icarus testbench and the netlist writer `spice_netlist.py` |
| `model/` | the real-number model `enna_column.sv` and its testbenches |
| `flow/` | the OpenROAD flow set-up of the register and `run_flow.py`, the `flow` bench |
| `benches/` | the ngspice decks and their shared includes: pixel, clocks, register loads and mode states, swing calibration, loop probe, the mode benches, the model's block decks and the figure arithmetic |
| `enna/` | the trim search, the trim, model and logic command benches, the noise bench's post step, the model's records, the register-state and stimulus writers |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (column, each drawn block, the strip), the locked limits and the pending list |
| `crossings/` | the crossing configuration, kept out of `signoff/` because CI runs every configuration there |
| `sizing/` | the operating-point deck and its configuration behind the datasheet's hand sizing, outside `signoff/` for the same reason |
| `doc/` | datasheet, model, design review, design notes, the DAC temperature attempts, crossing table and plots (with their generators) |

The Makefile writes everything it builds into `build/`, which is never committed, GDS included.
The logic netlist `build/trim_logic.spice` is generated from `rtl/trim_logic.sv` by Yosys and
`rtl/spice_netlist.py`, and the flow places and routes the same synthesised netlist.
`benches/code16.spice` and `benches/mode_change_load.spice` are generated by `enna/stimulus.py`.
The small-signal decks hold the register's lines with kit buffers (`benches/register_static.spice`)
rather than simulate its flip-flops at an operating point. The trim bench runs the same mapped
register in Icarus through ngspice's d_cosim (`build/trim_logic_cosim.vvp`, built by `make logic`).

## Bench run times

`bash .ci/run` took 28 min 36 s on a clean clone of commit 80cc827 on 8 cores: 57 s to install,
build and test, then 1,421 s for the column's rows and 237 s for its faults, with the block and
strip configurations running beside it at a low priority. The column's configuration uses about
10,500 core-seconds of bench runs. The budget, bench by bench in core-seconds, is in
`doc/design_notes.rst` ("CI budget"). The longest runs are the mode reads (up to 466 s, one
transient a corner and mode with read, linearity and settling rows), the linearity and read
benches (up to 290 s) and the mode-change bench (255 s). The trim bench takes about 110 to 175 s a
run, because it walks every code of every mode through the register, which runs in Icarus
through d_cosim. The strip's rows take about two minutes on two cores.
