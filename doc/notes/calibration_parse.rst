Calibration instances
=====================

Symptom
-------

The first calibration bench put its sixteen mismatched mixers in one deck,
as the architecture describes, and measured them with a sweep of trim
codes and a comparator search of twelve short transients. At tt one sample
took 1,911 s of CPU time for that deck and 526 s for its 200 model draws,
against a budget of 300 s a sample.

Cause
-----

ngspice's parse of a deck grows with the square of its size. The same deck
read one extracted mixer in about 4 s, two in 12 s, four in 46 s and eight
in over 200 s, before any analysis. Each operating point of the sixteen
also needed gmin stepping, which one mixer never does. A draw of the model
spent most of its time on a 20 ps step.

Fix
---

- Each mixer instance is a run of its own on the sample's header, with the
  mismatch seed moved on by 1,000 for every instance after the first, so
  the sixteen runs are sixteen draws of the corner. Each run solves the
  trim codes and a probe of the IF resistance in about 6 s.
- The sixteen comparators share one deck on the sample's own seed. Each is
  fed from the mean IF common mode of the sixteen mixers through half of
  their mean IF resistance a side, with the 1 pF load across, and all are
  bisected together.
- The draws use a 100 ps step, 0.6 s a draw. On the worst draw of a tt
  sample a 20 ps step gave a residual of 3.4614 mV, 50 ps 3.4346 mV and
  100 ps 3.4613 mV, so the step moves the residual by tens of microvolts
  as the LO ripple's phase at each decision moves.

The sixteen instances and the comparators then took 114 s at tt. The
architecture's single deck is kept in spirit: every instance is a separate
draw at the sample's corner, and nothing is shared between samples.
