# kettlemixer

kettlemixer is a 900 MHz double-balanced Gilbert down-conversion mixer on SKY130 for the receive path of a wearable patch radio. The RF at 900 MHz is mixed with an 855 MHz LO to a 45 MHz IF. The RF pair is linearised by a series resistor and coil in each source (RL degeneration), and a MIM capacitor from gate to source sets its effective fT near 1.2 GHz, so the gain and linearity are set by the match rather than by the bare device. At start-up the RF port is muted while the LO runs, and a SystemVerilog SAR clocked at 20 MHz trims the differential IF offset with a 6-bit current DAC at the loads.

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

Every figure below comes from the transistor schematic (SPICE netlists in `spice/`, with estimated wire loads), simulated by the `signoff run signoff/mixer.toml` inside `.ci/run` on a clean clone of main on 2026-12-25. No layout has been drawn yet, so no figure comes from an extracted layout, and the model rows are not built. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| figure | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 8.99 dB | ff_hot | schematic | met |
| input P1dB | at least -21 dBm | -11.2 dBm | ss_cold | schematic | met |
| S11 at 900 MHz | at most -10 dB | -14.9 dB | ss_cold | schematic | met |
| power | at most 8 mW | 4.91 mW | tt | schematic | met |
| comparator offset sigma, 30 draws | at most 2 mV | 0.96 mV | tt | schematic | met |
| gain after start-up calibration, 2 draws | at least 8 dB | 8.91 dB | ff_hot | schematic with the RTL | met |
| offset after start-up calibration, 2 draws | within 8 mV | 0.97 mV | ss_cold | schematic with the RTL | met (project row) |
| search length, 2 draws | at most 16 cycles | 10 | all | schematic with the RTL | met (project row) |
| mute depth of the IF tone, 2 draws | at least 30 dB | 38.5 dB | ss_cold | schematic with the RTL | met (project row) |
| SSB noise figure (an estimate from .noise, stretch) | at most 12 dB | 9.9 dB | ss_cold | schematic | met |
| IIP3 (model) | at least -10 dBm | | | model | not built |
| IIP3 at tt (model, stretch) | at least -6 dBm | | | model | not built |
| model gain error | within 1 dB | | | model | not built |
| residual offset over 200 draws | at most 8 mV | | | model with the RTL | not built |
| search over 200 draws | at most 16 cycles | | | model with the RTL | not built |
| logic bench, reset test, slack, routing | | | | RTL and flow | not built |

Every unmet or unbuilt item stands in `signoff/pending` with its reason, and CI prints that list. The datasheet is in `doc/datasheet.rst`.

## Commands

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, Icarus Verilog 13, GNU make and Python 3. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine:

- `make run` builds the RTL for d_cosim and runs the whole mixer with the SAR logic at tt (the `startup` bench), printing its figures.
- `make check` runs the tests (pytest).

The test command that CI calls is `make ci`. It builds everything from source, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. It fails on `SIGNOFF FAIL`. `.ci/run` installs the Python packages of `requirements.txt` into `.venv` in the clone and then calls it.

## CI time

`.ci/run` on a clean clone of main with an empty HOME took 3 min 43 s of wall time (19.6 CPU minutes) on this machine's 8 cores, in the run that made the table above; `make ci` inside it took 211 s. CPU time of one run of each bench at tt, measured with `signoff sim ... --corner tt -j 1` on the same day, against the plan's column:

| bench | CPU per run | plan |
|---|---|---|
| conversion | 50 s | 90 s |
| s11 | 2 s | 10 s |
| power | 12 s | 20 s |
| noise | 7 s | 10 s |
| comparator | 5 s | 15 s |
| startup | 112 s | 420 s |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits; `trim_dac.spice` is typed out by `trim_dac.py` |
| `rtl/` | `trim_sar.sv` and its Icarus build for d_cosim |
| `benches/` | ngspice decks run by `signoff` |
| `kettlemixer/` | Python: gm/ID tables, measurement code, bench post-processing, datasheet plots |
| `sizing/` | gm/ID tables made by `kettlemixer/gmid.py` |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes |
