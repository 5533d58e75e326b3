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

Drawn comparator and mute
-------------------------

The comparator and the mute were drawn and signed off in configurations of
their own, ``signoff/mixer.toml`` lists all three drawn cells with their
layouts, and the DAC step is held at a fourth corner, ``ff_cold_rhigh``,
where every row without a corners list also runs. The release run at commit
ce826c2 (``signoff run --release`` on the four configurations side by side,
on this machine's 8 cores with nothing else running) ended in SIGNOFF PASS
on each. Wall and CPU time of each, from ``/usr/bin/time``:

.. list-table::
   :header-rows: 1

   * - configuration
     - wall
     - CPU (user and system)
     - checks
   * - ``signoff/mixer.toml``
     - 1,753 s
     - 11,112 s
     - spec 1,283 s, faults 468 s
   * - ``signoff/comparator.toml``
     - 164 s
     - 576 s
     - spec 159 s
   * - ``signoff/mixer_core.toml``
     - 77 s
     - 88 s
     - spec 68 s, DRC 20 s
   * - ``signoff/rf_mute.toml``
     - 30 s
     - 28 s
     - DRC 20 s

Together that is 11,804 CPU seconds (3.3 core-hours); the runs before did
not record their CPU. The spec check of ``signoff/mixer.toml`` is CPU-bound: the wall
times of its runs add up to about 10,000 s, which at 8 at a time is most of
its 1,283 s. signoff queues the rows in their order, so the start-up runs,
whose locked rows follow the comparator's 90 runs, start about 800 s in and
end the check. The new corner adds a conversion, a model, a noise and a s11
run and 30 trim runs, whose run times here add up to about 1,100 s, and the
comparator's own configuration takes 576 CPU seconds. The levers taken were the comparator's search at 7
halvings in place of 10, the core's own row on a one-level deck (its
configuration from 383 s and 606 CPU seconds to 77 s and 88), and the
crossing rows queued ahead of the trim rows (the spec check from 1,439 s to
1,283 s between two release runs). Each bench's time-out is at least 2.5
times its longest run here: the start-up bench's is 35 minutes, because it
took 13 minutes on a slower machine of the same kind, and the noise bench's
5 minutes against its longest 59 s.

The CI run of commit ce826c2 followed on a clean clone, as
``CI=true HOME=$(mktemp -d) bash .ci/run`` under the machine's environment,
with nothing else running. It passed in 1,741 s of wall time (29 min 1 s;
``make ci`` 1,727 s) and took 11,383 CPU seconds (10,667 s user and 716 s
system, 3.16 core-hours), from ``/usr/bin/time`` around ``.ci/run``. Each
configuration ended in SIGNOFF PASS, with the lock not applicable because
the clone has no ``../shared/lock``: ``signoff/mixer.toml`` with spec
1,224 s and faults 477 s, ``signoff/comparator.toml`` with spec 169 s,
``signoff/mixer_core.toml`` with spec 69 s and ``signoff/rf_mute.toml``
with spec 14 s. All 454 figures in the clone's ``spec/values.csv`` files
equal the release run's.

The wall time is over the 25-minute aim for CI with the two new
configurations and just under the 30-minute ceiling, and the CPU is under
the 3.5 core-hour limit and over the 3 core-hour aim. What is left to cut
without cutting a row or a sample: the start-up bench's settling before
the release of ``rst_n``, and the calibration fault, which reruns the whole
calibration at every corner (about 480 s of the run).

Quadrature variant
------------------

``signoff/mixer_iq.toml`` runs beside the four configurations of the
mixer. Its first measured runs on the schematic core, in a release run of
all five at commit dd7349a with the image and trim rows at tt alone,
took 1,715 CPU seconds, against the plan's estimate of about 2,100.
The whole release run took 12,490 CPU seconds, and ``signoff/mixer.toml``
took 1,910 s of wall time (spec 1,391 s, faults 515 s), over the 30-minute
ceiling, while it shared the machine with the variant. Holding the
variant's sampled rows at three corners would add about 600 CPU seconds.
The levers taken, none of which cuts a row or a sample:

- The variant's transient benches (conversion, image, start-up) take a
  20 ps step. On the same draws the figures moved by 0.01 dB or less, and
  the start-up run took half the time.
- The mixer's start-up bench takes a 20 ps step too. On the two tt draws
  the codes, the offsets within 0.001 mV and the gains within 0.02 dB were
  kept, and a run took 209 s in place of 412 s with four runs side by side.
- The calibration's comparator search takes 10 halvings in place of 14,
  which leaves a 156 uV step against a comparator sigma near 0.66 mV. The
  worst residual moved from 3.23 to 3.22 mV.
- The planted comparator fault is aimed at a project row that holds the
  locked residual row at tt (``residual_offset_typical``), on the same runs,
  so it reruns two calibration samples in place of six. The variant's
  planted fault is aimed at its image row with no mismatch, one run.
- The variant's start-up rows hold at tt in CI, and ``make iq_startup``
  runs ss_cold and ff_hot (results in the datasheet). A CI run at commit
  836b284 that held them at the three corners passed, but took 1,807 s of
  wall time (``make ci`` 1,795 s) and 13,249 CPU seconds (3.68
  core-hours), over both bounds, so the next commit returned them to tt.
  Its other figures equal those of the run below, and its ss_cold and
  ff_hot start-up figures those of ``make iq_startup``.

The CI run of commit 5102205 followed on a clean clone, as
``CI=true HOME=$(mktemp -d) bash .ci/run`` under the machine's environment,
with nothing else running. The circuits, benches and configurations are
those of commit 2ffa462, which returned the start-up rows to tt.
It passed in 1,592 s of wall time (26 min 32 s; ``make ci`` 1,579 s) and
took 11,712 CPU seconds (11,096 s user and 616 s system, 3.25 core-hours),
from ``/usr/bin/time`` around ``.ci/run``. Each configuration ended in
SIGNOFF PASS, with the lock not applicable because the clone has no
``../shared/lock``. All 799 figures of the mixer's four configurations
equal those of the release run at dd7349a. Wall time of each check, from
the logs (CI measures CPU for the whole run only; the CPU of each
configuration in the release run at dd7349a is given beside it):

.. list-table::
   :header-rows: 1

   * - configuration
     - checks, wall time in CI
     - CPU in the release run at dd7349a
   * - ``signoff/mixer.toml``
     - spec 1,399 s, faults 150 s
     - 9,969 s
   * - ``signoff/mixer_iq.toml``
     - spec 793 s, faults 126 s
     - 1,715 s, before its sampled rows ran at three corners
   * - ``signoff/comparator.toml``
     - DRC 11 s, LVS 1 s, extraction 1 s, spec 252 s, faults 4 s
     - 661 s
   * - ``signoff/mixer_core.toml``
     - DRC 28 s, LVS 3 s, extraction 3 s, spec 92 s, faults 14 s
     - 109 s
   * - ``signoff/rf_mute.toml``
     - DRC 31 s, LVS 5 s, extraction 4 s, spec 18 s, faults 14 s
     - 36 s

The wall time is under the 30-minute ceiling and the CPU under the 3.5
core-hour limit, but over the 3 core-hour aim. The mixer's faults now take
150 s in place of 515 s. What is left to cut without cutting a row or a
sample: the calibration itself (16 instances, the comparator search and
200 model draws a sample), and the start-up bench's settling before the
release of ``rst_n``.

After the review's mends (a shared d_cosim output prelude and shared
post-processing, commit 55d504d), CI ran once more on a clean clone in the
same way, with nothing else running. It passed in 1,714 s of wall time
(28 min 34 s; ``make ci`` 1,703 s) and took 12,574 CPU seconds (11,980 s
user and 594 s system, 3.49 core-hours), with every configuration at
SIGNOFF PASS and all 1,598 figures equal to those of the run at 5102205.
The spec check of ``signoff/mixer.toml`` took 1,513 s and its faults
151 s; ``signoff/mixer_iq.toml`` took 922 s and 120 s. Nearly the same code
took 860 CPU seconds more than at 5102205, so the CPU sits at the 3.5
core-hour limit from one run to the next, and the calibration is the
lever left to cut.
