DAC step at the fast and cold crossing
======================================

Symptom
-------

At ff devices, -20 C, 1.98 V with high resistors and capacitors, 7 of 30
mismatch draws of the extracted core gave a DAC step over the 1.5 mV that
the trim allows (worst 1.654 mV), although ``make crossings`` had reported
every row held there. The crossings had run the trim deck on one draw with
no mismatch (1.43 mV).

Cause
-----

The step is 2 I_unit R_eff. The high resistors raise R_eff, and at 1.98 V
the PMOS mirror that feeds the DAC reference runs its current about 13%
high. Both peak at this crossing, which none of the three sign-off corners
reaches.

Fix
---

- The PMOS that feeds the DAC reference went from W 13.5 um to W 12 um, so
  the reference carries 17.8 uA and a unit 1.78 uA, 11% less. A reference
  that tracks the loads was not taken, because the loads are lowest at
  ff_hot, where the mirror already runs high.
- The crossing is a corner of ``signoff/mixer.toml`` (``ff_cold_rhigh``),
  with the three trim rows on 30 samples. No sign-off corner at another
  supply or temperature gives the same step: ss_cold at 1.98 V gave 1.33 mV
  where the crossing gave 1.40 mV on the same 30 draws of the schematic
  mute and comparator (scratch runs at 9751767).
- ``make crossings`` runs the comparator and trim benches on their rows'
  30 samples at every crossing.

In the release run at ce826c2 the largest step at the crossing is 1.44 mV,
and the range still covers the balance offset by at least 23.9 mV there.
