Start-up run repeatability
==========================

Symptom
-------

In the CI run of commit 3c15975 both ff_hot samples of the ``startup``
bench stopped at 905 ns with "Timestep too small" on the branch of
``vholdm``, the source that holds the mute's bridge at its operating point.
The same deck passed at ff_hot in the release run at aeacc3b and in the CI
runs of the drawn-core version.

Runs
----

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

Cause
-----

Not found. The same deck, seed and environment gave two different
transients for sample 1, so the start-up run is not repeatable from run to
run. The deck is the only one that runs Icarus through ``d_cosim`` with the
transistors, and the shim exchanges events with a second thread, so that
exchange is the first suspect. The operating point before the transient is
solved in a separate ngspice and loaded, which is the second.

Fix
---

None yet. The next step is to run sample 1 several times alone on an idle
machine, write the ``d_cosim`` input and output events of each run, and
find the first event whose time differs.
