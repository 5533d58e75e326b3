# kettlemixer

kettlemixer is a 900 MHz double-balanced Gilbert down-conversion mixer on SKY130 for the receive path of a wearable patch radio. The RF at 900 MHz is mixed with an 855 MHz LO to a 45 MHz IF. The RF pair is linearised by a series resistor and coil in each source (RL degeneration), and a MIM capacitor from gate to source sets its effective fT near 1.9 GHz, so the gain and linearity are set by the match rather than by the bare device. At start-up the RF port is muted while the LO runs, and a SystemVerilog SAR clocked at 20 MHz trims the differential IF offset with a 6-bit current DAC at the loads.

```
 RF port, 100 ohm diff     LO, 0.6 V pk diff, 50 ohm a side       IF to 2 kohm || 1 pF diff
    |                             |                                    ^
 rf_mute -- input_match --gate--> transconductor --drain--> switching_quad --if--> loads (res_high_po)
 (shunts,    (L, C, Q 10)          | C_ex, R_deg             (MIM coupled)            |       ^
  gate TG)                    src_p/src_n                                            |   trim_dac <-- trim[5:0]
                           degeneration_coils (Q 10)                                 v
                                  |                                       comparator (RC input) --> comp
                                tail <-- tail_bias <-- iref 100 uA              ^                    |
                                                                            comp_clk                 v
                                                                 trim_sar (SystemVerilog, 20 MHz)
```

## Results

The core (transconductor, quad, loads, tail bias and trim DAC) is drawn by `layout/mixer_core.py`, is DRC-clean in Magic and KLayout and matches its schematic in netgen. Every transistor figure below is simulated with the extracted core (capacitance only) and the off-core blocks (match, coils, mute, comparator) as schematic. The model figures come from the Verilog-A model fitted on the extracted core at the same corner. All come from the release run, `signoff run --release` on both configurations at commit 5fc39b6 on 2026-12-25, unless a row names another run. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| figure | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 11.97 dB | ff_hot | extracted core | met |
| conversion gain, core's own configuration | at least 8 dB | 11.97 dB | ff_hot | extracted core | met |
| input P1dB | at least -21 dBm | -14.7 dBm | ss_cold | extracted core | met |
| IIP3 | at least -10 dBm | -4.86 dBm | ss_cold | model | met |
| IIP3 at tt (stretch) | at least -6 dBm | -4.79 dBm | tt | model | met |
| S11 at 900 MHz | at most -10 dB | -12.9 dB | ss_cold | extracted core | met |
| power | at most 8 mW | 4.91 mW | tt | extracted core | met |
| model gain error | within 1 dB | -0.08 dB | ff_hot | model against a fresh transistor run | met |
| residual offset over 200 draws, 2 samples a corner | at most 8 mV | 5.30 mV | ff_hot | model with the RTL | met |
| search over the same draws | at most 16 cycles | 10 | all | model with the RTL | met |
| offset before calibration, balance estimate (stretch) | | 20.9 mV | ss_cold | model draws from transistor spreads | recorded |
| comparator offset sigma, 30 draws | at most 2 mV | 1.08 mV | ff_hot | extracted core in the bench | met |
| gain after start-up calibration, 2 draws | at least 8 dB | 11.95 dB | ff_hot | extracted core with the RTL | met |
| offset after start-up calibration, 2 draws | within 8 mV | 1.32 mV | ff_hot | extracted core with the RTL | met (project row) |
| search length, 2 draws | at most 16 cycles | 10 | all | extracted core with the RTL | met (project row) |
| mute depth of the IF tone, 2 draws | at least 30 dB | 43.8 dB | ss_cold | extracted core with the RTL | met (project row) |
| DAC step, 30 draws | at most 1.5 mV | 1.44 mV | tt | extracted core | met (project row) |
| DAC major-carry error, 30 draws | at most 0.5 step | 0.31 step | ss_cold | extracted core | met (project row) |
| DAC range over the balance offset, 30 draws | at least 5 mV | 24.8 mV | ss_cold | extracted core | met (project row) |
| conversion gain, P1dB and S11, ss at 85 C and 1.62 V | at least 8 dB, -21 dBm, at most -10 dB | 10.70 dB, -15.4 dBm, -12.3 dB | crossing | extracted core | met (project rows) |
| conversion gain, ff at 85 C and 1.62 V | at least 8 dB | 11.79 dB | crossing | extracted core | met (project row) |
| SSB noise figure (an upper-bound estimate from .noise, stretch) | at most 12 dB | 13.5 dB | ss_cold | extracted core | missed (stretch, gates nothing) |
| IIP3 of a 900 and 905 MHz two-tone (`make two_tone` at commit 109ef18, outside CI) | | -4.95 dBm | ss_cold | extracted core | recorded |
| SAR testbench | no failure | 0 | | RTL | met |
| outputs unknown after reset in Icarus | none | 0 | | RTL | met |
| setup slack of the routed SAR, 5% derate | at least 0 ns | 2.39 ns | slow | stock OpenROAD flow | met |
| hold slack of the routed SAR, 5% derate | at least 0 ns | 0.21 ns | fast | stock OpenROAD flow | met |
| violations after detailed routing | none | 0 | | stock OpenROAD flow | met |

The release run of `signoff/mixer_core.toml` ended in SIGNOFF PASS and that of `signoff/mixer.toml` in SIGNOFF PASS as well. `signoff/pending` is empty. An earlier release run at commit aeacc3b passed too. Between the two, the SAR's d_cosim runs were freed of dropped output edges (`doc/notes/startup_repeatability.rst`), the start-up release moved from 615 ns to 515 ns and the comparator search stopped after 10 halvings in place of 12, so the start-up, calibration and comparator figures moved; every other figure is the same in both runs. The noise estimate is a stretch row: it gates nothing, and it is printed as missed in every run.

Four planted faults are caught in every run: a match coil given in pF (`match_coil_unit`, caught by `s11`), a comparator with one input unit missing (`comparator_unit_missing`, caught by the model's `residual_offset`), one load bar of each side left floating in the layout (`load_bar_via`, caught by LVS) and the SAR's decision sense inverted (`decision_sense`, caught by the `rtl` bench).

The datasheet is in `doc/datasheet.rst`, the crossings of the ranges in `doc/crossings.rst`, the model's equations and fit in `doc/notes/model.rst` and the design review table in `doc/design_review.rst`.

## Commands

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, OpenVAF (which compiles the Verilog-A model), Icarus Verilog 13, Magic, netgen and KLayout (which `signoff` runs on the drawn core), GNU make and Python 3 with the packages of `requirements.txt` (gdstk draws the layout, matplotlib the datasheet's plots). The `flow` bench needs OpenROAD-flow-scripts at `$FLOW_HOME`, with its Yosys and OpenROAD, and the kit at `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine:

- `make run` builds the RTL for d_cosim and the core's layout, and runs the whole mixer with the SAR logic and the extracted core at tt on two mismatch draws (the `startup` bench), printing the offsets before and after the trim.
- `make flow` runs the SAR through the stock OpenROAD flow in `build/flow` and prints the worst slack and the routing violations, as the `flow` bench does.
- `make check` runs the tests (pytest) and the SAR's testbench and reset test in Icarus (`make rtl-test`).
- `make model` compiles `model/mixer.va` into `build/model/mixer.osdi` with OpenVAF.
- `.venv/bin/python -m kettlemixer.plots build/signoff/mixer` writes the datasheet's plots from the records of a sign-off run of `signoff/mixer.toml`.
- `make layout` draws the core into `build/layout/mixer_core.gds`.
- `make two_tone` runs the 900 and 905 MHz two-tone on the extracted core at each corner (about 20 minutes a corner), and `make crossings` runs each block's shortest bench at four crossings of the ranges. Neither is part of CI.

The test command that CI calls is `make ci`. It builds everything from source (the RTL, the DAC netlist, the Verilog-A model and the core's layout), runs the tests, runs `signoff run` on every configuration in `signoff/` side by side and prints `signoff/pending`. It fails on `SIGNOFF FAIL`. `.ci/run` installs the Python packages of `requirements.txt` into `.venv` in the clone and then calls it.

## CI time

`.ci/run` on a clean clone of main at commit 3c15975, run on 2026-12-25 with an empty HOME and an otherwise empty environment (`env -i` with PATH, PDK_ROOT and FLOW_HOME only), took 31 min 18 s of wall time on this machine's 8 cores and failed: both ff_hot samples of the `startup` bench stopped at 905 ns with "Timestep too small", and an earlier version of the calibration bench ran from another work tree at the same time and took one core. Reruns of that bench gave 1.32 mV or 3.84 mV after calibration for the same draw, depending on the run folder and the environment.

The cause was ngspice's d_cosim: it compares each output change of the SAR with a record that it never initialises, and dropped an output's first rise whenever stale memory held a high. Which memory that is depends on the process's earlier allocations, and so on the paths and the environment. The SAR now runs in d_cosim under a simulation-only top whose output prelude sets that record, and the decks gate the prelude off the pins; after the fix the same deck gave the same record to the last digit in the CI clone's folder, in three other folders under `env -i` and in the main work tree (`doc/notes/startup_repeatability.rst`). At the same commit, 5fc39b6, the start-up release moved from 615 ns to 515 ns, once the bias has settled, and the comparator search stops after 10 halvings in place of 12, which shortens the two benches that the plan names first. The release run at 5fc39b6 took 1,434 s for `signoff/mixer.toml` (spec 1,077 s, faults 354 s) beside 372 s for `signoff/mixer_core.toml`, the two side by side.

`.ci/run` on a clean clone of main at commit ac410ab, run on 2026-12-25 with an empty HOME under `env -i` with PATH, PDK_ROOT and FLOW_HOME only, and nothing else running on the machine, passed in 23 min 22 s of wall time on 8 cores (`make ci` 1,387 s): under the 30-minute ceiling, and over the plan's 20-minute aim. The spec runs of `signoff/mixer.toml` alone add up to 7,845 s (from the times of each run's files in the clone), which at 8 at a time is most of the 1,056 s that the spec check took. `signoff/mixer.toml` gave SIGNOFF PASS (spec 1,056 s, faults 305 s) and `signoff/mixer_core.toml` SIGNOFF PASS, with the lock not applicable because the clone has no `../shared/lock`. All 346 figures that the clone's run wrote in `spec/values.csv` are the same to the last printed digit as those of the release run at 5fc39b6 in the main work tree, under the machine's own environment.

The last CI run is that of commit dbd8b68 (a review of the change: the d_cosim test runner shared with the ngspice test helper, a test that the decks running the SAR agree on its gate and release, the comparator's halvings named once). `CI=true HOME=$(mktemp -d) bash .ci/run` on a clean clone under the machine's environment passed in 23 min 31 s (`make ci` 1,398 s; `signoff/mixer.toml` spec 991 s and faults 383 s, SIGNOFF PASS on both configurations), and again all 346 figures are the same as the release run's.

CPU time of one run of each bench at tt with the extracted core, measured with `signoff sim ... --corner tt --samples 0 -j 1` on 2026-12-25 at commit 109ef18, against the plan's column:

| bench | CPU per run | plan |
|---|---|---|
| conversion | 174 s | 90 s |
| s11 | 3 s | 10 s |
| power | 37 s | 20 s |
| noise | 21 s | 10 s |
| trim | 7 s | 10 s |
| comparator | 18 s | 15 s |
| startup | 280 s | 420 s |
| flow | 82 s | 300 s |
| rtl | 1 s | 20 s |
| model | 238 s | 240 s |
| calibration, one sample | 240 s to 290 s | 300 s |

The flow, rtl and model rows were measured the same way on later commits (the flow with 81 s of wall time on one thread), and the startup and comparator rows at 5fc39b6, after their shortening (301 s and 20 s before). The calibration row is the CPU of one sample in the release run (instances, loop deck and 200 draws), before its instances and draws were spread over four workers.

The extracted core has one device a finger (the tail alone has 108), so its transients take about three times as long as the schematic's. The transient decks use the KLU solver, which brought the start-up run at tt from 352 s to 301 s, before its release moved to 515 ns.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits; `trim_dac.spice` is typed out by `trim_dac.py` |
| `rtl/` | `trim_sar.sv`; `trim_sar_cosim.sv`, the simulation-only top that d_cosim runs (see `doc/notes/startup_repeatability.rst`); their Icarus build; the testbench and reset test in `rtl/tb/` |
| `model/` | `mixer.va`, the Verilog-A model compiled by OpenVAF |
| `flow/` | the SAR's settings and constraints for the stock OpenROAD flow, and `flow.py`, which runs it and reads its reports |
| `layout/` | `mixer_core.py`, the gdstk script that draws the core into `build/layout/` |
| `benches/` | ngspice decks run by `signoff` (the model bench's own decks in `benches/model/`), and the configuration fragments of `make two_tone` and `make crossings` |
| `kettlemixer/` | Python: gm/ID tables, measurement code, bench post-processing, the model and calibration benches, datasheet plots |
| `sizing/` | gm/ID tables made by `kettlemixer/gmid.py` |
| `signoff/` | the two sign-off configurations (`mixer.toml` for the whole mixer, `mixer_core.toml` for the drawn core), the locked limits and `pending` |
| `tests/` | pytest tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes |
