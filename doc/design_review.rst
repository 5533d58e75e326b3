Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again after the first cut. Each finding
below was shown with a failing case. The tables keep the case, its
severity, what was changed and where it is covered now. The numbers 1 to 14
are those of the plan's review. Two cases from a later reading of the plan
are lettered A and B, and the review of the first cut is lettered C to G.
Findings 15 to 22 come from the third round, after the core was drawn, and
findings 23 to 27 from the fourth, on the image-reject quadrature variant.
The reviews of the drawn comparator and mute and of the quadrature change
are lettered H to K and L to P.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An NMOS switch across the RF gates cannot turn on at ss_cold, 1.62 V,
       because the gates sit near 1 V and its Vgs stays under Vth. The
       -40 dBm tone then leaks into the IF during the search.
     - high
     - ``rf_mute`` shunts each port node, which is at 0 V DC ahead of the DC
       block, with a large NMOS driven to vdd. The shunts alone gave 22 dB,
       so a transmission gate whose PMOS does the work also shorts the two
       gates together. Neither moves the core's bias.
     - ``startup`` bench, project row ``startup_mute`` (at least 30 dB) at
       every corner on two mismatch draws, and ``startup_offset``.
   * - 2
     - No transistor run judged the calibration. A swapped comparator input
       or a stuck SAR leaves the trim at a rail while the gain after
       ``done`` is unchanged.
     - high
     - The ``startup`` bench prints the offset after ``done`` (DC of a
       coherent record), the cycle count and the mute depth, and fails when
       ``done`` never rises. Project rows hold them on two draws a corner.
     - ``startup`` rows ``startup_offset``, ``startup_cycles`` and
       ``startup_mute``, and the planted logic fault ``decision_sense``
       (the decision inverted), caught by the ``rtl`` bench. The SAR runs
       in those decks under its d_cosim top, whose output prelude
       ``tests/test_cosim_prelude.py`` checks, so that d_cosim drops no
       first rise (``doc/notes/startup_repeatability.rst``).
   * - 3
     - A configuration of kind models has no DRC, LVS or extraction, so a
       drawn core would go unchecked.
     - high
     - ``signoff/mixer_core.toml`` (kind analog) runs DRC in Magic and
       KLayout, LVS in netgen, extraction and the locked row
       ``core_conversion_gain`` on the extracted core. ``signoff/mixer.toml``
       gives the core its layout, so every row there simulates the
       extracted core.
     - ``signoff run signoff/mixer_core.toml`` in CI, and the planted layout
       fault ``load_bar_via`` (one load bar of each side left floating),
       caught by LVS.
   * - 4
     - The gain equation fixes the transconductor's fT. A bare pair (10 to
       20 GHz) gives far too much gain and too little IIP3.
     - high
     - A MIM from gate to source sets the effective fT near 1.9 GHz at tt.
       The sizing notes sit beside the devices in
       ``spice/transconductor.spice``.
     - ``conversion`` bench at every corner (gain and P1dB), ``s11``.
   * - 5
     - A cubic fitted near compression cannot give an IIP3 11 dB above
       P1dB.
     - medium
     - The model's third-order term comes from a two-tone at -37 and
       -32 dBm a tone on the extracted core, with the IM3 slope checked
       (3 within 0.5) and a single-tone floor at least 20 dB under the IM3.
       The bench stops when its highest level is within 15 dB of the
       fitted model's P1dB.
     - ``model`` bench at every corner (``fit_im3_slope``, and the rows
       ``iip3`` and ``iip3_typical``). ``make two_tone`` prints the slope of
       the 900 and 905 MHz pair.
   * - 6
     - The offset budget counted 200 draws, not 1,200, and the comparator
       at its own limit failed the residual.
     - medium
     - DAC step near 1.2 mV, comparator sigma target 1.2 mV.
     - ``comparator`` bench (30 draws a corner, sigma), the ``trim`` rows
       (30 draws a corner) and the ``calibration`` bench, whose rows
       ``residual_offset`` and ``search_cycles`` hold 200 draws on each of
       two samples at every corner.
   * - 7
     - A model gain fitted to the full chain and compared with the same run
       agrees by construction.
     - medium
     - The model takes its transconductance from a run into held IF pins
       and its IF impedance from a current injected at the IF, and is
       compared with a separate full-chain transistor run at -40 dBm.
     - ``model`` bench, row ``model_gain`` at every corner.
   * - 8
     - An asynchronous reset released without a synchroniser, or exactly on
       a clock edge, lets flops leave reset in different cycles.
     - medium
     - ``rst_n`` asserts asynchronously and is released through two flops.
       Unused state codes return to reset, and synthesis keeps the binary
       state code. Benches release reset 10 ns after a rising edge.
     - ``rtl`` bench (``rtl/tb/trim_sar_tb.sv``: releases on a rising edge,
       1 ps before and after one and at random phases, a reset in the middle
       of a search, forced unused state codes) with row ``logic_bench``, the
       Icarus reset test with row ``logic_reset``, ``tests/test_rtl_cosim.py``
       and the ``startup`` bench. The planted fault ``decision_sense`` is
       caught by ``logic_bench``.
   * - 9
     - The CPU budget was a floor and left out the planted faults.
     - low
     - CI wall time is measured and recorded in the README with its run.
     - README, section on CI: the CI runs at ac410ab and dbd8b68 on clean
       clones took 23 min 22 s and 23 min 31 s.

Later reading of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The IIP3 row sees only the transconductor. A third-order product of
       the quad and loads at ss_cold would lower the mixer's IIP3 while the
       model still passes.
     - medium
     - The model's third-order coefficient must be fitted at the IF from a
       two-tone through the transconductor, running quad and loaded
       outputs, and the 900 and 905 MHz two-tone on the extracted core is
       recorded beside it.
     - The ``model`` bench fits the coefficient from a 900 and 915 MHz
       two-tone through the whole mixer with the extracted core, read at the
       loaded IF, with the IF impedance taken out. ``make two_tone`` runs the
       900 and 905 MHz pair at each corner, and the datasheet puts the two
       IIP3 side by side.
   * - B
     - The calibration model gives the DAC equal steps, so mismatch between
       its binary groups (worst at the mid-scale step) is never judged.
     - medium
     - The ``trim`` deck measures the six group weights of each draw, and
       the calibration bench must use the weights measured on each
       mismatched instance.
     - ``trim`` rows ``trim_step``, ``trim_carry`` and ``trim_headroom`` on
       30 draws a corner. The ``calibration`` bench measures the six group
       weights of 16 mismatched instances and draws unequal steps from
       their spread.

Second round, after the first cut
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Benches that name devices or blocks inside the core have nothing to
       read once the extracted core, one flat netlist with renumbered
       devices, replaces its blocks.
     - high
     - Every bench instantiates the core through its pins and names no
       device of it. The noise bench reads the RF stage at the ``drain_p``
       and ``drain_n`` nets, which keep their schematic names in the
       extracted netlist, and sorts devices by model and terminal nets,
       never by instance name (finding 18).
     - Every row of ``signoff/mixer.toml`` runs on the extracted core. The
       ``model`` and ``calibration`` benches take every parameter through
       the core's pins, and the loop deck reads the LO ripple at the
       comparator's inputs, which are outside the core.
   * - 11
     - A resistor drawn as series bars extracts high while LVS still
       matches.
     - high
     - The schematic holds exactly the drawn bars, one instance each, under
       the width-specific names that Magic writes
       (``res_high_po_0p69``, ``res_high_po_1p41``). Each load is two
       parallel bars, drawn ABAB between dummies.
     - LVS in ``signoff/mixer_core.toml``, and the ``trim_step`` row on the
       extracted core at every corner.
   * - 12
     - The degeneration resistor's contacts are in no simulation and would
       add about 17 ohm to its 8 ohm.
     - medium
     - R_deg is a kit li1 resistor (``res_generic_l1``, W 6, L 3.9) with
       about 80 mcons at each end, so its contacts add about 0.1 ohm.
     - The transconductor's netlist and ``layout/mixer_core.py`` side by
       side, and ``core_conversion_gain`` on the extracted core.
   * - 13
     - The comparator's sigma row was measured at a fixed common mode that
       the core does not have at ss_cold.
     - medium
     - The comparator bench feeds the comparator from the whole mixer at DC
       balance with the IF load across, so its common mode is the core's
       at every corner and supply.
     - ``comparator_offset`` (30 draws, sigma) at every corner.
   * - 14
     - The trim deck cannot hold the LO at a polarity, and its check against
       the start-up run compared two draws.
     - medium
     - The ``trim`` deck measures the balance offset and the group weights
       at DC. The ``startup`` deck solves its balance point in a copy of
       itself on the same draw and prints ``offset_balance_mv`` beside
       ``offset_before_mv``.
     - ``trim`` rows, and the six pairs of the ``startup`` runs in the
       datasheet.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C
     - The gain had 1 dB to spare (8.99 dB at ff_hot) and extraction takes
       gain.
     - high
     - Part of the P1dB margin was traded for gain through the effective
       fT (see the note on the gain trade).
     - ``conversion_gain`` and ``core_conversion_gain`` on the extracted
       core at every corner.
   * - D
     - The comparator's sigma was judged at tt only.
     - medium
     - The locked row holds at every corner.
     - ``comparator_offset`` at tt, ss_cold and ff_hot.
   * - E
     - The crossings of the ranges were never run.
     - medium
     - Each block's shortest bench was run at four crossings on the
       schematic and again on the extracted core. The two crossings with
       the least gain are kept as project rows.
     - ``doc/crossings.rst`` (``make crossings``), rows
       ``conversion_gain_slow_hot``, ``input_p1db_slow_hot``,
       ``s11_slow_hot`` and ``conversion_gain_fast_low_supply``.
   * - F
     - The layout had no sign-off.
     - high
     - As finding 3.
     - ``signoff/mixer_core.toml`` and the ``load_bar_via`` fault.
   * - G
     - ``make run`` ran without mismatch, so it trimmed an offset of
       0.66 mV.
     - low
     - ``make run`` runs the start-up bench on two seeded mismatch draws.
     - ``make run``.

Third round, after the drawn core
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The DAC step missed its 1.5 mV row at ff, -20 C, 1.98 V with high
       resistors and capacitors on 7 of 30 draws of the extracted core
       (worst 1.654 mV), while the crossings had been run on one draw with
       no mismatch.
     - medium
     - The DAC's reference current fell by 11% (the PMOS that feeds it
       from 13.5 to 12 um), so a unit carries 1.78 uA. The crossing is a
       corner of ``signoff/mixer.toml`` (``ff_cold_rhigh``), because no
       sign-off corner at another supply gives the same step: ss_cold at
       1.98 V gave 5% less on the same 30 draws.
     - Rows ``trim_step_fast_cold``, ``trim_carry_fast_cold`` and
       ``trim_headroom_fast_cold`` on 30 samples in CI; ``make crossings``
       runs the comparator and trim benches on samples at every crossing.
   * - 16
     - The printed noise figure counted the quad twice, each time at the
       worst point of its cycle, so it read 12.9 to 13.5 dB where the
       specification's estimate is about 9 dB.
     - medium
     - The ``noise`` bench sorts ngspice's per-device densities and leaves
       the quad out of ``nf_ssb_db``. It prints a cycle average on the
       schematic core (``nf_cycle_db``) and the balance ceiling beside it.
     - ``noise_figure`` at every corner; tests of the formula on known
       contributions in ``tests/test_noise.py``.
   * - 17
     - A DAC reference that tracks the loads would raise the step at
       ff_hot, where the loads are lowest.
     - high (for that option)
     - Not taken. The unit current is lowered instead (finding 15).
     - ``trim_step`` at the three corners and at the crossing.
   * - 18
     - A sort of the quad by "drain on an IF pin" finds half of it, because
       Magic writes drain and source in either order.
     - medium
     - A quad device is an ``nfet_01v8_lvt`` with either diffusion terminal
       on an IF pin, and the bench fails unless the quad sums to 256 um.
     - Sort cases in ``tests/cases/noise_sort_source.sp`` and
       ``noise_sort_drain.sp``; the width check in every run.
   * - 19
     - Once the comparator is drawn, the schematic patch
       ``comparator_unit_missing`` no longer changes what
       ``signoff/mixer.toml`` simulates.
     - high
     - The fault is a patch of ``layout/comparator.py`` that leaves one
       input unit undrawn, rebuilt by ``make layout``. Its offset of 12 to
       20 mV lay outside the calibration's comparator search, which
       stopped the bench, so the search now spans +/-80 mV.
     - The ``faults`` check of ``signoff/mixer.toml``: ``residual_offset``
       reads 14.5 to 23.5 mV with the fault (release run at ce826c2).
   * - 20
     - A configuration that lists one drawn block left the rest of the
       circuit undefined, and S11 on the schematic core reads kinder than
       on the extracted one.
     - medium
     - Every deck includes ``benches/schematics.spice``, and signoff drops
       the copies of the cells that a configuration supplies.
       ``signoff/rf_mute.toml`` lists the core with its layout;
       ``signoff/comparator.toml`` feeds the drawn comparator from the whole
       mixer with the schematic core, and says why.
     - ``mute_s11``, ``comparator_drawn_offset`` and the rows of
       ``signoff/mixer.toml``.
   * - 21
     - A fresh clone on a slower machine of the same kind took 49.8 minutes
       where the recording machine took 23.5.
     - medium
     - Each bench's time-out is at least 2.5 times its longest measured
       run, and the CPU of each check is recorded beside the wall time.
     - The CI runs in ``doc/notes/ci_runs.rst``.
   * - 22
     - The calibration draws pooled each instance's scale into the unit
       spread, which made the top carry's error about three times too
       wide.
     - low
     - Each draw takes its step from the instances' step spread and its
       units' spread about that step from the unit sigma with each
       instance's step divided out.
     - ``residual_offset``; the split is tested on instances of a known
       scale in ``tests/test_calibration.py``.

Fourth round, the quadrature variant
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Four quad gates share each drain node of the variant, so each path
       conducts in quarter-cycle windows, and each IF node carries 0.52 to
       0.64 mA of common-mode current at 1.71 GHz. With only its wiring on
       the node, the IF dips 0.22 to 0.43 V in each window against 0.16 V
       of spare at ss_cold, and the quad falls into triode.
     - high
     - ``loads_iq`` has a 1 pF MIM from each IF node to vdd. The loads are
       sized from the average current and the headroom from the peak, and
       the gain was taken from the switching fundamental.
     - The conversion twin prints the smallest quad drain-source voltage
       over one LO cycle: 512, 297 and 752 mV at tt, ss_cold and ff_hot,
       and 219 mV at the slow and hot crossing, which is held as rows.
       ``make crossings_iq`` runs it at the crossings.
   * - 24
     - The variant's CPU was summed wrongly and priced on the extracted
       core, while CI was already near its ceiling.
     - high
     - Priced from the first measured runs. The variant's transient
       benches take a 20 ps step, the mixer's start-up bench too, and the
       calibration's comparator search takes 10 halvings in place of 14.
       The planted faults are aimed at rows at the typical corner. The
       variant's start-up rows hold at tt in CI, with the reason in the
       configuration, and ``make iq_startup`` runs ss_cold and ff_hot: a CI
       run with them at three corners took 1,807 s and 13,249 CPU seconds.
     - The CI run in ``doc/notes/ci_runs.rst``, with each check's wall
       time and CPU.
   * - 25
     - A table of image rejection against bench quadrature error computed
       from the imbalance would be wrong, because the window edges sit
       where the I and Q gates cross.
     - medium
     - The table is measured by ``make image_quadrature`` at tt.
     - The datasheet's table, from ``make image_quadrature``: a bench Q late by 2 degrees gives about 0.8 degree at the outputs and 42 dB of rejection, where the formula gives 35 dB.
   * - 26
     - The variant's rows would be judged on a schematic that reads kinder
       than the drawn circuit.
     - medium
     - The IQ core's schematic carries ``mixer_core``'s extracted
       capacitances on the nets it shares with it, typed out by
       ``python -m kettlemixer.wireload``.
     - ``make wire_load_check``: the mixer's gain and S11 at ss_cold on
       the schematic with those loads read within 0.2 dB of the extracted
       core (``doc/notes/mixer_iq.rst``), so the variant's schematic
       figures are read as they are.
   * - 27
     - Raising the tail for gain costs headroom and gives less than
       claimed.
     - low
     - The lever was dropped. The tail stays at 2.6 mA.
     - The conversion twin: 10.93 dB at ff_hot and 8.69 dB at the slow and hot crossing, the lowest, against the 8 dB row.


Review of the drawn comparator and mute
--------------------------------------

After the release run at ce826c2 the diffs of ``kettlemixer/decks.py``,
``kettlemixer/runs.py``, ``kettlemixer/mismatch.py``,
``kettlemixer/calibration.py`` and the configurations were read once more
as a whole, and so was the part of ``kettlemixer/noise.py`` that builds and
runs its decks. That part dropped the extracted core from the run's cells
with a loop of its own, which now uses ``decks.drop``; the noise figures and
the generated netlist at tt are unchanged. The comparator's and the mute's
layout scripts and the rest of ``kettlemixer/noise.py`` were run and their
results checked (DRC, LVS, the paired capacitances, the tests), not
reviewed line by line. A run folder of
each bench was checked: every deck of ``signoff/mixer.toml``, the command
benches' own decks included, simulated the three extracted cells, and none
defines a drawn cell a second time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H
     - The drawn comparator missed its mean-and-three-sigma row at ff_hot
       (+4.00 mV against 3.6 mV), because the drawn latch nodes carry five
       times the estimated wiring and the gain ahead of the latch fell
       from 5.4 to 5.0.
     - medium
     - The input units doubled to 16 um2 and the latch NMOS to W 8; the
       sigma at ff_hot fell from 1.22 to 0.73 mV over 100 draws.
     - ``comparator_drawn_mean`` and ``comparator_drawn_offset``.
   * - I
     - One trial of the comparator's offset search sat on the flip point
       at ss_cold and left the latch undecided, which voided the run.
     - medium
     - The bench takes an undecided trial as the flip point and says so in
       its log.
     - ``comparator_offset`` and ``comparator_drawn_offset`` at every
       corner.
   * - J
     - The drawn transmission gate of the mute coupled the RF gates by
       38 fF and took S11 to -9.7 dB at the slow and hot crossing.
     - high
     - The gate was narrowed to 100 um and 20 um; the mute depth stays
       above 40 dB.
     - ``mute_s11``, ``s11_slow_hot`` and ``startup_mute``.
   * - K
     - CI with the new configurations and the crossing corner took about
       29 minutes of ``signoff/mixer.toml`` on the recording machine, over
       the 25-minute aim.
     - low
     - The core's own row runs on a one-level deck, and the long crossing
       rows queue ahead of the trim rows. The spec check is CPU-bound, so
       the rest stands as measured.
     - The CI runs in ``doc/notes/ci_runs.rst``.

Review of the quadrature change
-------------------------------

The circuit files of the variant (``spice/loads_iq.spice``,
``spice/mixer_iq_core.spice``, ``spice/mixer_iq.spice``, the DAC generator,
``kettlemixer/wireload.py`` and its output), its decks and
posts, ``rtl/trim_sar_iq.sv``, the changes to ``rtl/test.sh``,
``rtl/rtl.mk`` and ``flow/flow.py``, ``flow/config_iq.mk`` and
``flow/constraint_iq.sdc``, and the measurement part of
``kettlemixer/image.py`` (records, phasors, combination, sign, imbalance,
phase and settling) were read as a whole before the last CI run. The testbenches
``rtl/tb/trim_sar_iq_tb.sv`` and ``rtl/tb/trim_sar_iq_reset_tb.sv``,
``kettlemixer/image_plot.py``, the table part of ``kettlemixer/image.py``
and ``tests/test_image.py`` were checked by their results (the planted
logic bugs that the testbench caught, the tests, the plot and the table),
not read line by line. ``duplicates --change`` finds the variant's
testbenches repeating parts of the SAR's (the main loop and the reset
test's sampling) and the d_cosim prelude of ``rtl/trim_sar_cosim.sv``;
they stay, because each testbench is a self-contained file.

After the CI runs the diffs since a2bad6c of ``kettlemixer/post.py``,
``kettlemixer/trim.py``, ``kettlemixer/mismatch.py``,
``signoff/mixer.toml``, ``benches/startup.sp``, ``benches/fixture.spice``,
``benches/schematics.spice``, ``benches/sar_iq_cosim.spice``, the
``Makefile``, ``rtl/test.sh``, ``flow/flow.py``, the two d_cosim tops and
the plot functions of ``kettlemixer/image_plot.py`` and
``kettlemixer/plots.py`` were read again. Three things were written twice
and now stand once: the d_cosim output prelude of both simulation tops
(``rtl/cosim_prelude.sv``), the per-level gain and P1dB printing of the two
conversion posts (``post.compression_figures``), and the reading of
printed figures in ``kettlemixer/image.py`` and two test files
(``records.printed``). The conversion post of the variant no longer builds
its list of levels once for each path. The new row that carries the comparator fault
had its reason written twice in ``signoff/mixer.toml``; it is now said
once, at the fault. The testbenches of ``trim_sar_iq`` still repeat the main loop and
the reset test's sampling of the SAR's, and the deck
``benches/startup_iq.sp`` repeats the balance operating point of
``benches/startup.sp`` for four IF nodes in place of two; both stay.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L
     - On one of two mismatch draws at tt and at ff_hot the image bench's
       IF never settled: a tone near 100 MHz rode on both paths, because
       the kit's tie cell in the fixture drew a negative resistor (its
       0.48 by 0.045 um poly bars have a mismatch sigma near 80%) and its
       node rang.
     - medium
     - The variant's fixture and trim deck tie the buffers' inputs with
       ideal sources. The mixer's decks keep the tie cell, whose removal
       would redraw every sampled row; its comparator bench gives the same
       30 offsets at tt and ff_hot with ideal ties, and its calibration loop
       deck moves the differential IF by at most 1 uV on six draws.
     - The image bench's settling check, which fails a run whose IF moves
       over the record before; ``doc/notes/mixer_iq.rst``.
   * - M
     - The variant's DAC units at L 6.2 um gave a step of 1.44 mV on eight
       draws at ff, -20 C, 1.98 V with high resistors, against 1.5 mV.
     - medium
     - L 6.8 um; 1.32 mV is the largest of 30 draws there.
     - ``make crossings_iq``, ``doc/crossings.rst``.
   * - N
     - With loads of 864 ohm a side the variant's gain fell to 7.77 dB at
       ss, 85 C, 1.62 V with high resistors, under its 8 dB row, with
       163 mV across the quads.
     - high
     - Loads of 780 ohm a side; 8.69 dB there, and 10.93 dB at the worst
       sign-off corner.
     - Rows ``conversion_gain_i_slow_hot``, ``conversion_gain_q_slow_hot``,
       ``input_p1db_slow_hot`` and ``s11_slow_hot`` in CI.
   * - O
     - The first release run held the variant's sampled rows (image and
       trim) at tt alone, because signoff runs a sampled row at the typical
       corner unless it lists its corners.
     - medium
     - Each sampled row lists tt, ss_cold and ff_hot.
     - The CI run, which prints them at the three corners.
   * - P
     - With the variant beside them, the configurations took 12,490 CPU
       seconds in the release run at dd7349a, and ``signoff/mixer.toml``
       1,910 s of wall time, over the 30-minute ceiling, before the
       variant's sampled rows ran at three corners.
     - high
     - The variant's transient benches and the mixer's start-up bench take
       a 20 ps step (the start-up run from 412 to 209 s), and the
       calibration's comparator search 10 halvings. The mixer's comparator
       fault is aimed at the residual row's typical corner and the
       variant's fault at its image row with no mismatch, with no run
       added.
     - The CI run in ``doc/notes/ci_runs.rst``.
