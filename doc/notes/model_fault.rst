Planted fault for the model
===========================

Symptom
-------

The first circuit fault aimed at the model gave the degeneration coils a
tenth of their inductance (0.32 nH). ``signoff run signoff/mixer.toml
--only faults`` reported it as not caught: the ``iip3`` row gave no value
instead of going from pass to fail.

Cause
-----

The slip lowered the fitted IIP3 at ss_cold from -4.9 dBm only to
-7.5 dBm, and brought the model's P1dB to -17.3 dBm. The model bench then
stopped, because its two-tone level of -32 dBm a tone was within 15 dB of
compression. A cubic puts P1dB about 9.6 dB under IIP3, so any circuit with
an IIP3 under -10 dBm has a P1dB under -19.6 dBm, and the fit's levels can
never read it. An IIP3 fault can therefore only stop the bench, which
signoff does not count as caught. A smaller C_ex would lower the IIP3 far
more, but the layout script shorted ``gate_p`` to ``gate_n`` once C_ex was
drawn at half its side.

Fix
---

The model fault is now ``comparator_unit_missing``: one of the four input
units of the comparator's n side is left out. The comparator then has a
systematic offset of 6.6 mV at tt (``comparator`` bench, nominal), the
calibration's comparator offsets carry it into the model's draws, and the
search trims the IF to it, so ``residual_offset`` goes over 8 mV.
