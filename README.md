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
 code[4:0], amp ── trim_logic ── u[31:0] ── trim_dac ── d1, d2 (op-amp first-stage load)
```

Two choices set this design apart. The trim DAC sits in the op-amp's first-stage load but is
steered to its code only after reset, so auto-zeroing does not cancel the trim, and its shift
reaches the output through the noise gain of about 5. The op-amp's input pair is the native
`nfet_03v3_nvt`, which keeps 0.4 V across the tail with the common mode at 0.5 V, so the
output can swing from 0.5 to 1.3 V on 1.7 V at ss and -20 C.

## Results

Figures from `signoff run signoff/enna_column.toml` as run by `bash .ci/run` on clean clones of
commits 5d3fb29 and 02a1080, which gave the same figures (corners tt, ss_cold and ff_hot, and 8 fixed-seed mismatch
samples at tt for the trim rows). The op-amp and the trim DAC are drawn, and every bench of the
column runs their netlists as Magic extracted them from `build/layout/` (each run's `cells.spice`
in `build/signoff/enna_column/spec/` begins with `* opamp, extracted by Magic` and
`* trim_dac, extracted by Magic`). The column load, CDS stage and sample-and-hold stay schematic,
so signoff labels most rows "met on the schematic". Noise is an estimate from `.noise`, because
ngspice has no periodic noise analysis.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Read error, input-referred, typical | at most 2 mV | 0.68 mV | tt |
| Read error, input-referred | at most 4 mV | 0.78 mV | ff_hot |
| Input-referred noise (estimate), extracted core | at most 500 uV | 283 uV | ff_hot |
| Settling, 1.0 us after a 0.8 V step, extracted core | at most 0.1% | 0.011% | ss_cold |
| Op-amp DC gain over 0.5 to 1.3 V | at least 66 dB | 77.0 dB | ff_hot |
| Phase margin, reset loop | at least 55 deg | 70.7 deg | ff_hot |
| Phase margin, amplify loop | at least 55 deg | 85.3 deg | ff_hot |
| Offset after trim | at most 1 mV | 0.51 mV | tt sample 2 |
| Offset before trim (reported) | at most 16 mV | 0.96 mV | tt sample 1 |
| DAC span down from the reset state | at least 16 mV | 16.88 mV | tt sample 6 |
| DAC span up from the reset state | at least 16 mV | 17.54 mV | tt sample 3 |
| Largest DAC step | at most 1.2 mV | 1.167 mV | tt sample 8 |
| Smallest DAC step | at least 0 mV | 1.091 mV | tt sample 3 |
| Integral nonlinearity | at most 0.2% | 0.021% | ss_cold |
| Supply current | at most 250 uA | 98.5 uA | tt |
| Noise, stretch | at most 300 uV | 283 uV | ff_hot |
| PSRR at 100 kHz, stretch | at least 40 dB | 31.5 dB (missed) | ff_hot |

Own rows, which hold cases found in review:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Largest column swing of the read | at least 200 mV | 202.0 mV | ss_cold |
| Largest column swing of the linearity ramp | at least 200 mV | 201.2 mV | ss_cold |
| Smaller settling step | at least 0.8 V | 0.804 V | ss_cold |
| Lowest column level | at least 0.45 V | 1.00 V | ss_cold |
| Hold-switch pedestal, input-referred | at most 0.5 mV | 0.23 mV | ff_hot |
| Loop probe against a known margin | at most 0.5 deg | 0.0001 deg | ideal loop |
| Largest DAC step, no mismatch, 85 C, 1.7 V | at most 1.2 mV | 1.256 mV (missed) | ss and ff |
| DAC span down, no mismatch, -20 C | at least 16 mV | 15.87 mV (missed) | ff, 1.9 V |
| DAC span up, no mismatch, -20 C | at least 16 mV | 16.20 mV | ff, 1.9 V |

The two missed DAC rows are pending. The step follows absolute temperature, because the unit
current is a fixed share of the reference while the input pair's gm falls as 1/T (design review
DR12, and the attempts in `doc/design_notes.rst`). The specification's DAC rows, at typical, are
met.

The drawn blocks are signed off alone by their own configurations, in the same CI run:

| Block | Configuration | Area | Row on the block alone |
|---|---|---|---|
| opamp | `signoff/opamp.toml` | 4,761 um2 (78.6 x 60.6 um) | least DC gain over 0.5 to 1.3 V, 78.6 dB worst (ff_hot), at least 66 dB |
| trim_dac | `signoff/trim_dac.toml` | 13,839 um2 (88.6 x 156.2 um) | full-scale current 1443 to 1449 nA, within 1350 to 1569 nA |

Both end in SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and Magic's full rules,
an LVS match and capacitance-only extraction. `doc/opamp_layout.png` and
`doc/trim_dac_layout.png` show them. `doc/crossings.rst` has every bench of the column at the
seven crossings of the specification's ranges, on the extracted core; only the DAC rows above
miss there.

The model, logic and flow rows are not built yet, nor the two planted faults that go with them.
They are listed in `signoff/pending`, which CI prints, with the reason for each. The planted
faults that exist are caught: one sampling unit left out of the CDS stage fails `read_typical`,
and a mirror gate wired to d2 in `layout/opamp.tcl` fails LVS. With everything else met,
`signoff run` on the column ends in `SIGNOFF OPEN`.

## Running it

The project needs the `signoff` command, which is installed on the build machines and runs the
sign-off of every configuration in `signoff/`. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, from the project root:

```
make read     # synthesises the trim logic, draws the op-amp and DAC, reads six rows at tt
make test     # the logic's Icarus test, the Python unit tests and the deck-measure tests
```

`bash .ci/run` does what CI does: it installs the Python packages and `make`, builds the logic
netlist from RTL and the two layouts from their Magic scripts, runs `make test`, prints
`signoff/pending` and runs `signoff run` on each configuration. `make signoff` runs only the
column's sign-off. `make layout` writes `build/layout/opamp.gds` and `build/layout/trim_dac.gds`,
and `make layout-plots` redraws their pictures in `doc/` with KLayout's Python module.
`make crossings` runs the crossing configuration, which CI does not run (10 to 17 minutes on 3
cores), and rewrites `doc/crossings.rst` from it. `make sizing` runs the operating points and
benches behind the datasheet's hand sizing (about 12 minutes on 2 cores) and rewrites
`doc/sizing_table.rst`. `make plots` redraws the five plots of the datasheet (about 10 minutes
on 2 cores, and it needs matplotlib).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the column `enna_column.spice` |
| `layout/` | the Magic Tcl scripts that draw the op-amp and the trim DAC |
| `rtl/` | `trim_logic.sv`, its Icarus testbench and the netlist writer `spice_netlist.py` |
| `benches/` | the ngspice decks and their shared includes: pixel, clocks, swing calibration, loop probe and the figure arithmetic |
| `enna/` | the trim search and the trim command bench |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations (column, op-amp, trim DAC), the locked limits and the pending list |
| `crossings/` | the crossing configuration, kept out of `signoff/` because CI runs every configuration there |
| `sizing/` | the operating-point deck and its configuration behind the datasheet's hand sizing, outside `signoff/` for the same reason |
| `doc/` | datasheet, design review, design notes, crossing table and plots (with their generators) |

The Makefile writes everything it builds into `build/`, which is never committed, GDS included.
The logic netlist `build/trim_logic.spice` is generated from `rtl/trim_logic.sv` by Yosys and
`rtl/spice_netlist.py`.

## Bench run times

Wall time of each run in the clean-clone CI run of commit 5d3fb29, on 8 cores, with the
benches running in parallel. The column's sign-off took 6 minutes 41 seconds, the op-amp's and
the DAC's 9 and 10 seconds, and the whole of `.ci/run` 7 minutes 15 seconds. The run of commit 02a1080, on a less busy
machine, took 4 minutes 41 seconds in all.

| Bench | Kind | Run time per corner or sample |
|---|---|---|
| read | transient, 24 us, after a one-row swing calibration | 154 to 177 s |
| inl | transient, 36 us, after a one-row swing calibration | 130 to 138 s |
| settle | transient, 12 us, after a one-row swing calibration | 82 to 84 s |
| trim | command, one 18 us transient a sample | 62 to 88 s |
| noise | three `.noise` runs | 16 to 24 s |
| loop_reset, loop_amplify | `.ac` with loop-probe injection | 10 to 25 s |
| opamp_gain | `.op` and `.ac` at five output levels | 5 to 11 s |
| psrr | `.ac` | 9 to 10 s |
| loop_probe_check | `.ac` on an ideal loop | 1 s |
