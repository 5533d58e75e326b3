CI runs
=======

Each run of ``.ci/run`` that was recorded, newest last, with its wall time and
what it showed. ``make ci`` runs the configurations side by side on the
machine's 8 cores.

``.ci/run`` on a clean clone of main at commit 3c15975, run on 2026-12-25 with an empty HOME and an otherwise empty environment (``env -i`` with PATH, PDK_ROOT and FLOW_HOME only), took 31 min 18 s of wall time on this machine's 8 cores and failed: both ff_hot samples of the ``startup`` bench stopped at 905 ns with "Timestep too small", and an earlier version of the calibration bench ran from another work tree at the same time and took one core. Reruns of that bench gave 1.32 mV or 3.84 mV after calibration for the same draw, depending on the run folder and the environment.

The cause was ngspice's d_cosim: it compares each output change of the SAR with a record that it never initialises, and dropped an output's first rise whenever stale memory held a high. Which memory that is depends on the process's earlier allocations, and so on the paths and the environment. The SAR now runs in d_cosim under a simulation-only top whose output prelude sets that record, and the decks gate the prelude off the pins; after the fix the same deck gave the same record to the last digit in the CI clone's folder, in three other folders under ``env -i`` and in the main work tree (``doc/notes/startup_repeatability.rst``). At the same commit, 5fc39b6, the start-up release moved from 615 ns to 515 ns, once the bias has settled, and the comparator search stops after 10 halvings in place of 12, which shortens the two benches that the plan names first. The release run at 5fc39b6 took 1,434 s for ``signoff/mixer.toml`` (spec 1,077 s, faults 354 s) beside 372 s for ``signoff/mixer_core.toml``, the two side by side.

``.ci/run`` on a clean clone of main at commit ac410ab, run on 2026-12-25 with an empty HOME under ``env -i`` with PATH, PDK_ROOT and FLOW_HOME only, and nothing else running on the machine, passed in 23 min 22 s of wall time on 8 cores (``make ci`` 1,387 s): under the 30-minute ceiling, and over the plan's 20-minute aim. The spec runs of ``signoff/mixer.toml`` alone add up to 7,845 s (from the times of each run's files in the clone), which at 8 at a time is most of the 1,056 s that the spec check took. ``signoff/mixer.toml`` gave SIGNOFF PASS (spec 1,056 s, faults 305 s) and ``signoff/mixer_core.toml`` SIGNOFF PASS, with the lock not applicable because the clone has no ``../shared/lock``. All 346 figures that the clone's run wrote in ``spec/values.csv`` are the same to the last printed digit as those of the release run at 5fc39b6 in the main work tree, under the machine's own environment.

The CI run at commit dbd8b68 followed (a review of the change: the d_cosim test runner shared with the ngspice test helper, a test that the decks running the SAR agree on its gate and release, the comparator's halvings named once). Run as ``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone under the machine's environment, it passed in 23 min 31 s (``make ci`` 1,398 s; ``signoff/mixer.toml`` spec 991 s and faults 383 s, SIGNOFF PASS on both configurations), and again all 346 figures are the same as the release run's.

CPU time of one run of each bench at tt with the extracted core, measured with ``signoff sim ... --corner tt --samples 0 -j 1`` on 2026-12-25 at commit 109ef18, against the plan's column:

.. list-table::
   :header-rows: 1

   * - bench
     - CPU per run
     - plan
   * - conversion
     - 174 s
     - 90 s
   * - s11
     - 3 s
     - 10 s
   * - power
     - 37 s
     - 20 s
   * - noise
     - 21 s
     - 10 s
   * - trim
     - 7 s
     - 10 s
   * - comparator
     - 18 s
     - 15 s
   * - startup
     - 280 s
     - 420 s
   * - flow
     - 82 s
     - 300 s
   * - rtl
     - 1 s
     - 20 s
   * - model
     - 238 s
     - 240 s
   * - calibration, one sample
     - 240 s to 290 s
     - 300 s

The flow, rtl and model rows were measured the same way on later commits (the flow with 81 s of wall time on one thread), and the startup and comparator rows at 5fc39b6, after their shortening (301 s and 20 s before). The calibration row is the CPU of one sample in the release run (instances, loop deck and 200 draws), before its instances and draws were spread over four workers.

The extracted core has one device a finger (the tail alone has 108), so its transients take about three times as long as the schematic's. The transient decks use the KLU solver, which brought the start-up run at tt from 352 s to 301 s, before its release moved to 515 ns.
