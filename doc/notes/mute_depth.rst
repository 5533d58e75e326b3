Mute depth
==========

Symptom
-------

With the port shunts alone, the ``startup`` bench at tt measured the 45 MHz
IF tone 22.4 dB below its level after ``done``, short of the 30 dB the
calibration needs.

Cause
-----

A 320 um shunt has about 2 ohm of on resistance. Against the 50 ohm source
that leaves about a twentieth of the port voltage, and the series-resonant
match still turns it into gate voltage.

Fix
---

A transmission gate across the two RF gates was added to ``rf_mute``. Both
gates sit at ``vb_rf``, so the PMOS (W 160 um) has about 1.25 V of Vsg and
sets the on resistance, while the NMOS helps at the fast corner. The
``startup`` bench then gave 38.5 dB to 43.2 dB over the three corners and
two mismatch draws each.

Once the mute was drawn, the transmission gate was narrowed to a PMOS of
W 100 um and an NMOS of W 20 um, because the drawn gate's source and drain
columns coupled the two RF gates by about 0.19 fF per um of width and cost
2.3 dB of S11 at ss_cold (``doc/notes/mute_layout.rst``). The mute depth at
tt fell from 46.1 dB to 42.7 dB in a run with no mismatch, still above the
30 dB that the calibration needs at every corner.
