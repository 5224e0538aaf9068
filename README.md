# enna-column

enna-column is the column readout macro of a SKY130 CMOS image sensor. Each pixel column gets a
switched-capacitor correlated-double-sampling (CDS) amplifier with a gain of 4, its column
current-source load, a two-stage Miller op-amp, a 5-bit trim DAC and a sample-and-hold that
drives the next stage's 2 pF input. A row is read in 4 us from one supply of 1.7 to 1.9 V over
-20 to 85 C. The pixel, clocks, common-mode voltage (0.5 V) and the 30 uA bias come from outside.

```
 pixel                      cds                                    sample_hold
 SF, row select ─┬─ col ── Cs (4 units) ── sn ─┬─ inn                 TG, C_hold
                 │                             ├── Cf (1 unit) ──┐    │
           column_load                         └── rst switch ───┤    │
          (cascode sink)       vcm ── inp       opamp ── vo ─────┴────┴── out ── 2 pF next stage
 ibias 30 uA ── opamp bias diode ── vbn ── column_load, trim_dac
 sclk, sdi, load, reset, amp ── trim_logic (register, decoder) ── u[31:0] ── trim_dac ── d1, d2
                                  └── sdo, to the next column's sdi
```

Two choices set this design apart. The trim DAC sits in the op-amp's first-stage load but is
steered to its code only after reset, so auto-zeroing does not cancel the trim, and its shift
reaches the output through the noise gain of about 5. The op-amp's input pair is the native
`nfet_03v3_nvt`, which keeps 0.4 V across the tail with the common mode at 0.5 V, so the
output can swing from 0.5 to 1.3 V on 1.7 V at ss and -20 C.

## Results

Figures from `signoff run signoff/enna_column.toml` as run by `bash .ci/run` on clean clones of
commits a59803f and c656ef4, which gave the same figures, with corners tt, ss_cold and ff_hot and 8 fixed-seed mismatch samples at tt for
the trim rows. The op-amp and the trim DAC are drawn, and every bench of the column runs their
netlists as Magic extracted them from `build/layout/`. The column load, CDS stage, sample-and-hold
and the synthesised code register stay schematic, so signoff labels most rows "met on the
schematic". Noise is an estimate from `.noise`, because ngspice has no periodic noise analysis.
The model rows come from the real-number model in `model/`, whose parameters the `model` bench
takes from block simulations at each corner.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| Read error, input-referred, typical | at most 2 mV | 0.68 mV | tt | extracted core |
| Read error, input-referred | at most 4 mV | 0.78 mV | ff_hot | extracted core |
| Input-referred noise (estimate) | at most 500 uV | 363 uV | ff_hot | extracted core |
| Settling, 1.0 us after a 0.8 V step | at most 0.1% | 0.011% | ss_cold | extracted core |
| Op-amp DC gain over 0.5 to 1.3 V | at least 66 dB | 77.0 dB | ff_hot | extracted op-amp |
| Phase margin, reset loop | at least 55 deg | 70.7 deg | ff_hot | extracted core |
| Phase margin, amplify loop | at least 55 deg | 85.3 deg | ff_hot | extracted core |
| Offset after trim | at most 1 mV | 0.56 mV | tt sample 2 | extracted core |
| Offset before trim (reported) | at most 16 mV | 0.95 mV | tt sample 1 | extracted core |
| DAC span down from the reset state | at least 16 mV | 16.88 mV | tt sample 6 | extracted core |
| DAC span up from the reset state | at least 16 mV | 17.50 mV | tt sample 3 | extracted core |
| Largest DAC step | at most 1.2 mV | 1.167 mV | tt sample 8 | extracted core |
| Smallest DAC step | at least 0 mV | 1.064 mV | tt sample 6 | extracted core |
| Integral nonlinearity | at most 0.2% | 0.021% | ss_cold | extracted core |
| Supply current | at most 250 uA | 98.5 uA | tt | extracted core |
| Model against transistors, full-scale hold node | at most 3 mV | 0.90 mV | ff_hot | model and extracted core |
| Logic bench around the model, failed checks | 0 | 0 | Icarus | RTL and mapped netlist |
| Unknown outputs after reset | 0 | 0 | Icarus | RTL and mapped netlist |
| Routing violations | 0 | 0 | OpenROAD flow | routed register |
| Setup / hold slack, slow corner, 5% derate | at least 0 ns | 6.53 / 0.58 ns | ss, 100 C, 1.6 V | routed register |
| Setup / hold slack, fast corner, 5% derate | at least 0 ns | 8.88 / 0.12 ns | ff, -40 C, 1.95 V | routed register |
| Noise, stretch | at most 300 uV | 363 uV (missed) | ff_hot | extracted core |
| PSRR at 100 kHz, stretch | at least 40 dB | 31.5 dB (missed) | ff_hot | extracted core |

Own rows, which hold cases found in review:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain of the real-number model | 3.96 to 4.04 | 3.9967 to 3.9983 | every corner |
| Register read-back at sdo, wrong bits | 0 | 0 | every corner |
| Largest column swing of the read | at least 200 mV | 202.0 mV | ss_cold |
| Largest column swing of the linearity ramp | at least 200 mV | 201.2 mV | ss_cold |
| Smaller settling step | at least 0.8 V | 0.804 V | ss_cold |
| Lowest column level | at least 0.45 V | 1.00 V | ss_cold |
| Hold-switch pedestal, input-referred | at most 0.5 mV | 0.22 mV | ff_hot |
| Loop probe against a known margin | at most 0.5 deg | 0.0001 deg | ideal loop |
| Largest DAC step, no mismatch, 85 C, 1.7 V | at most 1.2 mV | 1.256 mV (missed) | ss and ff |
| DAC span down, no mismatch, -20 C | at least 16 mV | 15.87 mV (missed) | ff, 1.9 V |
| DAC span up, no mismatch, -20 C | at least 16 mV | 16.18 mV | ff, 1.9 V |

The two missed DAC rows are the only entries of `signoff/pending`, which CI prints, so `signoff
run` on the column ends in `SIGNOFF OPEN`. The step follows absolute temperature, because the unit
current is a fixed share of the reference while the input pair's gm falls as 1/T (design review
DR12). Three attempts to fix it are recorded in `doc/dac_temperature/` and named by the two rows
as out of reach. The specification's DAC rows, at typical, are met. The figures of those two rows
are from the c656ef4 run (1.2554 mV at ss and 1.2559 mV at ff, 85 C, 1.7 V). In the a59803f run
they stopped on their `out_of_reach` entries, which then held text where signoff wants files.

The noise figure at ff_hot rose from 283 uV to 363 uV when the code register went into the
column, and 265 uV of its reset term comes from the bench pixel's reset transistor, which carries
3e-39 A. What was run on it is in `doc/design_notes.rst`; its cause was not found, and the figure
stands as simulated.

The four planted faults are caught in the same run: one sampling unit left out of the CDS stage
fails `read_typical` (49.98 mV), the feedback capacitor drawn as two units moves the model's gain
to 2.00 and fails `model_gain`, the code register shifting LSB first fails `logic_bench` (96
failed checks), and a mirror gate wired to d2 in `layout/opamp.tcl` fails LVS in
`signoff/opamp.toml`.

The drawn blocks are signed off alone by their own configurations, in the same CI run:

| Block | Configuration | Area | Row on the block alone |
|---|---|---|---|
| opamp | `signoff/opamp.toml` | 4,761 um2 (78.6 x 60.6 um) | least DC gain over 0.5 to 1.3 V, 78.6 dB worst (ff_hot), at least 66 dB |
| trim_dac | `signoff/trim_dac.toml` | 13,839 um2 (88.6 x 156.2 um) | full-scale current 1443 to 1449 nA, within 1350 to 1569 nA |

Both end in `SIGNOFF PASS`, with zero DRC errors in the kit's KLayout deck and Magic's full rules,
an LVS match and capacitance-only extraction. The code register, routed by the stock OpenROAD flow,
takes a 49.25 x 49.25 um die (162 cells, 1,093.5 um2 of them). The datasheet gives the column's
area with estimates for the blocks that are not drawn.

## Getting started

The project needs the `signoff` command, which is installed on the build machines and runs the
sign-off of every configuration in `signoff/`. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs
ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the OpenROAD flow scripts
(`FLOW_HOME`) and the SKY130 PDK (`PDK_ROOT`).

Set up, then test, from the project root:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` synthesises the register and decoder, runs their Icarus testbench on the RTL and on
the mapped netlist, and runs the Python unit tests. `bash .ci/run` does what CI does: it installs
the Python packages and `make`, builds the logic netlist and the two layouts from source, runs
`make test`, prints `signoff/pending` and runs `signoff run` on each configuration.

| Target | What it does |
|---|---|
| `make read` | draws the core and reads six rows at tt |
| `make signoff` | the column's sign-off alone |
| `make layout`, `make layout-plots` | the op-amp and DAC GDS in `build/layout/`, and their pictures in `doc/` |
| `make flow` | the stock OpenROAD flow on the register, in `build/flow/` |
| `make model-ramp`, `model-noise`, `model-trim` | the model's records, written up in `doc/model.rst` (18 minutes in all) |
| `make crossings` | each bench at the crossings of the specification's ranges, into `doc/crossings.rst` (not run in CI) |
| `make sizing`, `make plots` | the datasheet's operating-point table and plots (they need matplotlib) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the column `enna_column.spice` |
| `layout/` | the Magic Tcl scripts that draw the op-amp and the trim DAC |
| `rtl/` | `trim_logic.sv` (code register and decoder), its Icarus testbench and the netlist writer `spice_netlist.py` |
| `model/` | the real-number model `enna_column.sv` and its testbenches |
| `flow/` | the OpenROAD flow set-up of the register and `run_flow.py`, the `flow` bench |
| `benches/` | the ngspice decks and their shared includes: pixel, clocks, register loads, swing calibration, loop probe, the model's block decks and the figure arithmetic |
| `enna/` | the trim search, the trim, model and logic command benches, the model's records and the stimulus writer |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (column, op-amp, trim DAC), the locked limits and the pending list |
| `crossings/` | the crossing configuration, kept out of `signoff/` because CI runs every configuration there |
| `sizing/` | the operating-point deck and its configuration behind the datasheet's hand sizing, outside `signoff/` for the same reason |
| `doc/` | datasheet, model, design review, design notes, the DAC temperature attempts, crossing table and plots (with their generators) |

The Makefile writes everything it builds into `build/`, which is never committed, GDS included.
The logic netlist `build/trim_logic.spice` is generated from `rtl/trim_logic.sv` by Yosys and
`rtl/spice_netlist.py`, and the flow places and routes the same synthesised netlist.
`benches/code16.spice` is generated by `enna/stimulus.py`.

## Bench run times

Wall time of each run in the clean-clone CI run of commit a59803f, on 8 cores shared with other
work, with the benches running in parallel. The column's sign-off took 29 minutes 40 seconds
(its faults 2 minutes 32 seconds of that), the op-amp's and the DAC's 6 and 5 seconds, and the
whole of `.ci/run` 29 minutes 53 seconds, against 7 minutes before the code register. The
run of c656ef4 took 30 minutes 28 seconds in all. The trim
bench sets the time. Each of its 32 codes is shifted in through the register's transistors, and
ngspice must take short steps at every one of the 192 clock edges. Its runs take 8 to 14 minutes,
over the 10 minutes that the plan allows one bench run, so the bench carries `minutes = 25`.

| Bench | Kind | Run time per corner or sample |
|---|---|---|
| trim | command, one 18 us transient a sample with 32 serial loads | 481 to 846 s |
| inl | transient, 36 us, after a one-row swing calibration | 287 to 299 s |
| read | transient, 24 us, after a one-row swing calibration | 285 to 295 s |
| register_readback | transient, 16 bits through two chained registers | 158 to 182 s |
| settle | transient, 12 us, after a one-row swing calibration | 162 to 178 s |
| model | command, block decks, a full-scale transistor read and Icarus | 90 to 96 s |
| flow | command, the stock OpenROAD flow and OpenSTA at two corners | 62 s |
| noise | three `.noise` runs | 32 to 97 s |
| loop_reset, loop_amplify | `.ac` with loop-probe injection | 11 to 32 s |
| psrr | `.ac` | 7 to 14 s |
| opamp_gain | `.op` and `.ac` at five output levels | 5 to 8 s |
| logic, loop_probe_check | Icarus; `.ac` on an ideal loop | under 1 s |
