Tail current loss with the LO running
=====================================

Symptom
-------

With the LO on, the IF common mode settled about 0.1 V higher than the
operating point, and the RF gates sat 28 mV below ``vb_rf``. Both went
away with the LO amplitude set to zero.

Cause
-----

Each half of the quad is a differential pair whose common source is the RF
pair's drain, so that node carries a large ripple at twice the LO (0.18 V
peak to peak). It reaches the tail node and the gates. The tail device ran
at 0.24 V of Vds, close to its Vdsat, so the ripple drove it into triode at
its troughs and the average tail current fell by about 20 %.

Fix
---

The tail device was made twice as wide (W 1040 um, L 0.5), which brings its
Vdsat down, and the tail node target was raised to about 0.3 V through the
replica resistor. The larger drain capacitance of the tail also filters
the ripple at the tail node.
