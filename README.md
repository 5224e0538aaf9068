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

Figures from `signoff run signoff/enna_column.toml` as run by `bash .ci/run` on a clean clone
of the circuits and benches committed here (corners tt, ss_cold and ff_hot, and 8 fixed-seed
mismatch samples at tt for the trim rows). Every figure is from the schematic. No block is drawn yet, so
the noise and settling rows, which the specification judges on the extracted core, are met on
the schematic only. Noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Read error, input-referred, typical | at most 2 mV | 0.81 mV | tt |
| Read error, input-referred | at most 4 mV | 0.92 mV | ff_hot |
| Input-referred noise (estimate) | at most 500 uV | 283 uV | ff_hot |
| Settling, 1.0 us after a 0.8 V step | at most 0.1% | 0.010% | ff_hot |
| Op-amp DC gain over 0.5 to 1.3 V | at least 66 dB | 77.0 dB | ff_hot |
| Phase margin, reset loop | at least 55 deg | 70.8 deg | ff_hot |
| Phase margin, amplify loop | at least 55 deg | 85.1 deg | ff_hot |
| Offset after trim | at most 1 mV | 0.66 mV | tt sample 5 |
| Offset before trim (reported) | at most 16 mV | 1.57 mV | tt sample 2 |
| DAC span down from the reset state | at least 16 mV | 16.46 mV | tt sample 2 |
| DAC span up from the reset state | at least 16 mV | 17.05 mV | tt sample 2 |
| Largest DAC step | at most 1.2 mV | 1.152 mV | tt sample 5 |
| Smallest DAC step | at least 0 mV | 1.066 mV | tt sample 1 |
| Integral nonlinearity | at most 0.2% | 0.019% | ss_cold |
| Supply current | at most 250 uA | 98.4 uA | tt |
| Noise, stretch | at most 300 uV | 283 uV | ff_hot |
| PSRR at 100 kHz, stretch | at least 40 dB | 33.8 dB (missed) | ff_hot |
| Hold-switch pedestal, input-referred (own row) | at most 0.5 mV | 0.22 mV | ff_hot |
| Loop probe against a known margin (own row) | at most 0.5 deg | 0.0001 deg | ideal loop |

The model, logic and flow rows, the layouts and the planted faults are not built yet. They are
listed in `signoff/pending`, which CI prints, with the reason for each. With everything else
met, `signoff run` ends in `SIGNOFF OPEN`.

## Running it

The project needs the `signoff` command, which is installed on the build machines and runs the
sign-off of every configuration in `signoff/`. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, from the project root:

```
make read     # synthesises the trim logic, reads six rows at tt and prints each hold-node level
make test     # the logic's Icarus test, the Python unit tests and the deck-measure tests
```

`bash .ci/run` does what CI does: it installs the Python packages and `make`, builds the logic
netlist from RTL, runs `make test`, prints `signoff/pending` and runs `signoff run` on each
configuration. `make signoff` runs only the last step and `make plots` redraws the two plots in
`doc/` (it needs matplotlib).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the column `enna_column.spice` |
| `rtl/` | `trim_logic.sv`, its Icarus testbench and the netlist writer `spice_netlist.py` |
| `benches/` | the ngspice decks and their shared includes: pixel, clocks, loop probe and the figure arithmetic |
| `enna/` | the trim search and the trim command bench |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots (generated by `doc/plots.py`) |

The Makefile writes everything it builds into `build/`, which is never committed. The logic
netlist `build/trim_logic.spice` is generated from `rtl/trim_logic.sv` by Yosys and
`rtl/spice_netlist.py`.

## Bench run times

Wall time of each run in the same CI run on 8 cores, with the benches running in parallel. The
sign-off step took 5 minutes 40 seconds and the whole of `.ci/run` 5 minutes 49 seconds.
The latest clean-clone run of `.ci/run` (same benches, with the figure arithmetic in includes and
the trim bench's buffers taken from the signoff netlist) took 3 minutes 9 seconds in all and gave
the same figures.

| Bench | Kind | Run time per corner or sample |
|---|---|---|
| read | transient, 24 us | 145 to 180 s |
| inl | transient, 36 us | 157 to 194 s |
| settle | transient, 12 us | 64 to 79 s |
| trim | command, one 18 us transient a sample | 54 to 81 s |
| noise | three `.noise` runs | 13 to 21 s |
| loop_reset, loop_amplify | `.ac` with loop-probe injection | 6 to 15 s |
| opamp_gain | `.op` and `.ac` at five output levels | 6 to 8 s |
| psrr | `.ac` | 4 to 11 s |
| loop_probe_check | `.ac` on an ideal loop | 1 s |
