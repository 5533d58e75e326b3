Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below is one they showed with a
failing case. The table keeps the case, its severity, what was changed and
where it is covered now. A later reading of the plan added two cases on the
model and the calibration, listed after the first nine.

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
       ``startup_mute``. The planted logic fault waits for the RTL bench
       (listed in ``signoff/pending``).
   * - 3
     - A configuration of kind models has no DRC, LVS or extraction, so a
       drawn core would go unchecked.
     - high
     - A locked ``mixer_core.limits.toml`` of kind analog holds one row on
       the core. ``signoff/mixer_core.toml`` comes with the layout.
     - Not built yet. Listed in ``signoff/pending`` with the layout fault.
   * - 4
     - The gain equation fixes the transconductor's fT. A bare pair (10 to
       20 GHz) gives far too much gain and too little IIP3.
     - high
     - A MIM from gate to source sets the effective fT near 1.2 GHz. The
       sizing notes sit beside the devices in ``spice/transconductor.spice``.
     - ``conversion`` bench at every corner (gain and P1dB), ``s11``.
   * - 5
     - A cubic fitted near compression cannot give an IIP3 11 dB above
       P1dB.
     - medium
     - The model's third-order term is to come from a two-tone at least
       15 dB below P1dB, with the IM3 slope checked.
     - Not built yet. Listed in ``signoff/pending`` under the model bench.
   * - 6
     - The offset budget counted 200 draws, not 1,200, and the comparator
       at its own limit failed the residual.
     - medium
     - DAC step near 1.2 mV, comparator sigma target 1.2 mV.
     - ``comparator`` bench (30 draws, sigma). The residual over 1,200 draws
       waits for the calibration bench (listed).
   * - 7
     - A model gain fitted to the full chain and compared with the same run
       agrees by construction.
     - medium
     - The model takes its parameters from block benches and is compared
       with a fresh full-chain transistor gain.
     - Not built yet. Listed under the model bench.
   * - 8
     - An asynchronous reset released without a synchroniser, or exactly on
       a clock edge, lets flops leave reset in different cycles.
     - medium
     - ``rst_n`` asserts asynchronously and is released through two flops.
       Unused state codes return to reset, and synthesis keeps the binary
       state code. Benches release reset 10 ns after a rising edge.
     - ``tests/test_rtl_cosim.py`` (releases beside an edge, a reset in the
       middle of a search) and the ``startup`` bench. The RTL bench with a
       release on the edge is listed.
   * - 9
     - The CPU budget was a floor and left out the planted faults.
     - low
     - CI wall time is measured and recorded in the README with its run.
     - README, section on CI.
   * - 10
     - The IIP3 row sees only the transconductor. A third-order product of
       the quad and loads at ss_cold would lower the mixer's IIP3 while the
       model still passes.
     - medium
     - The model's third-order coefficient must be fitted at the IF from a
       two-tone through the transconductor, running quad and loaded
       outputs, and the 900 and 905 MHz two-tone on the extracted core is
       recorded beside it.
     - Not built yet. The rule stands in the model bench's row in
       ``signoff/pending``.
   * - 11
     - The calibration model gives the DAC equal steps, so mismatch between
       its binary groups (worst at the mid-scale step) is never judged.
     - medium
     - The calibration bench must use the six group weights measured on
       each mismatched instance, and the unit current sigma is bounded.
     - Not built yet. The rule stands in the calibration bench's row in
       ``signoff/pending``.
