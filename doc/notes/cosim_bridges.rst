Time step failure at the logic outputs
======================================

Symptom
-------

The first ``startup`` run stopped at 655 ns with "Timestep too small" on
the branch of a ``dac_bridge`` output, at a clock edge where two trim bits
change together.

Cause
-----

The ``dac_bridge`` outputs are ideal voltage ramps, and each drove the gate
of a kit cell directly.

Fix
---

Each bridge output drives its kit cell through 200 ohm. The run then
completes at every corner.
