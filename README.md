# kettlemixer

kettlemixer is a 900 MHz double-balanced Gilbert down-conversion mixer on SKY130 for the receive path of a wearable patch radio. It mixes the RF at 900 MHz with an 855 MHz LO to a 45 MHz IF. The RF pair is linearised by a series resistor and coil in each source (RL degeneration), and a MIM capacitor from gate to source sets its effective fT near 1.9 GHz, so the gain and linearity are set by the match rather than by the bare device. At start-up the RF port is muted while the LO runs, and a SystemVerilog SAR clocked at 20 MHz trims the differential IF offset with a 6-bit current DAC at the loads. The core, the comparator and the RF mute are drawn, and every transistor figure is simulated on their extracted layouts.

A second top, `mixer_iq`, rejects the image at 810 MHz in the user's baseband. It keeps the RF port, match, coils, mute, transconductor and tail bias of `mixer` and splits the drain current between two quads driven by I and Q LOs, each with its own loads, trim DAC and comparator, and `rtl/trim_sar_iq.sv` trims both paths at start-up. Its core is not drawn yet: the schematic carries `mixer_core`'s extracted capacitances on the nets they share, and the comparators and the mute are simulated from their layouts.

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

Every figure below comes from the CI run at commit 5102205 (`make ci` on a clean clone, 2026-12-26, which runs `signoff run` on the five configurations in `signoff/`), unless its row names another run. "Extracted" means that the core, the comparator and the mute are simulated from their extracted layouts (capacitance only), with the match and coils as lumped models. The worst of the corners is given: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C) and, where a row holds there, the crossing ff_cold_rhigh (ff, 1.98 V, -20 C, high R and C). All five configurations ended in SIGNOFF PASS, and `signoff/pending` is empty.

| figure | limit | worst | corner | source | status |
|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 11.86 dB | ff_hot | extracted | met |
| conversion gain, the core's own configuration | at least 8 dB | 11.96 dB | ff_hot | extracted core, schematic mute and comparator | met |
| input P1dB | at least -21 dBm | -14.69 dBm | ss_cold | extracted | met |
| IIP3 | at least -10 dBm | -4.77 dBm | ss_cold | model | met |
| IIP3 at tt (stretch) | at least -6 dBm | -4.72 dBm | tt | model | met |
| S11 at 900 MHz | at most -10 dB | -12.14 dB | ss_cold | extracted | met |
| S11 at 900 MHz, the mute's own configuration | at most -10 dB | -12.14 dB | ss_cold | extracted mute and core | met |
| power | at most 8 mW | 4.89 mW | tt | extracted | met |
| SSB noise figure, the specification's estimate (stretch) | at most 12 dB | 9.28 dB | ss_cold | extracted | met |
| model gain error | within 1 dB | -0.08 dB | ff_hot | model against a fresh transistor run | met |
| residual offset over 200 draws, 2 samples a corner | at most 8 mV | 3.22 mV | ff_hot | model with the RTL | met |
| search over the same draws | at most 16 cycles | 10 | all | model with the RTL | met |
| offset before calibration, balance estimate (stretch) |  | 21.8 mV | ss_cold | model draws from transistor spreads | recorded |
| comparator offset sigma, 30 draws | at most 2 mV | 0.68 mV | ff_hot | extracted | met |
| comparator offset sigma, the comparator's own configuration | at most 2 mV | 0.72 mV | ff_hot | extracted comparator, schematic core | met |
| comparator offset, mean plus and minus 3 sigma | within 3.6 mV | +2.25 mV | ff_hot | extracted comparator, schematic core | met (project row) |
| gain after start-up calibration, 2 draws | at least 8 dB | 11.77 dB | ff_hot | extracted with the RTL | met |
| offset after start-up calibration, 2 draws | within 8 mV | 1.76 mV | ff_hot | extracted with the RTL | met (project row) |
| search length, 2 draws | at most 16 cycles | 10 | all | extracted with the RTL | met (project row) |
| mute depth of the IF tone, 2 draws | at least 30 dB | 40.1 dB | ss_cold | extracted with the RTL | met (project row) |
| DAC step, 30 draws | at most 1.5 mV | 1.26 mV | ff_hot | extracted | met (project row) |
| DAC step at ff, -20 C, 1.98 V, high R and C, 30 draws | at most 1.5 mV | 1.44 mV | ff_cold_rhigh | extracted | met (project row) |
| DAC major-carry error, 30 draws | at most 0.5 step | 0.29 step | ss_cold | extracted | met (project rows, also at the crossing) |
| DAC range over the balance offset, 30 draws | at least 5 mV | 18.4 mV | ss_cold | extracted | met (project rows, also at the crossing) |
| conversion gain, P1dB and S11, ss at 85 C and 1.62 V | at least 8 dB, -21 dBm, at most -10 dB | 10.41 dB, -15.30 dBm, -11.51 dB | crossing | extracted | met (project rows) |
| conversion gain, ff at 85 C and 1.62 V | at least 8 dB | 11.66 dB | crossing | extracted | met (project row) |
| IIP3 of a 900 and 905 MHz two-tone (`make two_tone` at ce826c2, outside CI) |  | -4.83 dBm | ss_cold | extracted | recorded |
| SAR testbench | no failure | 0 |  | RTL | met |
| outputs unknown after reset in Icarus | none | 0 |  | RTL | met |
| setup slack of the routed SAR, 5% derate | at least 0 ns | 2.39 ns | slow | stock OpenROAD flow | met |
| hold slack of the routed SAR, 5% derate | at least 0 ns | 0.21 ns | fast | stock OpenROAD flow | met |
| violations after detailed routing | none | 0 |  | stock OpenROAD flow | met |

The quadrature variant, `signoff/mixer_iq.toml` in the CI run at commit 5102205, on its schematic core with `mixer_core`'s extracted wire loads and the extracted comparators and mute. Its rows are the project's own, from the variant's budget, since the specification names none.

| figure | row | worst | corner | source | status |
|---|---|---|---|---|---|
| conversion gain of each path | at least 8 dB | 10.93 dB | ff_hot | schematic core | met |
| conversion gain, ss at 85 C and 1.62 V | at least 8 dB | 8.69 dB | crossing | schematic core | met |
| input P1dB from each path | at least -21 dBm | -14.49 dBm | ss_cold | schematic core | met |
| S11 at 900 MHz | at most -10 dB | -12.24 dB | ss_cold | schematic core | met |
| power | at most 8 mW | 4.94 mW | tt | schematic core | met |
| image rejection, bench quadrature exact, 2 draws | at least 30 dB | 44.4 dB | ff_hot | schematic core | met |
| gain imbalance, 2 draws | within 0.25 dB | -0.100 dB | ff_hot | schematic core | met |
| phase error, 2 draws | within 2 degrees | +0.13 degree | ff_hot | schematic core | met |
| DAC step of each path, 30 draws | at most 1.5 mV | 1.11 mV | tt | schematic core | met |
| DAC major-carry error, 30 draws | at most 0.5 step | 0.25 step | ss_cold | schematic core | met |
| DAC range over the balance offset, 30 draws | at least 5 mV | 21.2 mV | ss_cold | schematic core | met |
| offset of each path after start-up, 2 draws | within 8 mV | 1.49 mV | tt (1.53 mV at ff_hot by `make iq_startup`) | schematic core with the RTL | met |
| search, both paths in parallel | at most 16 cycles | 10 | tt (and by `make iq_startup`) | schematic core with the RTL | met |
| mute depth of each path, 2 draws | at least 30 dB | 42.9 dB | tt (41.2 dB at ss_cold by `make iq_startup`) | schematic core with the RTL | met |
| testbench of both SARs, reset test | no failure, no unknown | 0, 0 |  | RTL | met |
| setup and hold slack of the routed logic, 5% derate | at least 0 ns | 2.15 ns, 0.20 ns |  | stock OpenROAD flow | met |
| violations after detailed routing | none | 0 |  | stock OpenROAD flow | met |

Seven planted faults are caught in every run: a match coil given in pF (`match_coil_unit`, by `s11`), one comparator input unit left undrawn in its layout (`comparator_unit_missing`, by the model's `residual_offset` at tt), the SAR's decision sense inverted (`decision_sense`, by the `rtl` bench), one layout slip in each drawn cell, caught by its LVS (`load_bar_via`, `comparator_filter_via`, `mute_port_via`), and the Q quad's LO pins swapped in `mixer_iq` (`q_lo_swapped`, by the image row with no mismatch).

The datasheet is `doc/datasheet.rst`. The crossings of the ranges are in `doc/crossings.rst`, the design review table in `doc/design_review.rst`, and the design notes, the CI runs among them, in `doc/notes/`.

## Blocks

| block | netlist | layout | benches | plot |
|---|---|---|---|---|
| RF mute | `spice/rf_mute.spice` | `layout/rf_mute.py` | `s11` (`signoff/rf_mute.toml`), `startup` | `doc/rf_mute.png` |
| input match | `spice/input_match.spice` | lumped, off the drawn cells | `s11` | `doc/s11.png` |
| degeneration coils | `spice/degeneration_coils.spice` | lumped, off the drawn cells | `conversion` | |
| transconductor | `spice/transconductor.spice` | `layout/mixer_core.py`, `transconductor()` | `conversion`, `noise`, `model` | `doc/conversion.png` |
| switching quad | `spice/switching_quad.spice` | `layout/mixer_core.py`, `switching_quad()` | `conversion`, `noise` | |
| loads | `spice/loads.spice` | `layout/mixer_core.py`, `loads()` | `conversion`, `trim` | |
| tail bias | `spice/tail_bias.spice` | `layout/mixer_core.py`, `tail_bias()` | `power` | |
| trim DAC | `spice/trim_dac.spice`, typed out by `spice/trim_dac.py` | `layout/mixer_core.py`, `trim_dac()` | `trim`, `calibration` | `doc/offsets.png` |
| core | `spice/mixer_core.spice` | `layout/mixer_core.py` | `gain` (`signoff/mixer_core.toml`) | `doc/mixer_core.png` |
| comparator | `spice/comparator.spice` | `layout/comparator.py` | `comparator` (also in `signoff/comparator.toml`) | `doc/comparator.png` |
| whole mixer | `spice/mixer.spice` | | every bench of `signoff/mixer.toml` | `doc/intermod.png` |
| SAR | `rtl/trim_sar.sv`, with `rtl/trim_sar_cosim.sv` and its output prelude `rtl/cosim_prelude.sv` for d_cosim | the stock OpenROAD flow (`flow/`) | `rtl`, `flow`, `startup`, `calibration` | |
| model | `model/mixer.va` (OpenVAF) | | `model`, `calibration` | `doc/intermod.png` |
| loads of `mixer_iq` | `spice/loads_iq.spice` | not drawn yet | `conversion`, `trim` (`signoff/mixer_iq.toml`) | |
| trim DAC of `mixer_iq` | `spice/trim_dac_iq.spice`, typed out by `spice/trim_dac.py` | not drawn yet | `trim`, `startup` (`signoff/mixer_iq.toml`) | |
| wire loads of `mixer_iq` | `spice/wire_load.spice`, typed out by `kettlemixer/wireload.py` from the core's extraction | | `make wire_load_check` | |
| core of `mixer_iq` | `spice/mixer_iq_core.spice` | not drawn yet | | |
| `mixer_iq` | `spice/mixer_iq.spice` | | every bench of `signoff/mixer_iq.toml` | `doc/image.png` |
| SAR of `mixer_iq` | `rtl/trim_sar_iq.sv`, with `rtl/trim_sar_iq_cosim.sv` for d_cosim | the stock OpenROAD flow (`flow/config_iq.mk`) | `rtl`, `flow`, `startup` (`signoff/mixer_iq.toml`) | |

The benches are ngspice decks in `benches/` (the model bench's own decks in `benches/model/`, the calibration's in `benches/calibration/`), with the bench supply, the RF tone and the IF load in `benches/fixture.spice`. The measurement code, the command benches and the gm/ID tables' generator are Python in `kettlemixer/`, and the tables are in `sizing/`. `layout/devices.py` holds the kit's device shapes that the three layout scripts share.

## Commands

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45, OpenVAF (which compiles the Verilog-A model), Icarus Verilog 13, Magic, netgen and KLayout (which `signoff` runs on the drawn cells), Yosys and OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` for the SAR, SKY130 at `$PDK_ROOT`, GNU make and Python 3 with the packages of `requirements.txt` (gdstk draws the layouts, matplotlib the datasheet's plots). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the whole mixer with the SAR trimming its own offset at tt on two mismatch draws of the extracted cells (218 s on two cores at dd7349a, with two other simulations running), printing the offsets before and after the trim and the gain after it:

```
make run
```

The test command that CI calls builds everything from source (the RTL of both SAR tops, the two DAC netlists, the Verilog-A model and the three layouts), runs the tests (pytest, and the testbenches and reset tests of both SAR tops in Icarus), then `signoff run` on every configuration in `signoff/` side by side, and prints `signoff/pending`. It fails on `SIGNOFF FAIL`:

```
make ci
```

`.ci/run` installs the Python packages into `.venv` in the clone and then calls `make ci`. Other targets: `make check` (the tests alone), `make layout` (the three GDS files in `build/layout/`), `make model`, `make flow` (the SAR through the stock flow in `build/flow`), and, outside CI, `make two_tone` (the 900 and 905 MHz two-tone on the extracted cells at each corner), `make crossings` and `make crossings_iq` (each block's shortest bench at four crossings of the ranges, for `mixer` and `mixer_iq`), `make iq_startup` (the start-up rows of `mixer_iq` at ss_cold and ff_hot, which CI holds at tt), `make image_quadrature` (the image rejection of `mixer_iq` against the bench's quadrature error) and `make wire_load_check` (the mixer's gain and S11 on a schematic core with the variant's wire loads, against the extracted core).
