Start-up run repeatability
==========================

Symptom
-------

In the CI run of commit 3c15975 both ff_hot samples of the ``startup``
bench stopped at 905 ns with "Timestep too small" on the branch of
``vholdm``, the source that holds the mute's bridge at its operating point.
The same deck passed at ff_hot in the release run at aeacc3b and in the CI
runs of the drawn-core version.

``signoff sim signoff/mixer.toml startup --corner ff_hot --samples 2`` from
the CI clone, two runs at a time:

================================  ==================  ==================
environment                       sample 1 after      sample 2 after
================================  ==================  ==================
machine's, empty HOME             1.32 mV             0.61 mV
``env -i``, empty HOME            3.84 mV             0.61 mV
``env -i`` with LANG, empty HOME  3.84 mV             0.61 mV
``env -i``, empty HOME            1.32 mV             0.61 mV
================================  ==================  ==================

Runs
----

- Sample 1's deck was run six times side by side and eight times with four
  more busy processes on the machine, each run in a folder of its own with
  paths of one length: every record was the same to the last digit
  (1.32 mV), so load and thread timing do not move it.
- Each of the folders above and the CI run's two ff_hot folders was run
  again, with the deck, link and start-up file unchanged. The CI folders
  stopped again at 905.375 ns, and three of the four others repeated their
  figure; the fourth, first run with the machine's environment and now
  under ``env -i``, moved from 1.32 mV to 3.84 mV. So the outcome is fixed
  by the run folder's path and the environment, not drawn afresh each run.
- The records of the 1.32 mV and 3.84 mV runs agree at every time point up
  to 1005.375 ns, and that of the CI run to the 1.32 mV run up to
  830.375 ns. Both times are the d_cosim output times of an edge at which
  an output of the SAR rises for the first time since reset: ``trim1`` at
  1005 ns, ``comp_clk`` at 830 ns (the ``eprvcd`` record of the SAR's
  events).
- ``valgrind`` on a deck of the SAR through d_cosim alone, with no analog
  circuit, found 95 conditional jumps on uninitialised memory, all in the
  d_cosim code model's output routine, from memory that ngspice's event
  storage allocates with ``realloc``.

Cause
-----

ngspice 45's d_cosim keeps the last value of each output in event memory
that it never initialises, and passes an output change on only when the new
value differs from that record. The Icarus shim reports an output only when
it changes, and the SAR's ``trim4`` to ``trim0``, ``done`` and ``comp_clk``
leave reset low, so the first time each rises it is compared with stale
memory, and dropped when that memory happens to hold a high. Which values
the memory holds depends on the process's earlier allocations, and so on the
length of the paths and the environment. A dropped first ``trim1`` changed
one trial of the search (3.84 mV against 1.32 mV); a dropped first
``comp_clk`` left bit 5 unevaluated, and the run then failed to converge.
The same d_cosim routine serves the calibration bench's 200 draws.

Fix
---

- ``rtl/trim_sar_cosim.sv``, a simulation-only top for d_cosim, steps every
  output of the SAR through z (from time zero), high (from 1 ps) and low
  (from 2 ps) before the SAR's own values (from 3 ps). Only the z meets
  the stale memory. The high differs from the z, so it passes whether or not
  the z was dropped, and from then on the record holds values that d_cosim
  wrote. The Icarus image is built from it, and the logic that goes through
  the flow is ``trim_sar`` alone.
- The ``startup`` deck and the calibration's draw deck pass the SAR's
  outputs through an AND gate each that opens at 1 ns, so the prelude, which
  leaves d_cosim at 0.3 ns, never reaches a pin, whichever part of it
  d_cosim drops.
- ``tests/test_cosim_prelude.py`` runs the SAR through d_cosim and checks
  that every output shows a high then a low before 1 ns and that nothing
  passes the gate before it opens. It also checks that the start-up deck,
  the draw deck and its own deck carry the same gate lines, and that the
  draws release ``rst_n`` when the start-up deck does, since both decks
  write these lines out.

With the fix, ``valgrind`` on the same small deck finds 9 such jumps, all in
the first output call at 0.3 ns (one for each output's z), against 95
before. Sample 1's ff_hot deck with the fix was run through ``signoff sim``
in the main work tree, and under ``env -i`` in the CI run's folder and in
three of the folders above (those that had given 3.84 mV, 3.84 mV after a
1.32 mV, and 1.32 mV): the five records are the same to the last digit,
10 cycles and 1.32 mV after calibration.

What the fix leaves
-------------------

The time at which the z leaves d_cosim is a time point of the transient
when at least one of the nine z reports passes. Only if all nine records
held exactly the z would that time point be missing and the run's time grid
differ from another's; no run here has shown it.
